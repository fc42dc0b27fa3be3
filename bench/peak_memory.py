#!/usr/bin/env python3
"""Peak resident memory of a `prong characterise` run"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SESSION_LINE = re.compile(r"^\S+ at \S+: ")
PROGRESS_LINE = re.compile(r"sessions \d+/(\d+)")
PAGE_KB = os.sysconf("SC_PAGE_SIZE") // 1024


class BenchError(Exception):
    """A failure with a message for the reader; the script exits non-zero."""


def resident_kb(pid):
    """Resident memory of one process in kB, or None once it has gone."""
    try:
        with open(f"/proc/{pid}/statm") as statm:
            return int(statm.read().split()[1]) * PAGE_KB
    except (FileNotFoundError, ProcessLookupError, IndexError, ValueError):
        return None


def high_water_kb(pid):
    """The kernel's peak resident memory of one process (VmHWM) in kB, or None once it has gone."""
    try:
        with open(f"/proc/{pid}/status") as status:
            for line in status:
                if line.startswith("VmHWM:"):
                    return int(line.split()[1])
    except (FileNotFoundError, ProcessLookupError, IndexError, ValueError):
        return None
    # an exited process that is not yet reaped has no memory lines
    return None


def children_of(pid):
    """Every process below pid, read from /proc."""
    parents = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as stat:
                text = stat.read()
        except OSError:
            continue
        # the command name may hold spaces, so read the fields after its closing parenthesis
        fields = text[text.rfind(")") + 2:].split()
        parents.setdefault(int(fields[1]), []).append(int(entry))
    found, queue = [], [pid]
    while queue:
        for child in parents.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


class Sampler:
    """Samples the main process and its whole tree at a fixed number of samples a second."""

    def __init__(self, pid, rate):
        self.pid = pid
        self.period = 1.0 / rate
        self.samples = []  # (seconds, sessions done, main kB, tree kB, main peak kB)
        self.sessions_done = 0
        self.stop = threading.Event()
        self.start = time.monotonic()

    def run(self):
        while not self.stop.is_set():
            main = resident_kb(self.pid)
            peak = high_water_kb(self.pid)
            if main is None or peak is None:
                break
            tree = main + sum(resident_kb(child) or 0 for child in children_of(self.pid))
            self.samples.append((time.monotonic() - self.start, self.sessions_done, main, tree, peak))
            self.stop.wait(self.period)


def measure(program, arguments, rate, echo=True):
    """Run `program characterise ARGUMENTS`; give its exit status, session count and samples."""
    if not Path(program).is_file():
        raise BenchError(f"{program} is missing; run `cargo build --release` first")

    # run the job and count sessions from its per-session lines
    command = [str(program), "characterise", *arguments]
    print("running:", " ".join(command), flush=True)
    child = subprocess.Popen(command, cwd=ROOT, stderr=subprocess.PIPE, text=True, bufsize=1)
    sampler = Sampler(child.pid, rate)
    thread = threading.Thread(target=sampler.run, daemon=True)
    thread.start()
    sessions = None
    for line in child.stderr:
        if echo:
            sys.stderr.write(line)
        if SESSION_LINE.match(line):
            sampler.sessions_done += 1
        match = PROGRESS_LINE.search(line)
        if match:
            sessions = int(match.group(1))
    status = child.wait()
    sampler.stop.set()
    thread.join()

    if not sampler.samples:
        raise BenchError("no sample of the run was taken")
    if sessions is None:
        raise BenchError("the run printed no progress line, so its session count is unknown")
    if sampler.sessions_done != sessions:
        raise BenchError(f"{sampler.sessions_done} session lines seen for {sessions} sessions")
    return status, sessions, sampler.samples


def report(status, sessions, samples):
    """Print the peak up to each quarter of the sessions, and the peaks of the run."""
    print(f"\nexit status {status}, {sessions} sessions, {len(samples)} samples, {samples[-1][0]:.0f} s")
    print(f"{'sessions done':>14}  {'main peak MB':>13}  {'main sampled MB':>16}  {'with ngspice MB':>16}")
    for quarter in range(1, 5):
        mark = sessions * quarter // 4
        rows = [row for row in samples if row[1] <= mark]
        print(f"{f'up to {mark}':>14}  {max(row[4] for row in rows) / 1024:13.1f}  "
              f"{max(row[2] for row in rows) / 1024:16.1f}  {max(row[3] for row in rows) / 1024:16.1f}")
    peak_main = max(row[4] for row in samples)
    peak_tree = max(row[3] for row in samples)
    print(f"peak resident memory: main process {peak_main / 1024:.1f} MB (VmHWM), "
          f"with its ngspice runs {peak_tree / 1024:.1f} MB (sampled)")
    return peak_main


FAKE_JOB = '''#!/usr/bin/env python3
import sys, time
megabytes, sessions, lines = (int(word) for word in sys.argv[2:5])
block = bytearray(megabytes * 1024 * 1024)
for offset in range(0, len(block), 4096):
    block[offset] = 1
for k in range(lines):
    print(f"CELL{k} at tt: 98 points in 0.1 s", file=sys.stderr, flush=True)
    time.sleep(0.3)
print(f"[####] 100 %  sessions {lines}/{sessions}  points 98/98  failed 0", file=sys.stderr, flush=True)
'''


def self_test():
    """Measure a stand-in job that holds a known amount of memory, and refuse broken runs."""
    with tempfile.TemporaryDirectory() as folder:
        fake = Path(folder) / "fake-prong"
        fake.write_text(FAKE_JOB)
        fake.chmod(0o755)

        # a job that touches 200 MB peaks at 200 MB and the interpreter's own few MB
        print("self-test: a job that holds 200 MB")
        status, sessions, samples = measure(fake, ["200", "4", "4"], 20.0, echo=False)
        peak_mb = report(status, sessions, samples) / 1024
        if status != 0 or not 200 <= peak_mb <= 240:
            raise BenchError(f"self-test: the 200 MB job measured {peak_mb:.1f} MB with status {status}")

        # refuse a session count that the session lines do not reach, and a missing program
        for arguments, program, expected in [
            (["10", "4", "3"], fake, "3 session lines seen for 4 sessions"),
            (["10", "4", "4"], Path(folder) / "missing", "is missing"),
        ]:
            try:
                measure(program, arguments, 20.0, echo=False)
            except BenchError as error:
                if expected not in str(error):
                    raise BenchError(f"self-test: expected '{expected}', got '{error}'")
                print(f"self-test: refused as expected ({error})")
            else:
                raise BenchError(f"self-test: {arguments} on {program.name} was not refused")
    print("self-test passed")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--program", default=str(ROOT / "target/release/prong"), help="the prong binary")
    parser.add_argument("--rate", type=float, default=5.0, help="samples a second")
    parser.add_argument("--self-test", action="store_true", help="measure a stand-in job of known size, in seconds")
    parser.add_argument("arguments", nargs="*", help="arguments of `prong characterise` (default: none, the main job)")
    options = parser.parse_args()
    if options.self_test:
        return self_test()
    status, sessions, samples = measure(options.program, options.arguments, options.rate)
    report(status, sessions, samples)
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"peak_memory: {error}", file=sys.stderr)
        sys.exit(2)
