#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "benches" / "seq"
RTL = ROOT / "rtl" / "drocal_seq.sv"

# Each testbench: top module, its own sources, the counts it must print once, and the
# prefix of its detail lines.
BENCHES = {
    "check": ("drocal_seq_tb", ["drocal_seq_ref.sv", "drocal_seq_tb.sv"], ("failures", "cases", "clocks"), "fail: "),
    "reset": ("drocal_seq_reset_tb", ["drocal_seq_reset_tb.sv"], ("x_after_reset", "reset_samples", "reset_pulses"), "unknown: "),
}
ACTIVITY = ("cases", "clocks", "reset_samples", "reset_pulses")  # a run that did nothing is no pass


class RunFailed(Exception):
    pass


def read_counts(log, names, detail):
    """The counts that one testbench printed. Anything short of a clean log raises."""
    counts = {}
    for line in log.splitlines():
        if line.startswith(detail):
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if not match:
            raise RunFailed(f"unparsed line: {line!r}")
        name, value = match[1], int(match[2])
        if name not in names:
            raise RunFailed(f"unexpected count {name}")
        if name in counts:
            raise RunFailed(f"{name} printed twice")
        counts[name] = value
    if missing := [name for name in names if name not in counts]:
        raise RunFailed(f"no {', '.join(missing)} line")
    if idle := [name for name in names if name in ACTIVITY and counts[name] == 0]:
        raise RunFailed(f"{', '.join(idle)} = 0")
    return counts


def compile_bench(rtl, folder, top, sources):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, str(rtl), *(str(SOURCES / name) for name in sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise RunFailed(f"iverilog exit code {done.returncode} for {top}: {done.stderr.strip()[:400]}")
    return image


def run_bench(image, folder, top):
    # The testbenches stop themselves by clock count, so the time limit only catches a hang.
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunFailed(f"vvp exit code {done.returncode} for {top}")
    if done.stderr.strip():
        raise RunFailed(f"vvp wrote to stderr for {top}: {done.stderr.strip()[:400]}")
    return done.stdout


def simulate(rtl, folder):
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    for top, sources, names, detail in BENCHES.values():
        image = compile_bench(rtl, folder, top, sources)
        counts.update(read_counts(run_bench(image, folder, top), names, detail))
    return counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rtl", nargs="?", type=Path, default=RTL)
    parser.add_argument("--out", type=Path, help="build folder, $SIGNOFF_DIR when not given")
    arguments = parser.parse_args()
    try:
        folder = arguments.out or Path(os.environ["SIGNOFF_DIR"])
        if not arguments.rtl.is_file():
            raise RunFailed(f"no RTL at {arguments.rtl}")
        counts = simulate(arguments.rtl.resolve(), folder.resolve())
    except (RunFailed, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        return 1
    for name in ("cases", "clocks", "reset_samples", "reset_pulses", "failures", "x_after_reset"):
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
