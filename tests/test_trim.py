import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))

import production  # noqa: E402

CASES = ROOT / "tests" / "cases"
PART = CASES / "synthetic_part.py"

with open(CASES / "trim_parts.toml", "rb") as handle:
    TABLE = tomllib.load(handle)


def sheet_for(part):
    base = dict(TABLE["sheet"])
    if "step_v" in part:
        base["step_v"] = part["step_v"]
    low, high = base["plausible_v"]
    return production.Datasheet(base["target_v"], base["step_v"], base["limit_pct"], (low, high))


def measure_for(part):
    if "sequence_v" in part:
        readings = iter(part["sequence_v"])
        return lambda code: next(readings)
    return lambda code: part["v_mid_v"] + part["slope_v"] * (code - production.MID_CODE)


@pytest.mark.parametrize("part", TABLE["part"], ids=[p["name"] for p in TABLE["part"]])
def test_synthetic_part(part):
    sheet = sheet_for(part)
    measure = measure_for(part)
    if "refused" in part:
        with pytest.raises(production.TrimRefused, match=part["refused"]):
            production.trim(measure, sheet)
        return
    result = production.trim(measure, sheet)
    assert result.code == part["code"]
    assert result.passed is not part.get("fails", False)
    assert len(result.readings) == 3
    assert result.error_pct == pytest.approx(
        abs(result.vout_v - sheet.target_v) / sheet.target_v * 100)


def test_refinement_uses_the_measured_step():
    part = next(p for p in TABLE["part"] if p["name"] == "step_ten_percent_low")
    result = production.trim(measure_for(part), sheet_for(part))
    assert [code for code, _ in result.readings] == [16, 29, 30]
    assert result.error_pct < 0.01


@pytest.mark.parametrize("text, message", [
    ("no figure here", "no vout_v"),
    ("vout_v = 1.2.3", "garbled"),
    ("vout_v = inf", "non-finite"),
    ("vout_v = 1.2\nvout_v = 1.3", "2 vout_v readings"),
])
def test_bad_readings_are_refused(text, message):
    with pytest.raises(production.TrimRefused, match=message):
        production.parse_reading(text)


def test_reading_is_parsed():
    assert production.parse_reading("run at tt\n vout_v = 1.234567 \n") == 1.234567


def run_cli(mode, tmp_path):
    sheet = tmp_path / "sheet.toml"
    sheet.write_text("[trim]\ntarget_v = 1.2\nstep_v = 0.0024\nlimit_pct = 0.25\n"
                     "plausible_v = [1.0, 1.45]\n")
    command = f"{sys.executable} {PART} {mode} {{code}}"
    return production.main(["--measure", command, "--datasheet", str(sheet)])


def test_cli_trims_a_good_part(tmp_path, capsys):
    assert run_cli("good", tmp_path) == production.EXIT_PASS
    out = capsys.readouterr().out
    assert "code = 23" in out
    assert "error_pct = 0.0400" in out


@pytest.mark.parametrize("mode", ["missing", "garbled", "nan", "twice", "crash"])
def test_cli_refuses_a_bad_measurement(mode, tmp_path, capsys):
    assert run_cli(mode, tmp_path) == production.EXIT_REFUSED
    captured = capsys.readouterr()
    assert "code =" not in captured.out
    assert "trim refused" in captured.err
