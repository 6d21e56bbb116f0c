import numpy as np
import pytest

from test_post import (LO_FREQ, SUPPLY_TIME, failed, figures, run_post, supply_current,
                       write_record, write_wrdata)


def if_pins(common, offset, ripple=0.05):
    """Pins at common +- offset/2, LO-rate ripple in common mode and a start-up step."""
    phase = 2 * np.pi * LO_FREQ * SUPPLY_TIME
    start_up = 0.3 * np.exp(-SUPPLY_TIME / 5e-9)
    shared = common + ripple * np.sin(phase + 0.5) + start_up
    return shared + offset / 2 + 0.01 * np.sin(2 * phase), shared - offset / 2 - 0.01 * np.sin(2 * phase)


def write_bench(folder, common, offset):
    write_record(folder / "supply", SUPPLY_TIME, supply_current(2.08e-3, 0.9e-3, 6e-3))
    write_record(folder / "if_levels", SUPPLY_TIME, *if_pins(common, offset))


@pytest.mark.parametrize("common, offset", [(0.9, 3.2e-3), (0.81, -3.2e-3), (0.99, 0.0)])
def test_offset_and_common_mode(tmp_path, common, offset):
    write_bench(tmp_path, common, offset)
    values = figures(run_post(tmp_path, "idd"))
    assert list(values) == ["idd_ma", "if_offset_mv", "if_cm_v"]
    assert values["idd_ma"] == pytest.approx(2.08, rel=1e-4)
    assert values["if_offset_mv"] == pytest.approx(offset * 1e3, abs=2e-3)
    assert values["if_cm_v"] == pytest.approx(common, abs=1e-5)


def test_if_levels_missing(tmp_path):
    write_record(tmp_path / "supply", SUPPLY_TIME, supply_current(2.08e-3, 0.9e-3, 6e-3))
    assert "if_levels" in failed(run_post(tmp_path, "idd"))


def test_if_levels_one_pin(tmp_path):
    write_record(tmp_path / "supply", SUPPLY_TIME, supply_current(2.08e-3, 0.9e-3, 6e-3))
    write_record(tmp_path / "if_levels", SUPPLY_TIME, if_pins(0.9, 0.0)[0])
    assert "columns" in failed(run_post(tmp_path, "idd"))


def test_if_levels_time_columns_differ(tmp_path):
    write_record(tmp_path / "supply", SUPPLY_TIME, supply_current(2.08e-3, 0.9e-3, 6e-3))
    pin_p, pin_n = if_pins(0.9, 0.0)
    write_wrdata(tmp_path / "if_levels", [SUPPLY_TIME, pin_p, SUPPLY_TIME * 1.01, pin_n])
    assert "time columns" in failed(run_post(tmp_path, "idd"))


def test_if_levels_too_short(tmp_path):
    write_record(tmp_path / "supply", SUPPLY_TIME, supply_current(2.08e-3, 0.9e-3, 6e-3))
    inside = SUPPLY_TIME <= 90e-9
    pin_p, pin_n = if_pins(0.9, 0.0)
    write_record(tmp_path / "if_levels", SUPPLY_TIME[inside], pin_p[inside], pin_n[inside])
    assert "outside the record" in failed(run_post(tmp_path, "idd"))
