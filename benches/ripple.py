#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RIPPLE_PP = 0.1
STEPS = 5  # 25 ns apart, so the 125 ns phase grid is covered in 25 ns steps
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class RunFailed(Exception):
    pass


def read_imbalance(log):
    """The signed imbalance that one run printed. Anything short of a clean run raises."""
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "failed!" in line]
    if errors:
        raise RunFailed(errors[0].strip())
    found = re.findall(rf"(?m)^imbalance_signed_pct\s*=\s*({NUMBER})\s*$", log)
    if len(found) != 1:
        raise RunFailed(f"expected one imbalance_signed_pct, found {len(found)}")
    return float(found[0])


def worst_shift(base, rippled):
    """The largest magnitude of rippled minus base, from signed imbalance, in pp."""
    if not rippled:
        raise RunFailed("no rippled run")
    return max(abs(value - base) for value in rippled)


def deck_text(template, header, netlist, folder, parameters):
    """A single-run deck: the corner's header and cells, then the bench body."""
    body, given = [], set()
    for line in template.read_text().splitlines()[1:]:
        include = re.match(r"(?i)\s*\.(include|lib)\s+(\S+)", line)
        if re.match(r"(?i)\s*\.param\s+vdd=", line) or (include and include[1].lower() == "lib"):
            continue
        if include:
            path = (template.parent / include[2]).resolve()
            if path.parent == ROOT / "spice" and path.name != "drocal_channel.spice":
                continue  # listed cells come from the netlist
            if path.name == "drocal_channel.spice":
                path = channel_copy(path, folder)
            line = f".include {path}"
        if line.strip().lower() == ".end":
            continue
        if re.match(r"(?i)\s*\.param\s", line):
            for name, value in parameters.items():
                line, count = re.subn(rf"(?i)(?<!\S){name}=(?!=)\S+", f"{name}={value}", line)
                given |= {name} if count else set()
        body.append(line)
    if missing := set(parameters) - given:
        raise RunFailed(f"{template.name} has no parameter {', '.join(sorted(missing))}")
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    return "\n".join([f"* {template.stem} {values}", f".include {header}", f".include {netlist}", *body, ".end", ""])


def channel_copy(path, folder):
    """The channel with the compiled sequencer linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the model names a link beside the deck.
    """
    model = ROOT / "build" / "rtl" / "drocal_seq.vvp"
    if not model.exists():
        raise RunFailed(f"{model} is missing: run 'make rtl'")
    link = folder / "drocal_seq.vvp"
    if not link.exists():
        link.symlink_to(model)
    text = path.read_text().replace("$ROOT/build/rtl/drocal_seq.vvp", "./drocal_seq.vvp")
    copy = folder / path.name
    copy.write_text(text)
    return copy


def run(template, header, netlist, folder, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(template, header, netlist, folder, parameters))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunFailed(f"ngspice exit code {done.returncode} in {folder}")
    return read_imbalance(done.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", type=Path, default=ROOT / "benches" / "ripple.sp")
    arguments = parser.parse_args()
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    phase = float(environment["SIGNOFF_RIPPLE_PHASE"])
    try:
        base = run(arguments.deck, header, netlist, folder / "base", {"ripple_phase": phase, "ripple_step": 0, "ripple_pp": 0})
        rippled = []
        for step in range(STEPS):
            parameters = {"ripple_phase": phase, "ripple_step": step, "ripple_pp": RIPPLE_PP}
            rippled.append(run(arguments.deck, header, netlist, folder / f"step{step}", parameters))
            print(f"rippled_signed_pct = {rippled[-1]:.6g}")
        shift = worst_shift(base, rippled)
    except (RunFailed, KeyError, ValueError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        return 1
    print(f"base_signed_pct = {base:.6g}")
    print(f"imbalance_shift_pp = {shift:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
