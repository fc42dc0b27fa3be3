#!/usr/bin/env python3
"""Compare the worst cases of two runs of one study.

The earlier run is read from the causes tables of its committed report, the later one from its
worst-points file and its points files. Each worst delay change and glitch peak must agree within
0.1 ps or 0.1 mV. Where one does not, the later run's points file tells whether it measured the
earlier run's worst point, so the difference can be traced to a point that one run reached and the
other did not.

    python3 reports/noise/compare_runs.py --old OLD.md --worst NEW_worst.csv --points build/noise/NAME \
        --output reports/noise/NAME_rerun.md --title "..."
"""

import argparse
import csv
import re
import shlex
import sys
from pathlib import Path

DELAY_LIMIT_PS = 0.1
GLITCH_LIMIT_MV = 0.1

TEMPERATURES = {"-40 C": "tt_cold", "125 C": "tt_hot"}


def fail(message):
    sys.exit(f"compare_runs: {message}")


def parse_rails(text, where):
    match = re.fullmatch(r"VDD ([\d. ]+) / ground ([\d. ]+)", text.strip())
    if not match:
        fail(f"{where}: rails '{text}' are not 'VDD ... / ground ...'")
    vdd = tuple(float(value) for value in match.group(1).split())
    ground = tuple(float(value) for value in match.group(2).split())
    if len(vdd) != 4 or len(ground) != 4:
        fail(f"{where}: rails '{text}' do not give four stages")
    return vdd, ground


def read_old(path):
    """Worst cases of the earlier report, keyed by (victim, corner, kind, edge, objective)."""
    cases = {}
    arc = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        heading = re.fullmatch(r"### (\S+) at (-40 C|125 C)", line)
        if heading:
            arc = (heading.group(1), TEMPERATURES[heading.group(2)])
            continue
        if arc is None or not line.startswith("| "):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        delay = re.fullmatch(r"(slowdown|speedup), (rise|fall)(, supply noise alone)?", cells[0])
        if delay and len(cells) == 7:
            value = re.match(r"([+-]\d+\.\d+) ps", cells[1])
            if not value:
                fail(f"{where}: change '{cells[1]}' is not in ps")
            victim_edge, aggressor = [part.strip() for part in cells[3].split(",")]
            if victim_edge != delay.group(2):
                fail(f"{where}: the wire edges '{cells[3]}' do not start with the victim edge {delay.group(2)}")
            pattern = "same" if aggressor == victim_edge else "opposite" if aggressor in ("rise", "fall") else f"quiet_{aggressor.split()[-1]}"
            skew = re.match(r"([+-]\d+\.\d+) ps", cells[4])
            kind = "supply_only" if delay.group(3) else "delay"
            key = (arc[0], arc[1], kind, delay.group(2), delay.group(1))
            if key in cases:
                fail(f"{where}: a second row for {key}")
            cases[key] = {"value": float(value.group(1)), "unit": "ps", "pattern": pattern, "skew": float(skew.group(1)) if skew else None, "rails": parse_rails(cells[5], where), "aggressor": None}
            continue
        glitch = re.fullmatch(r"receiver (input|output)", cells[0])
        if glitch and len(cells) == 6:
            value = re.match(r"(\d+\.\d+) mV", cells[2])
            if not value:
                fail(f"{where}: peak '{cells[2]}' is not in mV")
            key = (arc[0], arc[1], "glitch", cells[1], f"receiver_{glitch.group(1)}")
            if key in cases:
                fail(f"{where}: a second row for {key}")
            cases[key] = {"value": float(value.group(1)), "unit": "mV", "pattern": None, "skew": None, "rails": parse_rails(cells[4], where), "aggressor": cells[3]}
    if not cases:
        fail(f"{path}: no worst cases found")
    return cases


