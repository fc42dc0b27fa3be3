#!/usr/bin/env python3
"""Session loop against one ngspice process per point, on the same decks."""

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "AOI22xp33_ASAP7_75t_R"
CORNER = "tt"
TOLERANCE_S = 0.01e-12  # 0.01 ps
RUN_FILES = ("arc.sp", "cell.sp", ".spiceinit")
SESSION_LOG = "arc.log"  # the name PRONG's RunFolder::run_watched gives the log of arc.sp
STYLES = ("netlist", "reset")


class BenchError(Exception):
    """A failure with a message for the reader; the script exits non-zero."""


# ---------------------------------------------------------------- the arc deck


@dataclass
class Block:
    id: str
    lines: list
    slews: list  # compose slews values, as written (without the trailing 0)
    loads: list
    slew_indexes: list
    load_indexes: list
    first_load: int
    # the level parameters that the block sets before its loop: name -> value as written
    levels: dict


@dataclass
class ArcDeck:
    header: list  # netlist, up to .control
    prologue: list  # .control up to the first block
    blocks: list
    epilogue: list  # quit, .endc, .end

    def points(self):
        """Every point in the session's order: (block id, slew index, load index)."""
        return [(b.id, i, j) for b in self.blocks for i in b.slew_indexes for j in b.load_indexes]

    def block(self, block_id):
        for b in self.blocks:
            if b.id == block_id:
                return b
        raise BenchError(f"the deck has no block {block_id}")


def _one(lines, pattern, what, block_id):
    found = [n for n, line in enumerate(lines) if re.fullmatch(pattern, line)]
    if len(found) != 1:
        raise BenchError(f"block {block_id} of arc.sp has {len(found)} lines of {what}, not one; "
                         "is it the arc session deck of decks/arc.sp?")
    return found[0]


def parse_arc_deck(text):
    """Split arc.sp into netlist, control prologue, blocks and epilogue, and read each block's grid."""
    lines = text.splitlines()
    try:
        control = lines.index(".control")
        quit_at = len(lines) - 1 - lines[::-1].index("quit")
    except ValueError:
        raise BenchError("arc.sp has no .control section ending in quit")
    starts = [n for n in range(control, quit_at) if re.match(r"\* block b\d+: ", lines[n])]
    if not starts:
        raise BenchError("arc.sp has no '* block bN:' line in its .control section")
    blocks = []
    for k, start in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else quit_at
        body = lines[start:end]
        block_id = re.match(r"\* block (b\d+): ", body[0]).group(1)
        words = lambda n: body[n].split()
        slews = words(_one(body, r"compose slews values( \S+)+", "compose slews", block_id))[3:]
        loads = words(_one(body, r"compose loads values( \S+)+", "compose loads", block_id))[3:]
        if slews[-1] != "0" or loads[-1] != "0":
            raise BenchError(f"block {block_id}: the compose lists do not end in the trailing 0")
        slew_indexes = [int(w) for w in words(_one(body, r"foreach i( \d+)+", "foreach i", block_id))[2:]]
        load_indexes = [int(w) for w in words(_one(body, r"\s*foreach j( \d+)+", "foreach j", block_id))[2:]]
        first_load = int(words(_one(body, r"\s*if \$j = \d+", "if $j = FIRST", block_id))[3])
        for name in ("rowt", "rowd", "rowl"):
            _one(body, rf"set {name} = 0", f"set {name} = 0", block_id)
        for what, pattern in (("tran", r"\s*tran .*"), ("the point marker", r'\s*echo "point .*"'),
                              ("reset", r"\s*reset"), ("let tstop", r"\s*let tstop = .*"),
                              ("alterparam slew", r"\s*alterparam slew = \$&slewnow"),
                              ("alterparam load", r"\s*alterparam load = \$&loadnow")):
            _one(body, pattern, what, block_id)
        if first_load != load_indexes[0]:
            raise BenchError(f"block {block_id}: the row starts at load {first_load}, not at the first of the loop")
        if max(slew_indexes) >= len(slews) - 1 or max(load_indexes) >= len(loads) - 1:
            raise BenchError(f"block {block_id}: an index of the loop is outside its grid")
        levels = {}
        for line in body:
            m = re.fullmatch(r"alterparam (\w+) = (\S+)", line)
            if m:
                levels[m.group(1)] = m.group(2)
        blocks.append(Block(block_id, body, slews[:-1], loads[:-1], slew_indexes, load_indexes, first_load, levels))
    return ArcDeck(lines[:control], lines[control:starts[0]], blocks, lines[quit_at:])


