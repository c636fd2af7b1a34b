#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import drocal_model  # noqa: E402
import ripple  # noqa: E402
import waves  # noqa: E402

DECKS = ROOT / "benches" / "model"
PULSE = ROOT / "benches" / "pulse_fs_20us.sp"
WAVES = ["i(vamm)", "v(xcore.vx)", "v(xcore.vh)", "v(xcore.sum)", "v(stop)"]
GAP_US = 5  # ipd of the pulse deck
# 6 us phases: the sink's turn-on transient is still settling by about 0.1 % of kn at 4 us
PHASE = 6e-6
TIMING = {"t_rel": 0.7e-6, "t_hold": 1.5e-6, "t_cath": 2e-6, "tc": PHASE, "t_anod": 2.5e-6 + PHASE,
          "t_step": 3.5e-6 + 2 * PHASE, "t_end": 3.8e-6 + 2 * PHASE, "ripple_step": 0.01}
MIM = "sky130_fd_pr__cap_mim_m3_1"


class BenchFailed(Exception):
    pass


# RUNS

def run_deck(text, folder):
    """Run one deck in its own folder and return its log; anything short of a clean run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchFailed(f"ngspice exit code {done.returncode} in {folder}")
    waves.check_log(log)
    return log


def schematic_deck(template, header, parameters=None):
    """A deck that includes its blocks' schematics itself, after the corner's header."""
    body = []
    for line in template.read_text().splitlines()[1:]:
        include = re.match(r"(?i)\s*\.(include|lib)\s+(\S+)", line)
        if re.match(r"(?i)\s*\.param\s+vdd=", line) or (include and include[1].lower() == "lib"):
            continue
        if include:
            line = f".include {(template.parent / include[2]).resolve()}"
        body.append(line)
    return "\n".join([f"* {template.stem}", f".include {header}", *body, ""])


def short_pulse(code, header, netlist, folder, vdd):
    parameters = {"code": code, **{name: f"{value:.6g}" for name, value in TIMING.items()}}
    run_deck(ripple.deck_text(DECKS / "short_pulse.sp", header, netlist, folder, parameters), folder)
    return waves.short_pulse(waves.load(folder / "waves.txt", WAVES), TIMING, vdd)


def transistor_pulse(code, cw, header, netlist, folder):
    return ripple.run(PULSE, header, netlist, folder, {"code": code, "cw": cw})


def residual_offset(header, folder):
    log = run_deck(schematic_deck(DECKS / "comp_residual.sp", header), folder)
    found = waves.printed(log, ["stored_mv", "trip_mv"])
    return found["stored_mv"] + found["trip_mv"]


def comparator_noise(header, folder):
    log = run_deck(schematic_deck(DECKS / "comp_noise.sp", header), folder)
    return waves.table(log, ["frequency", "inoise_spectrum"])


def integrator_noise(header, folder):
    log = run_deck(schematic_deck(DECKS / "int_noise.sp", header), folder)
    return waves.table(log, ["frequency", "onoise_spectrum"]), waves.printed(log, ["mim_unit_pf"])["mim_unit_pf"]


# CAPACITANCE OF THE DRAWN CORE

def core_capacitance(netlist_text, unit_pf):
    """C_int (SUM to VX), C_hold (VH to SUM) and C_sum (SUM to every other net) in pF, from the
    extracted core's MIM units and wiring capacitors. Device capacitance is not counted."""
    body = re.search(r"(?ims)^\.subckt\s+drocal_core\b(.*?)^\.ends", netlist_text)
    if not body:
        raise BenchFailed("the netlist holds no drocal_core")
    lines = re.sub(r"\n\+", " ", body[1]).splitlines()
    between = {}
    for line in lines:
        words = line.split()
        if len(words) < 4:
            continue
        nets = frozenset(word.upper() for word in words[1:3])
        if words[0][0] in "xX" and words[3] == MIM:
            count = 1.0
            for word in words[4:]:
                if re.match(r"(?i)(m|mult)=", word):
                    count = float(word.split("=")[1])
                elif re.match(r"(?i)[wl]=", word) and float(word.split("=")[1]) != 30:
                    break
            else:
                between[nets] = between.get(nets, 0.0) + count * unit_pf
                continue
            if "SUM" in nets:
                raise BenchFailed(f"a MIM on SUM of another size: {line.strip()}")
        elif words[0][0] in "cC":
            between[nets] = between.get(nets, 0.0) + farads(words[3]) * 1e12
    integrating = between.get(frozenset({"SUM", "VX"}), 0.0)
    hold = between.get(frozenset({"SUM", "VH"}), 0.0)
    own = sum(value for nets, value in between.items() if "SUM" in nets and not nets & {"VX", "VH"} and len(nets) == 2)
    if integrating < 50 or hold < 5:
        raise BenchFailed(f"integrating {integrating:.3g} pF and hold {hold:.3g} pF are not the drawn core's")
    return integrating, hold, own


