import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sequencer  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "sequencer.py"


def case(name):
    return (CASES / name).read_text()


def test_reads_both_counts():
    assert sequencer.read_figure(case("sequencer_known.txt"), 0, "failures") == 37
    assert sequencer.read_figure(case("sequencer_reset_known.txt"), 0, "unknown_outputs") == 4


def test_other_testbench_line_is_not_taken():
    with pytest.raises(sequencer.BenchError, match="no 'unknown_outputs"):
        sequencer.read_figure(case("sequencer_known.txt"), 0, "unknown_outputs")


@pytest.mark.parametrize("name, message", [
    ("sequencer_missing.txt", "no 'failures"),
    ("sequencer_garbled.txt", "garbled"),
    ("sequencer_repeated.txt", "2 times"),
    ("sequencer_unfinished.txt", "did not reach"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(sequencer.BenchError, match=message):
        sequencer.read_figure(case(name), 0, "failures")


def test_crash_fails():
    with pytest.raises(sequencer.BenchError, match="exited with 1"):
        sequencer.read_figure(case("sequencer_fatal.txt"), 1, "failures")
    with pytest.raises(sequencer.BenchError):
        sequencer.read_figure(case("sequencer_fatal.txt"), 0, "failures")
    with pytest.raises(sequencer.BenchError, match="exited with 1"):
        sequencer.read_figure(case("sequencer_known.txt"), 1, "failures")


def run_script(tmp_path, *arguments, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_real_rtl_passes(tmp_path):
    run = run_script(tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "sequencer.sv"
    broken.write_text((ROOT / "rtl" / "sequencer.sv").read_text().replace("endmodule", ""))
    run = run_script(tmp_path, str(broken))
    assert run.returncode != 0
    assert "iverilog failed" in run.stderr
    assert "failures" not in run.stdout


def test_missing_tool_fails(tmp_path):
    run = run_script(tmp_path, path=str(tmp_path / "nowhere"))
    assert run.returncode != 0
    assert "not found" in run.stderr