def instrument(deck):
    """The same two lines in every block of both variants: the stop time after the point
    marker, and the transient's own analysis time after tran."""
    blocks = []
    for b in deck.blocks:
        out = []
        for line in b.lines:
            out.append(line)
            indent = line[: len(line) - len(line.lstrip())]
            if re.fullmatch(r'\s*echo "point .*"', line):
                out.append(f'{indent}echo "{b.id}_tstop[$i,$j] = $&tstop"')
            elif re.fullmatch(r"\s*tran .*", line):
                out.append(f"{indent}rusage trantime")
        blocks.append(Block(b.id, out, b.slews, b.loads, b.slew_indexes, b.load_indexes, b.first_load, b.levels))
    return ArcDeck(deck.header, deck.prologue, blocks, deck.epilogue)


def session_text(deck):
    return "\n".join(deck.header + deck.prologue + [l for b in deck.blocks for l in b.lines] + deck.epilogue) + "\n"


def ngspice_number(text):
    """A value as ngspice's `$&vector` substitution writes it (C's %G)."""
    return "%G" % float(text)


def _set_params(header, values):
    """The netlist with `.param` values replaced, each name found exactly once."""
    out = list(header)
    for name, value in values.items():
        hits = 0
        for n, line in enumerate(out):
            if line.startswith(".param "):
                new, count = re.subn(rf"(?<=\s){re.escape(name)}=\S+", f"{name}={value}", line)
                hits += count
                out[n] = new
        if hits != 1:
            raise BenchError(f"arc.sp's .param lines hold {name} {hits} times, not once")
    return out


def point_text(deck, block_id, i, j, preset, style="netlist"):
    """One point's deck: the block of the point with its loop cut to (i, j) and the row
    variables preset to the neighbour (slew, delay, load as ngspice's `set` received them).

    style "netlist": the block's levels and the point's slew and load are written into the
    netlist's .param lines and the alterparam lines and `reset` are left out, so the process
    loads the circuit once, as process-per-point characterisers do.
    style "reset": the block is kept as it is, alterparam and reset included, so the process
    loads the circuit, then loads it again at reset."""
    b = deck.block(block_id)
    if i not in b.slew_indexes or j not in b.load_indexes:
        raise BenchError(f"{block_id}[{i},{j}] is not a point of the deck")
    rowt, rowd, rowl = preset
    lines = []
    for line in b.lines:
        stripped = line.strip()
        indent = line[: len(line) - len(line.lstrip())]
        if re.fullmatch(r"foreach i( \d+)+", stripped):
            line = f"{indent}foreach i {i}"
        elif re.fullmatch(r"foreach j( \d+)+", stripped):
            line = f"{indent}foreach j {j}"
        elif stripped == "set rowt = 0":
            line = f"set rowt = {rowt}"
        elif stripped == "set rowd = 0":
            line = f"set rowd = {rowd}"
        elif stripped == "set rowl = 0":
            line = f"set rowl = {rowl}"
        elif style == "netlist" and (stripped == "reset" or stripped.startswith("alterparam ")):
            continue
        lines.append(line)
    header = deck.header
    if style == "netlist":
        values = dict(b.levels)
        values["slew"] = ngspice_number(b.slews[i])
        values["load"] = ngspice_number(b.loads[j])
        header = _set_params(header, values)
    elif style != "reset":
        raise BenchError(f"unknown per-point style {style}")
    return "\n".join(header + deck.prologue + lines + deck.epilogue) + "\n"


# ---------------------------------------------------------------- logs

POINT_RE = re.compile(r"point (b\d+)\[(\d+),(\d+)\]")
VALUE_RE = re.compile(r"(b\d+)_(\w+)\[(\d+),(\d+)\] = (\S+)")
TRAN_RE = re.compile(r"Transient analysis time = (\S+)")
FAILURE_WORDS = ("error", "timestep too small", "transient op", "aborted", "no convergence")
NUMBER_RE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


@dataclass
class Point:
    values: dict = field(default_factory=dict)  # name -> the number as printed
    trantime: list = field(default_factory=list)
    errors: list = field(default_factory=list)


