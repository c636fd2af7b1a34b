import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import drocal_model  # noqa: E402
import model  # noqa: E402
import sweep  # noqa: E402
import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"


def quiet(**changes):
    """Codes 63 and 4 at 1 mA full scale, k x C_int = 90 pC/mV, and no error of any kind."""
    per_code = {"cath_current_ma": 1.0, "anod_current_ma": 1.0, "kn_cint_pc_per_mv": 90.0, "kp_cint_pc_per_mv": 90.0,
                "cath_swing_mv": 60.0, "anod_pre_swing_mv": 60.0, "after_cross_pc": 0.0, "decision_ns": 70.0,
                "stored_mv": 0.0, "pedestal_mv": 0.0, "drift_mv": 0.0, "sum_shift_mv": 0.0, "ripple_coupling": 0.0}
    parameters = {"pulse_code": 63, "partner_code": 4, "residual_offset_mv": 0.0, "cint_pf": 80.0, "csum_pf": 0.0,
                  "chold_pf": 1e12, "temp_c": 27.0, "cmp_noise_uv": 0.0, "sum_noise_uv": 0.0}
    for prefix, scale in (("", 1.0), ("partner_", 4 / 63)):
        for name, value in per_code.items():
            parameters[prefix + name] = value * scale if name in ("cath_current_ma", "anod_current_ma", "cath_swing_mv",
                                                                  "anod_pre_swing_mv", "sum_shift_mv") else value
    parameters.update(changes)
    for prefix in ("", "partner_"):
        # no uncopied charge unless a test adds it
        parameters.setdefault(f"{prefix}cath_charge_nc", parameters[f"{prefix}kn_cint_pc_per_mv"] * parameters[f"{prefix}cath_swing_mv"] / 1e3)
        parameters.setdefault(f"{prefix}anod_pre_charge_nc", parameters[f"{prefix}kp_cint_pc_per_mv"] * parameters[f"{prefix}anod_pre_swing_mv"] / 1e3)
    return parameters


def only(result, name):
    """The one nonzero term, checking that every other term is zero."""
    others = {key: value for key, value in result.items() if key not in (name, "signed_pct", "noise_sigma_pct")}
    assert all(abs(value) < 1e-9 for value in others.values()), others
    assert result["signed_pct"] == pytest.approx(result[name])
    return result[name]


# EACH TERM ALONE

def test_quiet_channel_balances():
    result = drocal_model.imbalance(quiet(), 63, 20)
    assert result["signed_pct"] == pytest.approx(0.0, abs=1e-12)


def test_copy_ratio():
    parameters = quiet(kp_cint_pc_per_mv=90.09, partner_kp_cint_pc_per_mv=90.09)
    assert only(drocal_model.imbalance(parameters, 63, 20), "copy_ratio_pct") == pytest.approx(0.1)


def test_pedestal_scales_with_code_and_width():
    parameters = quiet(pedestal_mv=0.1)
    # 90 pC/mV x 0.1 mV returned less, of 20 nC
    assert only(drocal_model.imbalance(parameters, 63, 20), "pedestal_pct") == pytest.approx(-0.045)
    assert only(drocal_model.imbalance(parameters, 63, 40), "pedestal_pct") == pytest.approx(-0.0225)
    assert only(drocal_model.imbalance(parameters, 4, 20), "pedestal_pct") == pytest.approx(-0.045 * 63 / 4)


def test_drift_follows_its_sign():
    parameters = quiet(drift_mv=-0.1, partner_drift_mv=-0.1)
    assert only(drocal_model.imbalance(parameters, 63, 20), "drift_pct") == pytest.approx(0.045)


def test_offset_moves_the_crossing_into_the_stop_charge():
    # A trip 1 mV above the stored level returns 90 pC less; the short pulse, read at VX = VH,
    # then holds the 90 pC as stop charge, so the two terms cancel.
    result = drocal_model.imbalance(quiet(residual_offset_mv=1.0), 63, 20)
    assert result["offset_pct"] == pytest.approx(-0.45)
    assert result["stop_delay_pct"] == pytest.approx(0.45)
    assert result["signed_pct"] == pytest.approx(0.0, abs=1e-12)


def test_stop_delay_across_codes():
    # 100 ns at code 63 and 300 ns at code 4, so a + b / sqrt(code) gives 166.3 ns at code 16
    parameters = quiet(after_cross_pc=100.0, partner_after_cross_pc=300.0 * 4 / 63)
    assert only(drocal_model.imbalance(parameters, 63, 20), "stop_delay_pct") == pytest.approx(0.5)
    assert only(drocal_model.imbalance(parameters, 4, 50), "stop_delay_pct") == pytest.approx(100 * 300 / 50e3)
    rate = -200 / (63 ** -0.5 - 0.5)
    delay = 100 + rate * (0.25 - 63 ** -0.5)
    assert delay == pytest.approx(166.3, abs=0.05)
    assert only(drocal_model.imbalance(parameters, 16, 20), "stop_delay_pct") == pytest.approx(100 * delay / 20e3)