def farads(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", word.strip().lower())
    if not match:
        raise BenchFailed(f"capacitance {word} is not a number")
    return float(match[1]) * scale.get(match[2], 1.0)


# BENCH

def error_pp(model_pct, transistor_pct):
    return abs(model_pct - transistor_pct)


def partner(code):
    """The second code of the block runs, far from the first, for terms that vary with code."""
    return 4 if code >= 16 else 63


def parameters_of(code, cw, environment, report=print):
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    other = partner(code)
    with ThreadPoolExecutor(max_workers=2) as pool:
        pulse = pool.submit(transistor_pulse, code, cw, header, netlist, folder / "pulse")
        here = pool.submit(short_pulse, code, header, netlist, folder / "short", vdd)
        there = pool.submit(short_pulse, other, header, netlist, folder / "partner", vdd)
        offset = pool.submit(residual_offset, header, folder / "residual")
        comparator = pool.submit(comparator_noise, header, folder / "comp_noise")
        integrator = pool.submit(integrator_noise, header, folder / "int_noise")
        measured, partnered = here.result(), there.result()
        integrator_spectrum, unit_pf = integrator.result()
        comparator_spectrum = comparator.result()
        residual = offset.result()
        transistor = pulse.result()

    cint, chold, csum = core_capacitance(Path(netlist).read_text(), unit_pf)
    low = 1 / (2 * math.pi * (2 * cw + GAP_US + 1) * 1e-6)
    high = 1 / (2 * measured["decision_ns"] * 1e-9)
    parameters = {"pulse_code": code, "partner_code": other, "residual_offset_mv": residual,
                  "cint_pf": cint, "csum_pf": csum, "chold_pf": chold, "temp_c": temp,
                  "cmp_noise_uv": waves.band_rms(*comparator_spectrum.T, low, high) * 1e6,
                  "sum_noise_uv": waves.band_rms(*integrator_spectrum.T, low, high) * 1e6,
                  **measured, **{f"partner_{name}": value for name, value in partnered.items()}}
    return parameters, transistor


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, default=63)
    parser.add_argument("--cw", type=int, default=20)
    arguments = parser.parse_args()
    try:
        parameters, transistor = parameters_of(arguments.code, arguments.cw, os.environ)
        terms = drocal_model.imbalance(parameters, arguments.code, arguments.cw)
    except (BenchFailed, ripple.RunFailed, waves.MeasureFailed, drocal_model.ModelError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print("* comparator and integrator noise from their schematics (comp_noise, int_noise), "
          "residual offset from the comparator and hold schematics (comp_residual); "
          "every other parameter from the drawn core's extraction")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in terms.items():
        if name not in ("signed_pct", "noise_sigma_pct"):
            print(f"term_{name} = {value + 0.0:.6g}")
    print(f"model_noise_sigma_pct_estimate = {terms['noise_sigma_pct']:.6g}")
    print(f"model_signed_pct = {terms['signed_pct']:.6g}")
    print(f"transistor_signed_pct = {transistor:.6g}")
    print(f"model_error_pp = {error_pp(terms['signed_pct'], transistor):.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