def parse_log(text, source):
    """Points of an arc log: {(block, i, j): Point}. A log that does not read as one (a value
    outside its point, a value that is no number, a point twice) raises BenchError."""
    points = {}
    current = None
    lines = [piece for line in text.splitlines() for piece in line.split("\r")]
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        m = POINT_RE.fullmatch(line)
        if m:
            key = (m.group(1), int(m.group(2)), int(m.group(3)))
            if key in points:
                raise BenchError(f"{source}: garbled log, point {key[0]}[{key[1]},{key[2]}] twice (line {number})")
            current = points[key] = Point()
            continue
        m = VALUE_RE.fullmatch(line)
        if m:
            key = (m.group(1), int(m.group(3)), int(m.group(4)))
            if current is None or points.get(key) is not current:
                raise BenchError(f"{source}: garbled log, line {number} '{line}' is outside its point")
            if not NUMBER_RE.fullmatch(m.group(5)):
                raise BenchError(f"{source}: garbled log, line {number}: '{m.group(5)}' is not a number")
            if m.group(2) in current.values:
                raise BenchError(f"{source}: garbled log, line {number}: {m.group(2)} twice in one point")
            current.values[m.group(2)] = m.group(5)
            continue
        m = TRAN_RE.fullmatch(line)
        if m and current is not None:
            if not NUMBER_RE.fullmatch(m.group(1)):
                raise BenchError(f"{source}: garbled log, line {number}: '{m.group(1)}' is not a number")
            current.trantime.append(float(m.group(1)))
            continue
        lower = line.lower()
        if any(word in lower for word in FAILURE_WORDS):
            if current is None:
                raise BenchError(f"{source}: ngspice failed before the first point, line {number}: {line}")
            current.errors.append(f"line {number}: {line}")
    return points


def read_log(path):
    if not path.is_file():
        raise BenchError(f"the session log {path} is missing; run `prong characterise` "
                         "(see --help) or check the run folder")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"the session log {path} is empty")
    return text


def check_points(points, expected, source, need=("delay", "slew", "step"), timed=False):
    """Every expected point ran once, printed its values and reported no error. Returns a
    list of failures, one line each; points the log holds beyond the deck's are garbling."""
    extra = sorted(set(points) - set(expected))
    if extra:
        b, i, j = extra[0]
        raise BenchError(f"{source}: garbled log, point {b}[{i},{j}] is not in the deck")
    failures = []
    for key in expected:
        name = f"{key[0]}[{key[1]},{key[2]}]"
        point = points.get(key)
        if point is None:
            failures.append(f"{source}: {name} never ran")
            continue
        if point.errors:
            failures.append(f"{source}: {name} failed: {point.errors[0]}")
            continue
        missing = [n for n in need if n not in point.values]
        if missing:
            failures.append(f"{source}: {name} printed no {', '.join(missing)}")
        elif timed and len(point.trantime) != 1:
            failures.append(f"{source}: {name} printed {len(point.trantime)} transient analysis times, not one")
    return failures


def neighbours(deck, points):
    """The (rowt, rowd, rowl) each point's deck must preset: the state of prevt, prevd and
    prevl that the session's loop had when it reached the point."""
    presets = {}
    for b in deck.blocks:
        row = ("0", "0", "0")
        for i in b.slew_indexes:
            prev = row
            for j in b.load_indexes:
                presets[(b.id, i, j)] = prev
                point = points.get((b.id, i, j))
                if point is None or point.errors or "slew" not in point.values or "delay" not in point.values:
                    continue  # the deck's else branch: prevt and the row stay as they were
                prev = (point.values["slew"], point.values["delay"], ngspice_number(b.loads[j]))
                if j == b.first_load:
                    row = prev
    return presets


# ---------------------------------------------------------------- running


@dataclass
class Run:
    name: str
    processes: int = 0
    points: int = 0
    wall: float = 0.0
    user: float = 0.0
    system: float = 0.0
    tran: float = 0.0
    loop: float = 0.0  # per-point: the loop's elapsed time, this script's work between processes included
    busy: float = float("nan")  # the share of the whole machine's CPU time that was busy during the run

    @property
    def cpu(self):
        return self.user + self.system

    @property
    def off_core(self):
        return self.wall - self.cpu


def run_ngspice(folder, deck_name, core):
    """`taskset -c CORE ngspice -b DECK` in the folder, stdout to DECK.log and stderr to
    DECK.err. Returns (exit code, wall seconds, user seconds, system seconds)."""
    stem = Path(deck_name).stem
    with open(folder / f"{stem}.log", "wb") as out, open(folder / f"{stem}.err", "wb") as err:
        start = time.perf_counter()
        child = subprocess.Popen(["taskset", "-c", str(core), "ngspice", "-b", deck_name], cwd=folder,
                                 stdin=subprocess.DEVNULL, stdout=out, stderr=err)
        _, status, usage = os.wait4(child.pid, 0)
        wall = time.perf_counter() - start
    child.returncode = os.waitstatus_to_exitcode(status)
    return child.returncode, wall, usage.ru_utime, usage.ru_stime


def machine_ticks():
    """(busy, total) clock ticks of all cores from /proc/stat, or None where there is none."""
    try:
        fields = [int(f) for f in Path("/proc/stat").read_text().splitlines()[0].split()[1:9]]
    except (OSError, ValueError, IndexError):
        return None
    idle = fields[3] + fields[4]
    return sum(fields) - idle, sum(fields)


