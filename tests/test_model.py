# ----------------------------------------------------------------------
# test_model.py    Channel model and its measurements
# ----------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# ----------------------------------------------------------------------
# Icarus smoke test
# ----------------------------------------------------------------------
def run_smoke(tmp_path, params):
    binary = tmp_path / "smoke.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "annec_channel.sv"),
                    str(CASES / "annec_model_smoke_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+annec_params={params}"],
                          capture_output=True, text=True)


def test_smoke_on_the_tt_parameters(tmp_path):
    result = run_smoke(tmp_path, CASES / "annec_model_tt.params")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "smoke: failures = 0" in result.stdout


@pytest.mark.parametrize("text", ["lna_loop_gain abc\n", "lna_loop_gain 1 2\n", "# only a comment\n"])
def test_garbled_or_short_parameter_file_fails(tmp_path, text):
    params = tmp_path / "bad.params"
    params.write_text(text)
    result = run_smoke(tmp_path, params)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_missing_parameter_file_fails(tmp_path):
    result = run_smoke(tmp_path, tmp_path / "absent.params")
    assert result.returncode != 0


# ----------------------------------------------------------------------
# Figures and tables
# ----------------------------------------------------------------------
def test_figures_are_read_and_garbage_is_not():
    figures = measure.parse_figures("a = 1.5\nb = -2e-3\n  c = 7\nd = 1.2.3\ne = nan\nf  =  2 mV\n")
    assert figures == {"a": 1.5, "b": -2e-3, "c": 7.0}
    with pytest.raises(MeasureError):
        measure.require(figures, ["a", "d"], "deck")


def test_table_needs_its_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("1 2\n3 4\n")
    assert measure.read_table(path, 2).shape == (2, 2)
    with pytest.raises(MeasureError):
        measure.read_table(path, 3)
    path.write_text("1 2\n3 x\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, 2)
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt", 2)


# ----------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------
def band_pass(frequency, low_hz, high_hz, gain):
    s = 1j * frequency
    return gain * (s / low_hz) / (1 + s / low_hz) / (1 + s / high_hz)


def test_band_edges_of_a_known_band_pass():
    frequency = numpy.logspace(-2, 6, 161)
    low, high = measure.band_edges(frequency, band_pass(frequency, 0.2, 15e3, 100.0))
    assert low == pytest.approx(0.2, rel=0.03)
    assert high == pytest.approx(15e3, rel=0.03)
    assert abs(measure.response_at(frequency, band_pass(frequency, 0.2, 15e3, 100.0), 1e3)) == \
        pytest.approx(100.0, rel=0.01)


def test_band_edge_outside_the_sweep_fails():
    frequency = numpy.logspace(0, 6, 121)
    with pytest.raises(MeasureError):
        measure.band_edges(frequency, band_pass(frequency, 0.2, 15e3, 100.0))


def test_upper_edge_of_a_low_pass():
    frequency = numpy.logspace(2, 7, 101)
    response = 32 / (1 + 1j * frequency / 40e3)
    assert measure.upper_edge(frequency, response, 1e3) == pytest.approx(40e3, rel=0.03)


def test_loop_gain_of_an_ideal_gate_is_the_voltage_ratio():
    # no current returns into an ideal gate, so Ti is infinite
    assert measure.loop_gain(20 - 5j, -1.0 + 0j) == pytest.approx(20 - 5j)
    assert measure.loop_gain(-20 + 5j, -1.0 + 0j) == pytest.approx(-20 + 5j)


# ----------------------------------------------------------------------
# Transfers and waveforms
# ----------------------------------------------------------------------
def test_transfer_fit_returns_the_polynomial():
    x = numpy.linspace(-0.3, 0.3, 61)
    y = 0.01 + 2.0 * (x + 0.1 * x ** 2 - 0.5 * x ** 3 + 2.0 * x ** 5)
    slope, square, cube, fifth = measure.fit_transfer(x, y)
    assert slope == pytest.approx(2.0, rel=1e-6)
    assert square == pytest.approx(0.1, rel=1e-6)
    assert cube == pytest.approx(-0.5, rel=1e-6)
    assert fifth == pytest.approx(2.0, rel=1e-5)
    with pytest.raises(MeasureError):
        measure.fit_transfer(x[:5], y[:5])


def test_chain_fit_and_its_sign():
    volts = numpy.array([-0.04, -0.02, 0.0, 0.02, 0.04])
    amperes = volts / 1e13 * (1 - 20 * volts ** 2)
    ohm, cubic = measure.fit_chain(volts, amperes)
    assert ohm == pytest.approx(1e13, rel=1e-6)
    assert cubic == pytest.approx(-20, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.fit_chain(-volts, amperes)


def sine(amplitude, frequency, step, count, distortion=0.0):
    time = numpy.arange(count) * step
    x = amplitude * numpy.sin(2 * math.pi * frequency * time)
    return x + distortion * amplitude * numpy.sin(2 * math.pi * 3 * frequency * time)


def test_harmonics_and_thd_of_a_known_sine():
    samples = sine(0.5, 1e3, 1e-6, 10000, distortion=0.01)
    fundamental, second, third = measure.harmonic_amplitudes(samples, 1e-6, 1e3, 3)
    assert fundamental == pytest.approx(0.5, rel=1e-6)
    assert second == pytest.approx(0.0, abs=1e-9)
    assert third == pytest.approx(0.005, rel=1e-6)
    assert measure.thd_db(samples, 1e3, 1e-6) == pytest.approx(-40.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.harmonic_amplitudes(samples[:500], 1e-6, 1e3, 3)


def test_static_thd_and_linear_level():
    # x - x^3/3 at 0.1 of amplitude: third harmonic a^3/12 over a
    assert measure.static_thd_db(0, -1 / 3, 0, 0.1) == pytest.approx(20 * math.log10(0.01 / 12), abs=0.05)
    level = measure.linear_level(1.0, 0.0, -1 / 3, 0.0, limit_db=-40)
    assert 2 * math.sqrt(12 * 0.01) * 0.98 < level < 2 * math.sqrt(12 * 0.01) * 1.02
    assert measure.linear_level(4.0, 0.0, -1 / 3, 0.0, limit_db=-40) == 1.0
    with pytest.raises(MeasureError):
        measure.linear_level(0.0, 0.0, 0.0, 0.0)


def test_gain_error_is_a_magnitude_either_way():
    assert measure.gain_error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.gain_error_db(1.0, 2.0) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.gain_error_db(0.0, 1.0)


def test_integrator_noise_of_a_known_density():
    # 10 nV/sqrt(Hz) over 0.5 ns: bandwidth 1 GHz, 316 uV
    assert measure.integrator_noise(10e-9, 0.5e-9) == pytest.approx(316.2e-6, rel=1e-3)
    assert measure.integrator_noise(10e-9, 2e-9) == pytest.approx(158.1e-6, rel=1e-3)


@pytest.mark.parametrize("density, seconds", [(0, 1e-9), (1e-9, 0), (-1e-9, 1e-9), (float("nan"), 1e-9)])
def test_integrator_noise_needs_positive_inputs(density, seconds):
    with pytest.raises(MeasureError):
        measure.integrator_noise(density, seconds)
