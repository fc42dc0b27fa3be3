#!/usr/bin/env python3
"""Figures of a sign-off run for reports/library.md."""

import argparse
import csv
import json
import statistics
import sys
from pathlib import Path


def fail(message):
    print(f"signoff_figures: {message}", file=sys.stderr)
    sys.exit(1)


def arc_errors(report):
    """Table value less sign-off's ngspice value, per corner, over the arcs items with values."""
    checks = report.get("checks")
    if not isinstance(checks, dict) or "arcs" not in checks:
        fail("the report has no arcs check")
    corners = {}
    for item in checks["arcs"].get("items", []):
        if "table_ps" not in item:
            continue
        values = item.get("ngspice_ps")
        if not isinstance(values, list) or not values:
            fail(f"{item.get('name')}: table_ps without ngspice_ps")
        name = item["name"]
        parts = name.split("/")
        if len(parts) < 3:
            fail(f"unparsed item name {name}")
        corner = parts[1]
        reference = max(values)
        error_ps = item["table_ps"] - reference
        error_pct = 100.0 * error_ps / abs(reference)
        corners.setdefault(corner, []).append((error_ps, error_pct, name, item.get("text", "")))
    if not corners:
        fail("no arcs item carries table and ngspice values")
    return corners


def kit_medians(folder, corners):
    """Median and 90th percentile of the reference check's errors, per corner and cell kind."""
    out = {}
    for corner in corners:
        path = folder / "models" / f"reference.{corner}.csv"
        if not path.exists():
            continue
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            fail(f"{path} is empty")
        if not {"cell", "own_ps", "kit_ps"} <= set(rows[0]):
            fail(f"{path}: no cell, own_ps or kit_ps column in {list(rows[0])}")
        kinds = {}
        errors = []
        for row in rows:
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except ValueError:
                fail(f"{path}: unparsed row {row}")
            value = 100.0 * abs(own - kit) / abs(kit)
            errors.append(value)
            kinds.setdefault(row["cell"].split("_ASAP7")[0], []).append(value)
        out[corner] = (statistics.median(errors), len(errors), {kind: (statistics.median(values), sorted(values)[int(0.9 * (len(values) - 1))]) for kind, values in kinds.items()})
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/asap7", help="sign-off's output folder")
    args = parser.parse_args()
    folder = Path(args.folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")

    print(f"verdict: {report.get('verdict')}")
    for name, check in report.get("checks", {}).items():
        items = check.get("items", [])
        passed = sum(1 for item in items if item.get("status") == "pass")
        print(f"check {name}: {check.get('status')}, {passed} of {len(items)} items passed")
        for item in items:
            if item.get("status") not in ("pass", "na"):
                print(f"  {item.get('status')}: {item.get('name')}: {item.get('text', '')[:300]}")
    for name, value in sorted(report.get("figures", {}).items()):
        print(f"figure {name}: {value}")

    corners = arc_errors(report)
    for corner, errors in corners.items():
        worst_pct = max(errors, key=lambda error: abs(error[1]))
        worst_ps = max(errors, key=lambda error: abs(error[0]))
        print(f"{corner}: {len(errors)} values; worst {worst_pct[1]:+.2f} % ({worst_pct[0]:+.2f} ps) {worst_pct[2]}: {worst_pct[3]}")
        print(f"{corner}: worst {worst_ps[0]:+.2f} ps ({worst_ps[1]:+.2f} %) {worst_ps[2]}: {worst_ps[3]}")

    for corner, (median, count, kinds) in kit_medians(folder, corners).items():
        print(f"{corner}: kit median {median:.2f} % over {count} entries")
        for kind, (kind_median, ninetieth) in sorted(kinds.items()):
            print(f"  {kind}: median {kind_median:.2f} %, 90th percentile {ninetieth:.1f} %")


if __name__ == "__main__":
    main()