def busy_share(before, after):
    if before is None or after is None or after[1] <= before[1]:
        return float("nan")
    return 100.0 * (after[0] - before[0]) / (after[1] - before[1])


def stderr_failures(path):
    text = path.read_text(errors="replace") if path.exists() else ""
    return [line.strip() for line in text.splitlines() if any(w in line.lower() for w in FAILURE_WORDS)]


def copy_run_folder(source, target):
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for name in RUN_FILES:
        if not (source / name).is_file():
            raise BenchError(f"{source} has no {name}; run `prong characterise` first")
        shutil.copy2(source / name, target / name)
    init = (target / ".spiceinit").read_text()
    threads = re.findall(r"set\s+num_threads\s*=\s*(\d+)", init)
    if threads != ["1"]:
        raise BenchError(f"{source}/.spiceinit does not set num_threads=1 ({threads}); the runs would not be one thread")


def say(text=""):
    print(text, flush=True)


def run_session(folder, deck_text, total, core, label="session"):
    (folder / "arc.sp").write_text(deck_text)
    done = threading.Event()

    def progress():
        started = time.perf_counter()
        while not done.wait(5.0):
            try:
                seen = (folder / "arc.log").read_bytes().count(b"\npoint ")
            except OSError:
                seen = 0
            say(f"  {label}: ~{seen}/{total} points  {time.perf_counter() - started:.0f} s")

    watcher = threading.Thread(target=progress, daemon=True)
    watcher.start()
    try:
        code, wall, user, system = run_ngspice(folder, "arc.sp", core)
    finally:
        done.set()
        watcher.join()
    say(f"  {label}: ngspice exited with {code} after {wall:.1f} s")
    return code, wall, user, system


def run_points(folder, deck, keys, presets, core, style, label="per-point"):
    run = Run(label)
    results = {}
    failures = []
    for key in keys:
        name = f"{key[0]}_{key[1]}_{key[2]}.sp"
        (folder / name).write_text(point_text(deck, *key, presets[key], style))
    ticks = machine_ticks()
    started = time.perf_counter()
    last = started
    for n, key in enumerate(keys, 1):
        name = f"{key[0]}_{key[1]}_{key[2]}.sp"
        code, wall, user, system = run_ngspice(folder, name, core)
        run.processes += 1
        run.wall += wall
        run.user += user
        run.system += system
        log = folder / name.replace(".sp", ".log")
        try:
            points = parse_log(log.read_text(errors="replace"), log.name)
            failures += check_points(points, [key], log.name, need=("delay", "slew", "step", "tstop"), timed=True)
        except BenchError as error:
            points = {}
            failures.append(str(error))
        if code != 0:
            failures.append(f"{name}: ngspice exited with {code}")
        failures += [f"{name}: stderr: {line}" for line in stderr_failures(folder / name.replace(".sp", ".err"))]
        if key in points:
            results[key] = points[key]
            run.tran += sum(points[key].trantime)
        now = time.perf_counter()
        if now - last >= 5.0 or n == len(keys):
            say(f"  {label}: {n}/{len(keys)} points  {now - started:.0f} s")
            last = now
    run.points = len(keys)
    run.loop = time.perf_counter() - started
    run.busy = busy_share(ticks, machine_ticks())
    return run, results, failures


def compare(session, per_point, keys):
    """Largest delay and slew differences, and the points whose step or stop time differ."""
    worst = {"delay": (0.0, None), "slew": (0.0, None)}
    mismatched = []
    for key in keys:
        a, b = session.get(key), per_point.get(key)
        if a is None or b is None:
            continue
        for name in worst:
            if name in a.values and name in b.values:
                diff = abs(float(a.values[name]) - float(b.values[name]))
                if worst[name][1] is None or diff > worst[name][0]:
                    worst[name] = (diff, key)
        for name in ("step", "tstop"):
            if a.values.get(name) != b.values.get(name):
                mismatched.append(f"{key[0]}[{key[1]},{key[2]}] {name}: session {a.values.get(name)}, "
                                  f"per-point {b.values.get(name)}")
    return worst, mismatched


def run_prong(prong, project, cell, corner):
    if not prong.is_file():
        raise BenchError(f"no prong binary at {prong}; build it with `cargo build --release --locked` "
                         "or name it with --prong")
    command = [str(prong), "characterise", "--cells", cell, "--corners", corner, "--session-only", "--jobs", "1"]
    if project != Path("."):
        command += ["--project", str(project)]
    say(f"$ {shlex.join(command)}")
    start = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    tail = [l for l in result.stdout.replace("\r", "\n").splitlines() if l.strip()][-2:]
    for line in tail:
        say(f"  {line}")
    if result.returncode != 0:
        raise BenchError(f"prong characterise exited with {result.returncode}")
    say(f"  prong characterise took {time.perf_counter() - start:.1f} s")


