import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
from logic import BenchError, figure  # noqa: E402

TRANSCRIPT = """\
mismatch at 1187.500 ns, frame 0 count 15: phi1d is 1, expected 0
overlap at 1218.750 ns: phi2 rises 0.000 ns after phi1d fell
logic.failures = 2
rtl/tb/phase_gen_tb.sv:105: $finish called at 17687500 (1ps)
"""


def test_figure_known_output():
    assert figure(TRANSCRIPT, "failures") == 2
    assert figure("logic.reset_unknowns = 0\n", "reset_unknowns") == 0


@pytest.mark.parametrize("line", [
    "logic.failures = ",
    "logic.failures = 2x",
    "logic.failures = -1",
    "logic.failures = 1.5",
    "logic.failures=2",
    "logic.failures = x",
])
def test_figure_refuses_garbled_line(line):
    with pytest.raises(BenchError):
        figure(TRANSCRIPT.replace("logic.failures = 2", line), "failures")


def test_figure_refuses_missing_line():
    with pytest.raises(BenchError):
        figure(TRANSCRIPT.replace("logic.failures = 2\n", ""), "failures")
    with pytest.raises(BenchError):
        figure("", "reset_unknowns")
    with pytest.raises(BenchError):
        figure(TRANSCRIPT, "reset_unknowns")


def test_figure_refuses_repeated_line():
    with pytest.raises(BenchError):
        figure(TRANSCRIPT + "logic.failures = 0\n", "failures")


def test_bench_exits_non_zero_without_its_figure(monkeypatch, tmp_path):
    # the compile passes and the run prints no figure line
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run", lambda command, log: "")
    assert logic.main([]) == 1
