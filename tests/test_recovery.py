# ----------------------------------------------------------------------
# test_recovery.py    Spike gain and baseline after an artefact
# ----------------------------------------------------------------------
import math

import pytest

from ngspice_deck import run_ngspice
from test_loopbreak import CASES

DECK = CASES / "recovery.sp"
CHANNEL_LINE = "Bchannel  out  0    V = 3162.2777*v(in)"
TRAN_LINE = "tran 100n 2.52m 0 250n"
GAIN = 3162.2777
BAND_V = 1e-6 * GAIN


def run_deck(tmp_path, channel=None, tran=None, drop=None):
    text = DECK.read_text()
    assert CHANNEL_LINE in text and TRAN_LINE in text
    if channel is not None:
        text = text.replace(CHANNEL_LINE, f"Bchannel  out  0    V = {channel}")
    if tran is not None:
        text = text.replace(TRAN_LINE, tran)
    if drop is not None:
        assert drop in text
        text = text.replace(drop, "")
    return run_ngspice(tmp_path, "recovery.sp", text)


def test_channel_at_its_gain_records_from_the_first_delay(tmp_path):
    _, values = run_deck(tmp_path)
    assert values["recovery_ms"] == 0
    assert values["latest_error_db"] == pytest.approx(0, abs=0.01)


def test_gain_switched_on_is_found_to_the_microsecond(tmp_path):
    # on at 651.25 us, 150.25 us after the artefact, where the tone is
    # far from zero, so every spike that starts earlier steps
    _, values = run_deck(tmp_path, channel=f"{GAIN}*v(in)*u(time - 651.25u)")
    assert values["recovery_ms"] == pytest.approx(0.151, abs=1e-6)
    assert values["baseline_ms"] == pytest.approx(0.151, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_baseline_is_read_against_its_band(tmp_path, sign):
    # a step of 100 mV decaying with 50 us leaves the band 50 us ln(100 mV / 3.16 mV) after the end
    tau, step = 50e-6, 0.1
    channel = f"{GAIN}*v(in) + {sign * step}*exp(-(time - 501u)/{tau})*u(time - 501u)"
    _, values = run_deck(tmp_path, channel=channel)
    expected_ms = 1e3 * tau * math.log(step / BAND_V)
    assert values["baseline_ms"] == pytest.approx(expected_ms, abs=2e-3)
    assert values["recovery_ms"] == values["baseline_ms"]
    assert values["gain_ms"] < values["baseline_ms"]


@pytest.mark.parametrize("factor, recorded", [(0.5, False), (2, False), (0.92, True), (-1, True)])
def test_gain_within_one_decibel_of_nominal(tmp_path, factor, recorded):
    log, values = run_deck(tmp_path, channel=f"{factor * GAIN}*v(in)")
    assert values["latest_error_db"] == pytest.approx(20 * math.log10(abs(factor)), abs=0.01)
    if recorded:
        assert values["recovery_ms"] == 0
    else:
        assert "recovery_ms" not in values
        assert "recovery: the spike at the latest delay is not recorded" in log


@pytest.mark.parametrize("change, why", [
    ({"channel": "0*v(in)"}, "the spike at the latest delay is not recorded"),
    ({"tran": "tran 100n 2m 0 250n"}, "the transient ends before the last spike"),
    ({"drop": "let vin = v(in)\n"}, "a vector or a setting is missing"),
    ({"drop": "let recovery_tolerance_db = 1\n"}, "a vector or a setting is missing"),
], ids=["dead_channel", "short_transient", "missing_input", "missing_setting"])
def test_gives_no_figure(tmp_path, change, why):
    log, values = run_deck(tmp_path, **change)
    assert "recovery_ms" not in values
    assert f"recovery: {why}" in log
