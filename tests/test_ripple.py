import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ripple  # noqa: E402

CLEAN_LOG = "t_anod = 2.5e-05\nimbalance_signed_pct = -3.000000e-01\nimbalance_pct = 3.000000e-01\n"


def run_bench(tmp_path, **weights):
    """Run the ripple bench on a fake channel whose anodic charge moves by known steps."""
    case = (ROOT / "tests" / "cases" / "ripple_known.sp").read_text()
    for name, value in weights.items():
        case, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", case, count=1)
        assert count == 1
    deck = ROOT / "tests" / "cases" / "ripple_known.sp"
    copy = tmp_path / "case" / deck.name
    copy.parent.mkdir()
    copy.write_text(case.replace("../../benches/", f"{ROOT}/benches/"))
    (tmp_path / "empty.spice").write_text("* empty\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = {"PATH": os.environ["PATH"], "SPICE_USERINIT_DIR": str(tmp_path), "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_HEADER": str(tmp_path / "empty.spice"), "SIGNOFF_NETLIST": str(tmp_path / "empty.spice"),
                   "SIGNOFF_RIPPLE_PHASE": "0.25"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ripple.py"), "--deck", str(copy)],
                          capture_output=True, text=True, env=environment, timeout=300)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, figures, done.stdout + done.stderr


# WORST SHIFT

def test_worst_shift_either_order():
    assert ripple.worst_shift(0.0, [0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert ripple.worst_shift(0.0, [0.2, -0.3, 0.1]) == pytest.approx(0.3)
    assert ripple.worst_shift(0.0, [0.3, -0.1]) == pytest.approx(0.3)


def test_worst_shift_across_sign_change():
    assert ripple.worst_shift(0.3, [-0.3]) == pytest.approx(0.6)


def test_worst_shift_needs_a_run():
    with pytest.raises(ripple.RunFailed):
        ripple.worst_shift(0.0, [])


# LOG READING

def test_read_clean_log():
    assert ripple.read_imbalance(CLEAN_LOG) == pytest.approx(-0.3)


@pytest.mark.parametrize("log", [
    "",
    "imbalance_signed_pct = \n",
    CLEAN_LOG + CLEAN_LOG,
    "Error: measure  t_anod  when(WHEN) : out of interval\n" + CLEAN_LOG,
    " meas tran q_anod integ i(vamm) from=vexprint4 failed!\n" + CLEAN_LOG,
])
def test_read_garbled_log_fails(log):
    with pytest.raises(ripple.RunFailed):
        ripple.read_imbalance(log)


# WHOLE BENCH ON A KNOWN CHANNEL

def test_bench_known_steps(tmp_path):
    code, figures, log = run_bench(tmp_path)
    assert code == 0, log
    assert float(figures["base_signed_pct"]) == pytest.approx(0.0, abs=0.002)
    assert float(figures["imbalance_shift_pp"]) == pytest.approx(0.3, abs=0.002)


def test_bench_reversed_steps(tmp_path):
    code, figures, log = run_bench(tmp_path, w0=0, w1=0.05, w2=0.2, w3=-0.3, w4=0.1)
    assert code == 0, log
    assert float(figures["imbalance_shift_pp"]) == pytest.approx(0.3, abs=0.002)


def test_bench_sign_change(tmp_path):
    code, figures, log = run_bench(tmp_path, base_pct=0.3, w0=-0.6, w1=0, w2=0, w3=0, w4=0)
    assert code == 0, log
    assert float(figures["imbalance_shift_pp"]) == pytest.approx(0.6, abs=0.002)


def test_bench_without_anodic_edge_fails(tmp_path):
    code, figures, _ = run_bench(tmp_path, anod_edge="80u")
    assert code != 0
    assert "imbalance_shift_pp" not in figures