def test_cathodic_edge_charge():
    parameters = quiet(cath_charge_nc=90.0 * 60.0 / 1e3 + 0.02)  # 20 pC more at the electrode
    assert only(drocal_model.imbalance(parameters, 63, 20), "edges_pct") == pytest.approx(-100 * 20 / 20020)


def test_anodic_edge_charge():
    parameters = quiet(anod_pre_charge_nc=90.0 * 60.0 / 1e3 + 0.02)
    assert only(drocal_model.imbalance(parameters, 63, 20), "edges_pct") == pytest.approx(0.1)


def test_sum_charge_is_kept_out_of_the_edges():
    # 90 pC/mV x 2 pF / 80 pF x 10 mV = 22.5 pC, which the anodic charge carries
    parameters = quiet(csum_pf=2.0, sum_shift_mv=10.0, anod_pre_charge_nc=90.0 * 60.0 / 1e3 + 0.0225)
    assert only(drocal_model.imbalance(parameters, 63, 20), "sum_charge_pct") == pytest.approx(0.1125)


def test_ripple_only_when_asked():
    parameters = quiet(ripple_coupling=-0.001)
    assert drocal_model.imbalance(parameters, 63, 20)["ripple_pct"] == 0
    assert only(drocal_model.imbalance(parameters, 63, 20, ripple_pp_mv=100), "ripple_pct") == pytest.approx(-0.045)