def read_new(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    cases = {}
    for row in csv.DictReader(lines):
        key = (row["victim"], row["corner"], row["kind"], row["edge"], row["objective"])
        if row["search"] not in ("finished", "unfinished"):
            cases[key] = {"value": None, "search": row["search"], "reason": row["reason"]}
            continue
        rails = (tuple(float(row[f"vdd{stage}"]) for stage in range(1, 5)), tuple(float(row[f"gnd{stage}"]) for stage in range(1, 5)))
        cases[key] = {"value": float(row["value"]), "unit": row["unit"], "pattern": row["pattern"] or None, "skew": float(row["skew_ps"]) if row["skew_ps"] else None, "rails": rails, "aggressor": row["aggressor"] or None, "search": row["search"]}
    if not cases:
        fail(f"{path}: no rows")
    return cases


def stem(victim):
    cell, pin, *when = victim.split(":")
    text = f"{cell}_{pin}"
    if when:
        spelled = re.sub(r"[^A-Za-z0-9]+", "_", when[0].replace("!", "not")).strip("_")
        text += f"_{spelled}"
    return text


def measured_at(points, key, case):
    """The later run's value at a point of the earlier run, or None where it never ran it."""
    victim, corner, kind, edge, objective = key
    suffix = "_glitch.csv" if kind == "glitch" else ".csv"
    path = Path(points) / f"{stem(victim)}_{corner}{suffix}"
    if not path.exists():
        fail(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    vdd, ground = case["rails"]
    for row in rows:
        if row["status"] != "ok":
            continue
        if tuple(float(row[f"vdd{stage}"]) for stage in range(1, 5)) != vdd or tuple(float(row[f"gnd{stage}"]) for stage in range(1, 5)) != ground:
            continue
        if kind == "glitch":
            if row["level"] == edge and row["aggressor"] == case["aggressor"]:
                return float(row["input_mv" if objective == "receiver_input" else "output_mv"])
        elif row["edge"] == edge and row["pattern"] == case["pattern"] and (row["pattern"].startswith("quiet") or abs(float(row["skew_ps"]) - case["skew"]) < 0.06):
            if kind == "supply_only" and any(ground):
                continue
            return float(row["change_ps"])
    return None


def point_text(case):
    vdd, ground = case["rails"]
    where = f"VDD {' '.join(f'{v:g}' for v in vdd)} / ground {' '.join(f'{g:g}' for g in ground)}"
    if case["unit"] == "mV":
        return f"aggressor {case['aggressor']}, {where}"
    skew = "" if case["pattern"].startswith("quiet") else f", {case['skew']:+.1f} ps"
    return f"{case['pattern']}{skew}, {where}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--old", required=True)
    parser.add_argument("--worst", required=True)
    parser.add_argument("--points", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--note", default="", help="a paragraph on where the two runs come from")
    arguments = parser.parse_args()

    old = read_old(arguments.old)
    new = read_new(arguments.worst)
    missing = sorted(set(old) - set(new))
    if missing:
        fail(f"{arguments.worst} has no row for {missing[0]} and {len(missing) - 1} more")

    agree, differ = 0, []
    largest = {"ps": 0.0, "mV": 0.0}
    for key in sorted(old):
        before, after = old[key], new[key]
        if after["value"] is None:
            differ.append((key, before, after, None, f"no value in the later run ({after['search']}: {after['reason']})"))
            continue
        limit = DELAY_LIMIT_PS if before["unit"] == "ps" else GLITCH_LIMIT_MV
        shown = round(after["value"], 2 if before["unit"] == "ps" else 1)
        if abs(shown - before["value"]) <= limit + 1e-9:
            agree += 1
            largest[before["unit"]] = max(largest[before["unit"]], abs(shown - before["value"]))
            continue
        again = measured_at(arguments.points, key, before)
        objective = key[4]
        worse_later = (after["value"] < before["value"]) if objective == "speedup" else (after["value"] > before["value"])
        if again is None:
            why = "the later run never measured the earlier worst point" + (", and found a worse one" if worse_later else "")
        elif abs(round(again, 2 if before["unit"] == "ps" else 1) - before["value"]) <= limit + 1e-9:
            why = "the later run measured the earlier worst point to the same value, and its search " + ("went on to a worse point" if worse_later else "ended elsewhere")
        else:
            why = f"the later run measured the earlier worst point at {again:+.2f}"
        differ.append((key, before, after, again, why))

    lines = [f"# {arguments.title}", "", f"Written by `python3 {shlex.join(sys.argv)}`. Do not edit; run the command again.", ""]
    if arguments.note:
        lines += [arguments.note, ""]
    lines.append(f"Of {len(old)} worst cases in the earlier report, {agree} agree within {DELAY_LIMIT_PS} ps or {GLITCH_LIMIT_MV} mV and {len(differ)} differ. The earlier figures are as that report prints them (0.01 ps, 0.1 mV).")
    lines.append("")
    lines.append(f"Among those that agree, the largest difference is {largest['ps']:.2f} ps and {largest['mV']:.1f} mV, each taken at the earlier report's decimals.")
    lines.append("")
    if differ:
        lines += ["| Victim | Corner | Case | Earlier | Earlier point | Later | Later point | Later run at the earlier point | Why |", "|---|---|---|---|---|---|---|---|---|"]
        for key, before, after, again, why in differ:
            victim, corner, kind, edge, objective = key
            case = f"{kind} {edge} {objective}".replace("_", " ")
            unit = before["unit"]
            later = "none" if after["value"] is None else f"{after['value']:+.2f} {unit}"
            later_point = "" if after["value"] is None else point_text(after)
            at = "not run" if again is None else f"{again:+.2f} {unit}"
            lines.append(f"| {victim} | {corner} | {case} | {before['value']:+.2f} {unit} | {point_text(before)} | {later} | {later_point} | {at} | {why} |")
        lines.append("")
    Path(arguments.output).write_text("\n".join(lines))
    print(arguments.output)


if __name__ == "__main__":
    main()
