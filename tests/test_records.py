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


def sample(lna, vga, gain, step, unit_errors=(0,) * 6):
    """Outputs of one mismatch sample at codes 0, 63 and single bits."""
    weights = [2 ** b + error * math.sqrt(2 ** b) for b, error in enumerate(unit_errors)]
    centre = lna + vga
    values = {"lna_offset": lna, "comparator_mv": 1.0,
              "out_0": gain * (centre - step * sum(weights) / 2),
              "out_63": gain * (centre + step * sum(weights) / 2)}
    for b in range(6):
        values[f"out_bit{b}"] = values["out_0"] + gain * step * weights[b]
    return values


def test_spreads_of_known_samples():
    samples = [sample(1e-3, 2e-3, 32, 1e-3), sample(-1e-3, -2e-3, 32, 1e-3)]
    found = records.spreads(samples, 32)
    assert found["lna_offset_sigma"] == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-6)
    assert found["vga_offset_sigma"] == pytest.approx(math.sqrt(2) * 2e-3, rel=1e-6)
    assert found["dac_unit_sigma"] == pytest.approx(0.0, abs=1e-9)


def test_unit_spread_is_found_whatever_the_sign():
    for error in (0.05, -0.05):
        found = records.spreads([sample(0, 0, 32, 1e-3, (error,) * 6)] * 2, 32)
        # the step is taken from the full range, so equal errors mostly cancel
        assert found["dac_unit_sigma"] < abs(error)
    found = records.spreads([sample(0, 0, 32, 1e-3, (0.1, 0, 0, 0, 0, 0))] * 2, 32)
    assert 0.03 < found["dac_unit_sigma"] < 0.05


def test_stated_levels_round_down():
    parameters = {}
    for code in range(6):
        parameters.update({f"vga_gain_{code}": 2.0 ** code, f"vga_square_{code}": 0.0,
                           f"vga_cube_{code}": -1 / 3, f"vga_fifth_{code}": 0.0})
    levels = records.stated_levels(parameters)
    assert levels[0] == pytest.approx(0.65)
    assert levels[5] == pytest.approx(1.0)
