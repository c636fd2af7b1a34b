import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sequencer_sim  # noqa: E402

CHECK = ("failures", "cases", "clocks")
CLEAN_LOG = "failures = 0\ncases = 438\nclocks = 30027\n"


def run_bench(tmp_path, patch=None, environment=None):
    """The whole bench on a copy of the RTL, with an optional patch from tests/cases."""
    copy = tmp_path / "tree"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "drocal_seq.sv", copy / "rtl")
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / patch)], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer_sim.py"), str(copy / "rtl" / "drocal_seq.sv"),
                           "--out", str(tmp_path / "run")], capture_output=True, text=True, timeout=300,
                          env=environment or os.environ)
    figures = {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


# LOG READING

def test_read_clean_log():
    assert sequencer_sim.read_counts(CLEAN_LOG, CHECK, "fail: ") == {"failures": 0, "cases": 438, "clocks": 30027}


def test_read_failures_with_details():
    log = "fail: timeout: status stopped 1 at clock 12\nfailures = 3\ncases = 20\nclocks = 900\n"
    assert sequencer_sim.read_counts(log, CHECK, "fail: ")["failures"] == 3


def test_read_reset_log():
    log = "unknown: outputs 0x at 12\nx_after_reset = 2\nreset_samples = 40\nreset_pulses = 1\n"
    counts = sequencer_sim.read_counts(log, ("x_after_reset", "reset_samples", "reset_pulses"), "unknown: ")
    assert counts == {"x_after_reset": 2, "reset_samples": 40, "reset_pulses": 1}


@pytest.mark.parametrize("log", [
    "",
    "failures = 0\ncases = 438\n",
    CLEAN_LOG + "failures = 0\n",
    CLEAN_LOG.replace("failures = 0", "failures = 3x"),
    CLEAN_LOG.replace("failures = 0", "failures ="),
    CLEAN_LOG.replace("failures = 0", "failures = -1"),
    CLEAN_LOG.replace("failures = 0", "Failures = 0"),
    CLEAN_LOG + "ERROR: drocal_seq_tb.sv:12: $fatal\n",
    CLEAN_LOG + "x_after_reset = 0\n",
    CLEAN_LOG.replace("cases = 438", "cases = 0"),
    "unknown: outputs x\n" + CLEAN_LOG,
])
def test_read_garbled_log_fails(log):
    with pytest.raises(sequencer_sim.RunFailed):
        sequencer_sim.read_counts(log, CHECK, "fail: ")


# WHOLE BENCH

def test_bench_passes_on_the_rtl(tmp_path):
    code, figures, log = run_bench(tmp_path)
    assert code == 0, log
    assert figures["failures"] == 0, log
    assert figures["x_after_reset"] == 0, log
    assert figures["cases"] > 400 and figures["reset_pulses"] > 0


def test_bench_counts_a_one_flop_synchronizer(tmp_path):
    code, figures, log = run_bench(tmp_path, "seq_one_flop_sync.patch")
    assert code == 0, log
    assert figures["failures"] > 0
    assert figures["x_after_reset"] == 0


def test_bench_counts_a_short_start_up(tmp_path):
    code, figures, log = run_bench(tmp_path, "seq_short_startup.patch")
    assert code == 0, log
    assert figures["failures"] > 0
    assert figures["x_after_reset"] == 0


def test_reset_test_counts_unknown_status(tmp_path):
    code, figures, log = run_bench(tmp_path, "seq_unknown_status.patch")
    assert code == 0, log
    assert figures["x_after_reset"] > 0
    assert figures["failures"] == 0


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "drocal_seq.sv"
    broken.write_text((ROOT / "rtl" / "drocal_seq.sv").read_text().replace("endmodule", ""))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer_sim.py"), str(broken), "--out",
                           str(tmp_path / "run")], capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "iverilog" in done.stderr
    assert "failures" not in done.stdout


def test_vvp_crash_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "vvp"
    fake.write_text("#!/bin/sh\necho 'failures = 0'\nkill -SEGV $$\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")
    code, figures, log = run_bench(tmp_path, environment=environment)
    assert code != 0
    assert "vvp exit code" in log
    assert not figures


def test_missing_rtl_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer_sim.py"), str(tmp_path / "none.sv"),
                           "--out", str(tmp_path / "run")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
