import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def run_case(tmp_path, case, **params):
    """Run a case deck with some .param values replaced, and return its printed figures."""
    text = (CASES / case).read_text()
    text = text.replace("../../benches/", f"{ROOT}/benches/")
    for name, value in params.items():
        text, count = re.subn(rf"(?m)(^\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, f"{case} has no parameter {name}"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / case
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env={"PATH": os.environ["PATH"], "SPICE_USERINIT_DIR": str(tmp_path)})
    figures = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", done.stdout):
        figures.setdefault(name, []).append(float(value))
    failed = re.findall(r"(?mi)^\s*(?:error: measure\s+(\w+)|meas\w*\s+\w+\s+(\w+).*failed!)", done.stdout)
    return figures, {a or b for a, b in failed}, done.stdout


# IMBALANCE

@pytest.mark.parametrize("cath_ma, anod_ma, signed", [
    (1, 1.01, 1.0),
    (1, 0.99, -1.0),
    (1, 2.0, 100.0),
    (2, 1.0, -50.0),
])
def test_imbalance_known_charge(tmp_path, cath_ma, anod_ma, signed):
    figures, failed, _ = run_case(tmp_path, "imbalance_known.sp", cath_ma=cath_ma, anod_ma=anod_ma)
    assert not failed
    assert figures["imbalance_signed_pct"][-1] == pytest.approx(signed, abs=0.01)
    assert figures["imbalance_pct"][-1] == pytest.approx(abs(signed), abs=0.01)


@pytest.mark.parametrize("tail_ua, tail_pc", [(0, 0.0), (2, 1.0), (-4, 2.0)])
def test_window_tail_known_charge(tmp_path, tail_ua, tail_pc):
    figures, failed, _ = run_case(tmp_path, "imbalance_known.sp", tail_ua=tail_ua)
    assert not failed
    assert figures["window_tail_pc"][-1] == pytest.approx(tail_pc, abs=0.02)


def test_imbalance_without_anodic_edge_fails(tmp_path):
    figures, failed, log = run_case(tmp_path, "imbalance_known.sp", anod_edge="80u")
    assert "t_anod" in failed
    assert "imbalance_pct" not in figures, log
