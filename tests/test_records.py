# ----------------------------------------------------------------------
# test_records.py    Spreads and levels of the model records
# ----------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_parameter_file_reads_and_garbage_fails(tmp_path):
    path = tmp_path / "p.params"
    path.write_text("# header\nvga_gain_5  3.2e1\n\nlna_sign 1  # note\n")
    assert records.read_parameters(path) == {"vga_gain_5": 32.0, "lna_sign": 1.0}
    for text in ["vga_gain_5 x\n", "vga_gain_5\n", "vga_gain_5 1 2\n"]:
        path.write_text(text)
        with pytest.raises(MeasureError):
            records.read_parameters(path)


def sample(lna, vga, gain, step, unit_errors=(0,) * 6, pedestal_mv=0.0):
    """Outputs of one mismatch sample at the codes near the centre."""
    weights = [2 ** b + error * math.sqrt(2 ** b) for b, error in enumerate(unit_errors)]

    def out(code):
        chosen = sum(weight for b, weight in enumerate(weights) if code >> b & 1)
        return gain * (lna + vga + step * (chosen - sum(weights) / 2))

    values = {"lna_offset": lna, "comparator_mv": 1.0, "pedestal_mv": pedestal_mv}
    values.update({f"out_{code}": out(code) for code in records.OFFSET_CODES})
    return values


def test_spreads_of_known_samples():
    samples = [sample(1e-3, 2e-3, 32, 1e-3), sample(-1e-3, -2e-3, 32, 1e-3)]
    found = records.spreads(samples, 32)
    assert found["lna_offset_sigma"] == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-6)
    assert found["vga_offset_sigma"] == pytest.approx(math.sqrt(2) * 2e-3, rel=1e-6)
    assert found["dac_unit_sigma"] == pytest.approx(0.0, abs=1e-9)


def test_pedestal_mean_and_spread_in_volts():
    samples = [sample(0, 0, 32, 1e-3, pedestal_mv=value) for value in (1.0, 5.0, 3.0)]
    found = records.spreads(samples, 32)
    assert found["pedestal"] == pytest.approx(3e-3, rel=1e-9)
    assert found["pedestal_sigma"] == pytest.approx(2e-3, rel=1e-9)
    found = records.spreads(list(reversed(samples)), 32)
    assert found["pedestal_sigma"] == pytest.approx(2e-3, rel=1e-9)


def test_unit_spread_is_found_whatever_the_sign():
    for error in (0.1, -0.1):
        found = records.spreads([sample(0, 0, 32, 1e-3, (0, 0, 0, 0, 0, error))] * 2, 32)
        assert found["dac_unit_sigma"] == pytest.approx(0.1 / math.sqrt(6), rel=1e-6)
    found = records.spreads([sample(0, 0, 32, 1e-3, (0.1, -0.1, 0, 0, 0, 0))] * 2, 32)
    assert 0.03 < found["dac_unit_sigma"] < 0.07


def test_stated_levels_round_down():
    parameters = {}
    for code in range(6):
        parameters.update({f"vga_gain_{code}": 2.0 ** code, f"vga_square_{code}": 0.0,
                           f"vga_cube_{code}": -1 / 3, f"vga_fifth_{code}": 0.0})
    levels = records.stated_levels(parameters)
    assert levels[0] == pytest.approx(0.65)
    assert levels[5] == pytest.approx(1.0)
