# ----------------------------------------------------------------------
# test_crossings.py    Judgement of the crossing runs
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

AT_MOST = {"name": "startup", "max": 100, "unit": "us"}
AT_LEAST = {"name": "band_high", "min": 10000, "unit": "Hz", "at": {"gain": [0, 5]}}
WINDOW = {"name": "gain_step1", "min": 5.5, "max": 6.5, "unit": "dB"}
LIMITS = {"startup": AT_MOST, "band_high": AT_LEAST, "gain_step1": WINDOW,
          "band_low": {"name": "band_low", "max": 1, "unit": "Hz", "at": {"gain": [0, 5]}}}


@pytest.mark.parametrize("text", ["abc", "", None, "nan", "inf", "1.2.3", "12 mV"])
def test_garbled_value_is_no_figure(text):
    assert crossings.parse_value(text) is None


def test_value_as_printed():
    assert crossings.parse_value("-1.5e-3") == -1.5e-3


def by_gain(first, second):
    return {"gain=0": first, "gain=5": second}


def test_no_figure_is_a_miss():
    assert not crossings.is_met(None, AT_MOST)
    assert crossings.worst({}, AT_MOST) is None
    assert crossings.worst({"x": [None]}, AT_MOST) is None
    assert crossings.worst({"x": []}, AT_MOST) is None


def test_one_missing_gain_is_a_miss():
    assert crossings.worst({"gain=0": [12000.0]}, AT_LEAST) is None
    assert crossings.worst(by_gain([12000.0], [None]), AT_LEAST) is None
    assert crossings.worst(by_gain([12000.0], [12000.0, None]), AT_LEAST) is None


@pytest.mark.parametrize("values", [by_gain([20000.0], [11000.0]), by_gain([11000.0], [20000.0])])
def test_worst_of_a_lower_limit_is_the_least(values):
    assert crossings.worst(values, AT_LEAST) == 11000.0


def test_printed_copies_count_once():
    assert crossings.worst(by_gain([14522.04, 14522.0], [16868.6]), AT_LEAST) == 14522.0


@pytest.mark.parametrize("value", [40.0, 140.0])
def test_upper_limit(value):
    assert crossings.is_met(crossings.worst({"x": [value]}, AT_MOST), AT_MOST) == (value <= 100)


@pytest.mark.parametrize("values", [by_gain([6.0], [6.4]), by_gain([6.4], [6.0])])
def test_worst_of_a_window_is_nearest_an_end(values):
    assert crossings.worst(values, {**WINDOW, "at": {"gain": [0, 5]}}) == 6.4


def test_window_misses_on_both_sides():
    assert crossings.is_met(6.0, WINDOW)
    assert not crossings.is_met(5.4, WINDOW)
    assert not crossings.is_met(6.6, WINDOW)


@pytest.mark.parametrize("order", [1, -1])
def test_block_result_is_its_worst_row(order):
    rows = ["band_low", "band_high"][::order]
    values = {"band_low": by_gain([0.2], [0.3]), "band_high": by_gain([10500.0], [15000.0])}
    assert crossings.judge_block(rows, values, LIMITS) == ("band_high", 10500.0, True)
    values["band_low"] = by_gain([0.2], [1.5])
    assert crossings.judge_block(rows, values, LIMITS) == ("band_low", 1.5, False)


def test_block_without_a_figure_misses():
    assert crossings.judge_block(["startup"], {"startup": {}}, LIMITS) == ("startup", None, False)


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "band_high,cross_slow_cold gain=0,14000,Hz,schematic\n"
                    "band_high,cross_slow_cold gain=5,garbled,Hz,schematic\n"
                    "startup,cross_slow_cold,22.5,us,schematic\n")
    values = crossings.read_values(path, ["band_high", "startup", "band_low"])
    assert values["band_high"] == {"cross_slow_cold gain=0": [14000.0], "cross_slow_cold gain=5": [None]}
    assert values["startup"] == {"cross_slow_cold": [22.5]}
    assert values["band_low"] == {}
    assert crossings.worst(values["band_high"], AT_LEAST) is None


def test_missing_values_file(tmp_path):
    values = crossings.read_values(tmp_path / "absent.csv", ["startup"])
    assert crossings.judge_block(["startup"], values, LIMITS)[2] is False


def test_rows_and_limits_exist():
    limits = crossings.load_limits()
    for _, _, rows in crossings.BLOCKS:
        for row in rows:
            assert "min" in limits[row] or "max" in limits[row]
    assert math.isinf(crossings.margin(None, AT_MOST))


def test_crossings_are_the_corners_of_their_configuration():
    with open(ROOT / "crossings" / "annec_crossings.toml", "rb") as handle:
        corners = {corner["name"] for corner in crossings.tomllib.load(handle)["corner"]}
    assert corners == {name for name, _ in crossings.CROSSINGS}