def git_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        return head + (" (with uncommitted changes)" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"


def prong_path(args):
    """--prong as given (relative to the working folder), else target/release/prong of the project."""
    return Path(args.prong).resolve() if args.prong else ROOT / "target/release/prong"


def set_nice(niceness):
    """The niceness of this script, which the ngspice processes it starts inherit."""
    if niceness == 0:
        return
    try:
        os.setpriority(os.PRIO_PROCESS, 0, niceness)
    except OSError as error:
        raise BenchError(f"cannot set niceness {niceness} ({error.strerror}); a negative one needs root")


def default_core():
    return max(os.sched_getaffinity(0))


def percent(part, whole):
    return 100.0 * part / whole if whole > 0 else float("nan")


def benchmark(args):
    started = time.perf_counter()
    prong = prong_path(args)
    say(f"commit   {git_commit()}")
    say(f"command  {shlex.join([sys.executable] + sys.argv)}")
    version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    version = next(iter(re.findall(r"ngspice-\S+", version)), "ngspice (version unknown)")
    say(f"cell     {args.cell} at {args.corner}, {version}, core {args.core}, per-point style {args.style}")
    say("load     average %.2f %.2f %.2f over 1, 5, 15 min at the start, on %d cores; ngspice at nice %d"
        % (*os.getloadavg(), os.cpu_count(), args.nice))
    run_dir = ROOT / "build/runs" / args.corner / args.cell
    if not args.reuse:
        run_prong(prong, Path("."), args.cell, args.corner)
    set_nice(args.nice)
    result = bench_folder(run_dir, ROOT / "build/bench", args.core, args.style, args.points)
    result["elapsed"] = time.perf_counter() - started
    report(result, args)
    say("load     average %.2f %.2f %.2f over 1, 5, 15 min at the end" % os.getloadavg())
    return 0 if result["ok"] else 1


def bench_folder(run_dir, out_dir, core, style, limit=None, keys_wanted=None):
    """The benchmark on one PRONG run folder: reads its decks and session log, runs the session
    and the per-point decks, compares them. Returns the runs and the verdict."""
    for name in RUN_FILES:
        if not (run_dir / name).is_file():
            raise BenchError(f"{run_dir} has no {name}; run `prong characterise` first (or drop --reuse)")
    deck = parse_arc_deck((run_dir / "arc.sp").read_text())
    keys = deck.points()
    prong_points = parse_log(read_log(run_dir / SESSION_LOG), f"{run_dir / SESSION_LOG}")
    problems = check_points(prong_points, keys, "PRONG's session log")
    if problems:
        raise BenchError("PRONG's session log does not give every point (is it cut short, or did the session "
                         "fail?), so there is no neighbour chain to follow:\n  "
                         + "\n  ".join(problems[:10]))
    presets = neighbours(deck, prong_points)
    timed = instrument(deck)
    say(f"deck     {run_dir / 'arc.sp'}: {len(deck.blocks)} blocks, {len(keys)} points")

    # session
    session_dir = out_dir / "session"
    copy_run_folder(run_dir, session_dir)
    say(f"session: {session_dir}, 1 process, {len(keys)} points")
    ticks = machine_ticks()
    code, wall, user, system = run_session(session_dir, session_text(timed), len(keys), core)
    session = Run("session", 1, len(keys), wall, user, system, busy=busy_share(ticks, machine_ticks()))
    failures = []
    session_points = parse_log(read_log(session_dir / "arc.log"), f"{session_dir / 'arc.log'}")
    failures += check_points(session_points, keys, "session", need=("delay", "slew", "step", "tstop"), timed=True)
    if code != 0:
        failures.append(f"session: ngspice exited with {code}")
    failures += [f"session: stderr: {line}" for line in stderr_failures(session_dir / "arc.err")]
    session.tran = sum(sum(p.trantime) for p in session_points.values())
    # the instrumented session must print what PRONG's own session printed
    differ = [f"{k[0]}[{k[1]},{k[2]}] {name}: PRONG {v}, session {session_points[k].values.get(name)}"
              for k, p in prong_points.items() if k in session_points
              for name, v in p.values.items() if session_points[k].values.get(name) != v]
    if differ:
        failures.append(f"the timed session printed {len(differ)} values unlike PRONG's log, first: {differ[0]}")

    # per point
    chosen = keys_wanted if keys_wanted is not None else keys[: limit or len(keys)]
    point_dir = out_dir / "per-point"
    copy_run_folder(run_dir, point_dir)
    (point_dir / "arc.sp").unlink()
    say(f"per-point: {point_dir}, {len(chosen)} processes, one at a time")
    per_point, point_results, point_failures = run_points(point_dir, timed, chosen, presets, core, style)
    failures += point_failures
    worst, mismatched = compare(session_points, point_results, chosen)
    too_far = [f"{k[0]}[{k[1]},{k[2]}] {name}: session {session_points[k].values[name]}, "
               f"per-point {point_results[k].values[name]}"
               for k in chosen if k in session_points and k in point_results
               for name in ("delay", "slew")
               if name in session_points[k].values and name in point_results[k].values
               and abs(float(session_points[k].values[name]) - float(point_results[k].values[name])) > TOLERANCE_S]
    identical = {name: sum(1 for k in chosen if k in session_points and k in point_results
                           and name in point_results[k].values
                           and session_points[k].values.get(name) == point_results[k].values[name])
                 for name in ("delay", "slew")}
    ok = not failures and not mismatched and not too_far
    return {"session": session, "per_point": per_point, "total": len(keys), "failures": failures,
            "worst": worst, "identical": identical, "mismatched": mismatched, "too_far": too_far, "ok": ok, "compared": len(chosen)}


def report(result, args=None):
    session, per_point, total = result["session"], result["per_point"], result["total"]
    say()
    for line in result["failures"][:20]:
        say(f"FAILED   {line}")
    if len(result["failures"]) > 20:
        say(f"FAILED   ... and {len(result['failures']) - 20} more")
    for line in result["mismatched"][:20]:
        say(f"DIFFERS  {line}")
    for line in result["too_far"][:20]:
        say(f"DIFFERS  {line}")
    for name, (diff, key) in result["worst"].items():
        where = f" at {key[0]}[{key[1]},{key[2]}]" if key and diff > 0 else ""
        say(f"largest {name} difference, per-point against session: {diff * 1e12:.6f} ps{where}; "
            f"identical as printed at {result['identical'][name]} of {result['compared']} points")
    say(f"step and stop time: {result['compared'] - len(result['mismatched'])} of {result['compared']} "
        "points identical as printed" if not result["mismatched"] else
        f"step and stop time: {len(result['mismatched'])} differences")
    say()
    head = (f"{'run':<10} {'processes':>9} {'points':>6} {'wall time (s)':>13} {'CPU time (s)':>12} "
            f"{'off core (s)':>12} {'transient analysis (s)':>22} {'share of CPU (%)':>16} {'share of wall (%)':>17} "
            f"{'machine busy (%)':>16}")
    say(head)
    say("-" * len(head))
    for run in (session, per_point):
        say(f"{run.name:<10} {run.processes:>9} {run.points:>6} {run.wall:>13.2f} {run.cpu:>12.2f} "
            f"{run.off_core:>12.2f} {run.tran:>22.2f} {percent(run.tran, run.cpu):>16.1f} "
            f"{percent(run.tran, run.wall):>17.1f} {run.busy:>16.0f}")
    say()
    per_session = session.wall / session.points
    per_process = per_point.wall / per_point.points if per_point.points else float("nan")
    cpu_session = session.cpu / session.points
    cpu_process = per_point.cpu / per_point.points if per_point.points else float("nan")
    if per_point.points == total:
        say(f"ratio of wall times, per-point / session: {per_point.wall / session.wall:.2f} "
            f"(of CPU times: {per_point.cpu / session.cpu:.2f})")
    else:
        say(f"ratio of wall times PER POINT (per-point ran {per_point.points} of {total} points), "
            f"per-point / session: {per_process / per_session:.2f} (of CPU times: {cpu_process / cpu_session:.2f})")
    say(f"wall per point: session {per_session * 1e3:.1f} ms, per-point {per_process * 1e3:.1f} ms; "
        f"outside the transient: session {(session.wall - session.tran) / session.points * 1e3:.1f} ms, "
        f"per-point {(per_point.wall - per_point.tran) / max(per_point.points, 1) * 1e3:.1f} ms")
    say("wall time: each ngspice process from spawn to exit, summed; CPU time: user + system of the "
        "processes (wait4); off core: wall - CPU;")
    say(f"machine busy: the share of all {os.cpu_count()} cores' time that was not idle during the run "
        "(/proc/stat), this run's own core included.")
    say("transient analysis: ngspice's `rusage trantime` summed over the points; this ngspice build "
        "measures it as elapsed time,")
    say("  so share of CPU (transient analysis / CPU time) holds only while off core is near 0; "
        "share of wall compares elapsed with elapsed.")
    for run in (session, per_point):
        if run.off_core > max(0.03 * run.wall, 0.5):
            say(f"WARNING  the {run.name} run spent {run.off_core:.1f} s of {run.wall:.1f} s off its core: "
                "other processes shared it, so its wall time and shares are inflated; rerun on a quiet "
                "machine or another --core")
    say(f"the per-point loop took {per_point.loop:.2f} s with this script's work between the processes")
    if "elapsed" in result:
        say(f"the benchmark took {result['elapsed']:.0f} s" + ("" if args.reuse else ", prong characterise included"))
    say("RESULT   " + ("PASS: both runs gave every point, the same decks" if result["ok"] else
                       "FAIL: see FAILED and DIFFERS above; the two runs are not the same decks"))


# ---------------------------------------------------------------- self-test

GOOD_LOG = """Circuit: * prong arc session
point b0[0,0]
Transient analysis time = 0.01
b0_delay[0,0] = 1.0E-11
b0_slew[0,0] = 2.0E-11
b0_step[0,0] = 5E-13
b0_tstop[0,0] = 3.2E-10
point b0[0,1]
Transient analysis time = 0.02
b0_delay[0,1] = 1.1E-11
b0_slew[0,1] = 2.2E-11
b0_step[0,1] = 5E-13
b0_tstop[0,1] = 3.3E-10
point b0[1,0]
Transient analysis time = 0.03
Error: b0[1,0] output not past 99 % of its swing at the stop time
point b0[1,1]
Transient analysis time = 0.04
b0_delay[1,1] = 1.3E-11
b0_slew[1,1] = 2.3E-11
b0_step[1,1] = 1E-12
b0_tstop[1,1] = 4E-10
ngspice-45 done
"""


def self_test(args):
    say("self-test: log reader, neighbour chain and deck splitter on made-up text")
    started = time.perf_counter()
    expected = [("b0", 0, 0), ("b0", 0, 1), ("b0", 1, 0), ("b0", 1, 1)]
    points = parse_log(GOOD_LOG, "good")
    failures = check_points(points, expected, "good", timed=True)
    assert len(failures) == 1 and "b0[1,0] failed" in failures[0], failures
    garbled = {
        "value outside its point": GOOD_LOG.replace("b0_slew[0,1]", "b0_slew[0,0]"),
        "not a number": GOOD_LOG.replace("b0_delay[0,1] = 1.1E-11", "b0_delay[0,1] = nan"),
        "twice": GOOD_LOG + "point b0[0,0]\n",
        "before the first point": "Error: unknown subckt: xcell\n" + GOOD_LOG,
    }
    for what, text in garbled.items():
        try:
            parse_log(text, "garbled")
            raise AssertionError(f"a log with a value {what} was read")
        except BenchError as error:
            assert what in str(error) or "garbled" in str(error) or "failed" in str(error), error
            say(f"  refused as it should: {error}")
    truncated = parse_log(GOOD_LOG.split("point b0[1,1]")[0], "truncated")
    missing = check_points(truncated, expected, "truncated")
    assert any("b0[1,1] never ran" in m for m in missing), missing
    say(f"  refused as it should: {missing[-1]}")
    try:
        read_log(Path("/nonexistent/arc.log"))
        raise AssertionError("a missing log was read")
    except BenchError as error:
        say(f"  refused as it should: {error}")

    # the splitter on the INVx1 arc deck that prong writes, then a few points both ways
    project = ROOT / "build/bench/self-test/project"
    if project.exists():
        shutil.rmtree(project)
    (project / "signoff").mkdir(parents=True)
    shutil.copy2(ROOT / "prong.toml", project / "prong.toml")
    shutil.copy2(ROOT / "signoff/asap7.limits.toml", project / "signoff/asap7.limits.toml")
    prong = prong_path(args)
    cell = "INVx1_ASAP7_75t_R"
    say(f"self-test: {cell} at tt in {project} (the project's own build/runs is left alone)")
    run_prong(prong, project, cell, "tt")
    run_dir = project / "build/runs/tt" / cell
    deck = parse_arc_deck((run_dir / "arc.sp").read_text())
    keys = deck.points()
    assert len(keys) == 98, len(keys)
    prong_points = parse_log(read_log(run_dir / SESSION_LOG), "INVx1 log")
    assert not check_points(prong_points, keys, "INVx1 log")
    presets = neighbours(deck, prong_points)
    assert presets[("b0", 0, 0)] == ("0", "0", "0")
    assert presets[("b0", 0, 1)][0] == prong_points[("b0", 0, 0)].values["slew"]
    assert presets[("b0", 1, 0)] == presets[("b0", 0, 1)], "a row starts from the first point of the row before"
    assert presets[("b1", 0, 0)] == ("0", "0", "0"), "a block starts without a neighbour"
    timed = instrument(deck)
    for style in STYLES:
        text = point_text(timed, "b1", 2, 3, presets[("b1", 2, 3)], style)
        assert text.count("\nforeach i 2\n") == 1 and text.count("  foreach j 3\n") == 1, style
        assert f"set rowt = {prong_points[('b1', 2, 2)].values['slew']}" in text, style
        assert ("\n    reset\n" in text) == (style == "reset"), style
        assert text.count("rusage trantime") == 1 and text.count("_tstop[$i,$j]") == 1, style
    session = session_text(timed)
    assert session.count("rusage trantime") == len(deck.blocks)
    say(f"  splitter: {len(keys)} points, presets and both deck styles as expected")

    # garbled session logs in a copy of the run folder: the benchmark must stop with a message
    broken = ROOT / "build/bench/self-test/broken"
    for what, change in (("missing", None), ("garbled", lambda t: t.replace("b0_slew[0,1]", "b0_slew[0,2]", 1)),
                         ("cut short", lambda t: t[: len(t) // 2])):
        copy_run_folder(run_dir, broken)
        if change:
            (broken / SESSION_LOG).write_text(change((run_dir / SESSION_LOG).read_text()))
        try:
            bench_folder(broken, ROOT / "build/bench/self-test/out", args.core, args.style)
            raise AssertionError(f"a {what} session log was accepted")
        except BenchError as error:
            say(f"  {what} session log refused as it should: {str(error).splitlines()[0]}")

    # a handful of points both ways: first point, a neighbour in the row, a row start, the last
    wanted = [("b0", 0, 0), ("b0", 0, 1), ("b0", 1, 0), ("b1", 3, 4), ("b1", 6, 6)]
    result = bench_folder(run_dir, ROOT / "build/bench/self-test/out", args.core, args.style, keys_wanted=wanted)
    report(result)
    if not result["ok"]:
        raise BenchError("self-test: the per-point decks did not reproduce the session")

    # the check has teeth: a point whose deck forgets its neighbour gets another step and stop
    key = ("b0", 0, 1)
    wrong = {key: ("0", "0", "0")}
    session_points = parse_log(read_log(ROOT / "build/bench/self-test/out/session/arc.log"), "session")
    _, results, _ = run_points(ROOT / "build/bench/self-test/out/per-point", timed, [key], wrong, args.core,
                               args.style, label="no neighbour")
    _, mismatched = compare(session_points, results, [key])
    if not mismatched:
        raise BenchError("self-test: a deck without its neighbour went unnoticed")
    say(f"  a deck without its neighbour is caught: {mismatched[0]}")
    say(f"self-test passed in {time.perf_counter() - started:.0f} s")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0],
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     epilog="Writes build/bench/session and build/bench/per-point; "
                                            "exits 1 if a point fails or the runs differ.")
    parser.add_argument("--prong", help="the prong binary (default ./target/release/prong of the project)")
    parser.add_argument("--points", type=int, metavar="N",
                        help="run only the first N points of the per-point variant, for a quick try "
                             "(the ratio is then per point); default all")
    parser.add_argument("--core", type=int, default=default_core(),
                        help="the core both runs are pinned to with taskset (default the last one allowed)")
    parser.add_argument("--style", choices=STYLES, default="netlist",
                        help="per-point decks: 'netlist' writes the point's values into .param and loads the "
                             "circuit once (default); 'reset' keeps the block's alterparam and reset")
    parser.add_argument("--nice", type=int, default=0, metavar="N",
                        help="run the timed ngspice processes at this niceness, e.g. -20 (needs root) so that "
                             "other work on a busy machine leaves their core alone; default 0")
    parser.add_argument("--reuse", action="store_true",
                        help="skip prong characterise and use the run folder it left in build/runs")
    parser.add_argument("--cell", default=CELL, help=argparse.SUPPRESS)
    parser.add_argument("--corner", default=CORNER, help=argparse.SUPPRESS)
    parser.add_argument("--self-test", action="store_true",
                        help="check the log reader and the deck splitter, and run a few INVx1 points both ways")
    args = parser.parse_args()
    if args.points is not None and args.points < 1:
        parser.error("--points must be at least 1")
    if args.core not in os.sched_getaffinity(0):
        parser.error(f"core {args.core} is not one this process may use")
    for tool in ("ngspice", "taskset"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH", file=sys.stderr)
            return 2
    try:
        return self_test(args) if args.self_test else benchmark(args)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except AssertionError as error:
        print(f"error: self-test check failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
