import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lib.recovery import WAKE_TERMINALS, WAKES, wake_figures  # noqa: E402
from lib.whole import SimulationError  # noqa: E402

REFERENCE = 1.2329
EN_ON = float(WAKES["wake_2us"]["en_on"])


def record(values, well=-0.1, t_off=2.25e-6):
    """Printed figures of a wake run whose phi2 samples fall every 2 us from 8 us after en rises."""
    lines = []
    for index, value in enumerate(values):
        lines += [("sample_t_s", EN_ON + 8.04e-6 + 2e-6 * index), ("sample_v_v", value)]
    found = {f"well_{name}_v": well for name in WAKE_TERMINALS}
    found.update({f"well_{name}_t_s": 1e-6 for name in WAKE_TERMINALS})
    found.update(t_off_s=t_off, wake_charge_nc=6.4, lines=lines)
    return found


def figures(found):
    failures = []
    return dict(wake_figures({"wake_2us": found}, REFERENCE, failures, "wake")), failures


def test_wake_time_from_the_en_edge():
    values = [REFERENCE + 2e-3] + [REFERENCE + 1e-5] * 8
    found, failures = figures(record(values))
    assert not failures
    assert found["wake_us"] == pytest.approx(10.04)
    assert found["wake_2us_off_us"] == pytest.approx((EN_ON - 2.25e-6) * 1e6)
    assert found["wake_well_bias_v"] == pytest.approx(-0.1)


def test_wake_that_never_settles_is_a_failure_not_a_figure():
    values = [REFERENCE + 2e-3] * 9
    found, failures = figures(record(values))
    assert len(failures) == 1
    assert "wake_us" not in found
    assert "wake_2us_us" not in found


def test_wake_that_leaves_the_band_at_the_end_is_a_failure():
    values = [REFERENCE] * 7 + [REFERENCE + 1.5e-3, REFERENCE]
    found, failures = figures(record(values))
    assert len(failures) == 1
    assert "wake_us" not in found


def test_wake_with_too_few_samples_is_refused():
    with pytest.raises(SimulationError):
        figures(record([REFERENCE] * 3))


def test_forward_bias_is_the_largest_terminal():
    found = record([REFERENCE] * 9)
    found["well_ota_vbp_v"] = 0.35
    figures_found, _ = figures(found)
    assert figures_found["wake_well_bias_v"] == pytest.approx(0.35)
    assert figures_found["well_bias_wake_2us_v"] == pytest.approx(0.35)