def test_noise_is_apart_from_the_sum():
    result = drocal_model.imbalance(quiet(cmp_noise_uv=100.0), 63, 20)
    assert result["signed_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["noise_sigma_pct"] == pytest.approx(100 * 90 * math.sqrt(2) * 0.1 / 20e3)


def test_hold_noise_is_kt_over_c():
    result = drocal_model.imbalance(quiet(chold_pf=9.0), 63, 20)
    kt_c_uv = math.sqrt(1.380649e-23 * 300.15 / 9e-12) * 1e6  # 21.5 uV
    assert result["noise_sigma_pct"] == pytest.approx(100 * 90 * kt_c_uv * 1e-3 / 20e3)


# MISSING OR GARBLED PARAMETERS

@pytest.mark.parametrize("name", ["residual_offset_mv", "partner_drift_mv", "cath_current_ma"])
def test_missing_parameter_fails(name):
    parameters = quiet()
    del parameters[name]
    with pytest.raises(drocal_model.ModelError):
        drocal_model.imbalance(parameters, 63, 20)


def test_unreadable_parameter_fails():
    with pytest.raises(drocal_model.ModelError):
        drocal_model.imbalance(quiet(pedestal_mv=float("nan")), 63, 20)


def test_same_codes_fail():
    with pytest.raises(drocal_model.ModelError):
        drocal_model.imbalance(quiet(partner_code=63), 63, 20)


@pytest.mark.parametrize("log", [
    "",
    "pedestal_mv = \n",
    "pedestal_mv = 0.1x\n",
    "pedestal_mv = 0.1\npedestal_mv = 0.2\n",
])
def test_garbled_printed_value_fails(log):
    with pytest.raises(waves.MeasureFailed):
        waves.printed(log, ["pedestal_mv"])


@pytest.mark.parametrize("line", [
    "Error: measure  t_anod  when(WHEN) : out of interval",
    " meas tran q_anod integ i(vamm) from=vexprint4 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
])
def test_garbled_simulator_log_fails(line):
    with pytest.raises(waves.MeasureFailed):
        waves.check_log("No. of Data Rows : 10\n" + line + "\nngspice-45 done\n")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time i(vamm)\n 0 1\n 1e-9 nan\n 2e-9 3\n")
    with pytest.raises(waves.MeasureFailed):
        waves.load(path, ["i(vamm)"])
    path.write_text(" time v(x)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    with pytest.raises(waves.MeasureFailed):
        waves.load(path, ["i(vamm)"])


# WORST PICKED

def test_largest_either_order():
    assert waves.largest(np.array([0.1, -0.3, 0.2])) == pytest.approx(-0.3)
    assert waves.largest(np.array([-0.2, 0.3, -0.1])) == pytest.approx(0.3)


def test_error_either_order():
    assert model.error_pp(0.7, 0.61) == pytest.approx(0.09)
    assert model.error_pp(0.61, 0.7) == pytest.approx(0.09)
    assert model.error_pp(-0.3, 0.3) == pytest.approx(0.6)


# SHORT PULSE MEASURES

def synthetic_pulse():
    """1 mA a phase, k x C_int = 90 pC/mV, a 0.05 mV pedestal, the source off 50 ns after VX
    is back at its start (54.5 ns after it meets VH), and a 0.1 mV step of VX - VH after a
    10 mV supply step."""
    timing = {"t_hold": 1.5e-6, "t_cath": 2e-6, "tc": 6e-6, "t_anod": 8.5e-6, "t_step": 15.5e-6, "t_end": 15.8e-6,
              "ripple_step": 0.01}
    time = np.arange(0, 15.8e-6 + 1e-12, 1e-9)
    slope = 1e-3 / 90e-9  # V/s
    current = np.where((time >= 2e-6) & (time < 8e-6), -1e-3, 0.0)
    rise = np.clip(time - 2e-6, 0, 6e-6) * slope
    fall = np.clip(time - 8.5e-6, 0, None) * slope
    cross = 8.5e-6 + 6e-6
    current = np.where((time >= 8.5e-6) & (time < cross + 50e-9), 1e-3, current)
    fall = np.where(time > cross + 50e-9, (cross + 50e-9 - 8.5e-6) * slope, fall)
    total = np.full_like(time, 0.6)
    vx = total + rise - fall
    vh = np.where(time < 1.5e-6, 0.6, 0.6 + 0.05e-3)
    vx = vx + np.where(time >= 15.52e-6, 0.1e-3, 0.0)
    stop = np.where(time >= cross - 0.05e-3 / slope + 30e-9, 1.8, 0.0)  # 30 ns after VX meets VH
    return {"time": time, "i(vamm)": current, "v(xcore.vx)": vx, "v(xcore.vh)": vh, "v(xcore.sum)": total,
            "v(stop)": stop}, timing


def test_short_pulse_known_answers():
    found = waves.short_pulse(*synthetic_pulse(), 1.8)
    assert found["cath_current_ma"] == pytest.approx(1.0)
    assert found["kn_cint_pc_per_mv"] == pytest.approx(90.0, rel=1e-6)
    assert found["kp_cint_pc_per_mv"] == pytest.approx(90.0, rel=1e-6)
    assert found["cath_charge_nc"] == pytest.approx(6.0, rel=1e-3)
    assert found["cath_swing_mv"] == pytest.approx(6.0 / 90 * 1e3, rel=1e-6)
    assert found["pedestal_mv"] == pytest.approx(0.05)
    assert found["stored_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["after_cross_pc"] == pytest.approx(54.5, rel=0.03)
    assert found["decision_ns"] == pytest.approx(30.0, abs=1.5)
    assert found["ripple_coupling"] == pytest.approx(0.01)


def test_short_pulse_without_stop_fails():
    pulse, timing = synthetic_pulse()
    pulse["v(stop)"] = np.zeros_like(pulse["time"])
    with pytest.raises(waves.MeasureFailed):
        waves.short_pulse(pulse, timing, 1.8)


# CAPACITANCE AND SWEEP

def test_core_capacitance():
    text = (CASES / "model_core.spice").read_text()
    integrating, hold, own = model.core_capacitance(text, 1.8)
    assert integrating == pytest.approx(40 * 1.8 + 3.2)
    assert hold == pytest.approx(5 * 1.8 + 0.4)
    assert own == pytest.approx(1.8 + 0.05)


def test_core_capacitance_needs_the_core():
    with pytest.raises(model.BenchFailed):
        model.core_capacitance("* empty\n", 1.8)


def test_sweep_reaches_the_refusal_limit(tmp_path):
    out = tmp_path / "sweep.csv"
    count = sweep.write(CASES / "model_log.txt", out)
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# Generated by model/sweep.py from")
    assert "model_log.txt" in lines[0]
    codes = [line.split(",") for line in lines[2:]]
    assert count == len(codes)
    assert max(int(row[1]) for row in codes if row[0] == "63") == 50
    assert max(int(row[1]) for row in codes if row[0] == "1") == 255
    assert max(int(row[1]) for row in codes if row[0] == "13") == 242


def test_sweep_of_a_garbled_log_fails(tmp_path):
    log = tmp_path / "model.log"
    log.write_text((CASES / "model_log.txt").read_text().replace("pedestal_mv = 0.0525", "pedestal_mv = garbled"))
    with pytest.raises(waves.MeasureFailed):
        sweep.write(log, tmp_path / "sweep.csv")
