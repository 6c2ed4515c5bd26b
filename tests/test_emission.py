import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from guiska import model, plots
from guiska.model import Burst, EmissionError

CASES = Path(__file__).resolve().parent / "cases"
STRENGTH = 1e-10
DOUBLE = 10 * math.log10(2)


def impulse(frequency):
    # an impulse of 1e-10 V s has a flat spectrum
    return np.full(np.shape(frequency), STRENGTH, dtype=complex)


def negated(spectrum):
    return lambda frequency: -spectrum(frequency)


def carrier_burst(amplitude=0.2, width=0.4e-9, carrier=4.0e9):
    return Burst(amplitude, 0.3e-9, width, width, carrier, 0.5)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


# the impulse stream by hand

def test_impulse_stream_two_sided():
    symbols = [(0.5, None), (0.5, impulse)]
    assert model.continuous_density(symbols, 100e6, [4e9])[0] == pytest.approx(100e6 * 0.25 * STRENGTH ** 2)
    assert model.line_power(symbols, 100e6, [4e9])[0] == pytest.approx(100e6 ** 2 * 0.25 * STRENGTH ** 2)


def test_impulse_stream_into_the_feed():
    # one-sided into 100 ohm, 5e-9 W of continuous part in 1 MHz and 5e-7 W in each line
    symbols = [(0.5, None), (0.5, impulse)]
    assert model.continuous_watts(symbols, 100e6, [4e9])[0] == pytest.approx(5e-9, rel=1e-9)
    assert model.line_watts(symbols, 100e6, [40])[0] == pytest.approx(5e-7, rel=1e-9)
    result = model.band_emission(symbols, 100e6)
    assert result["continuous"] == pytest.approx(dbm(5e-9), abs=1e-6)
    assert result["peak"] == pytest.approx(dbm(5.05e-7), abs=1e-6)
    assert result["line"] == pytest.approx(20.0, abs=1e-6)


def test_two_bursts_and_silence():
    # E X = 0.75 X and E|X|^2 = 1.25 |X|^2 with the second burst twice the first
    doubled = lambda frequency: 2 * impulse(frequency)  # noqa: E731
    symbols = [(0.5, None), (0.25, impulse), (0.25, doubled)]
    continuous = model.continuous_density(symbols, 100e6, [4e9])[0]
    line = model.line_power(symbols, 100e6, [4e9])[0]
    assert continuous == pytest.approx(100e6 * 0.6875 * STRENGTH ** 2)
    assert line == pytest.approx(100e6 ** 2 * 0.5625 * STRENGTH ** 2)


# a burst at its carrier

def test_burst_at_its_carrier():
    # with tr = td the upper side peaks at A e td / 2, and the lower side adds 0.25% at most at 4 GHz
    burst = carrier_burst()
    peak = burst.amplitude * math.e * 0.4e-9 / 2
    symbols = model.on_off(burst)
    assert model.continuous_watts(symbols, 100e6, [4e9])[0] == pytest.approx(2 * 100e6 * 0.25 * peak ** 2 * 1e6 / 100,
                                                                             rel=0.01)
    assert model.line_watts(symbols, 100e6, [40])[0] == pytest.approx(2 * 100e6 ** 2 * 0.25 * peak ** 2 / 100,
                                                                      rel=0.01)


def test_doubled_rate():
    symbols = model.on_off(carrier_burst())
    slow = model.line_watts(symbols, 100e6, [40])[0]
    fast = model.line_watts(symbols, 200e6, [20])[0]
    assert 10 * math.log10(fast / slow) == pytest.approx(2 * DOUBLE, abs=1e-9)
    slow = model.continuous_watts(symbols, 100e6, [4e9])[0]
    fast = model.continuous_watts(symbols, 200e6, [4e9])[0]
    assert 10 * math.log10(fast / slow) == pytest.approx(DOUBLE, abs=1e-9)


@pytest.mark.parametrize("rate", [100e6, 250e6])
def test_on_off_line_height(rate):
    # with p = 1/2 every line stands R over 1 MHz above the continuous part
    result = model.band_emission(model.on_off(carrier_burst()), rate)
    assert result["line"] == pytest.approx(10 * math.log10(rate / 1e6), abs=1e-3)
    assert result["peak"] == pytest.approx(result["continuous"] + 10 * math.log10(1 + rate / 1e6), abs=0.01)


def test_opposite_polarity_has_no_lines():
    # E X = 0 and E|X|^2 = |X|^2, four times the continuous part of on-off keying
    burst = carrier_burst()
    symbols = [(0.5, burst.spectrum), (0.5, negated(burst.spectrum))]
    harmonics = np.arange(31, 51)
    assert np.all(model.line_watts(symbols, 100e6, harmonics) == 0.0)
    on_off = model.continuous_watts(model.on_off(burst), 100e6, [4e9])[0]
    polar = model.continuous_watts(symbols, 100e6, [4e9])[0]
    assert 10 * math.log10(polar / on_off) == pytest.approx(2 * DOUBLE, abs=1e-9)
    result = model.band_emission(symbols, 100e6)
    assert result["peak"] == result["continuous"]
    assert result["line"] == -math.inf


# compliant rate

def test_compliant_rate_of_the_impulse():
    # (R B + R^2) |X|^2 / (2 load) reaches the limit at the root of the quadratic
    limit = 10 ** (model.LIMIT_DBM_MHZ / 10) * 1e-3
    expected = (-1e6 + math.sqrt(1e12 + 8 * limit * 100 / STRENGTH ** 2)) / 2
    rate = model.compliant_rate([(0.5, None), (0.5, impulse)])
    assert rate == pytest.approx(expected, abs=2e3)


def test_compliant_rate_meets_the_limit():
    symbols = model.on_off(carrier_burst())
    rate = model.compliant_rate(symbols)
    assert model.band_emission(symbols, rate)["peak"] <= model.LIMIT_DBM_MHZ
    assert model.band_emission(symbols, rate + 2e3)["peak"] > model.LIMIT_DBM_MHZ


def test_compliant_rate_ends_of_the_search():
    assert model.compliant_rate(model.on_off(carrier_burst(amplitude=1e-4))) == model.RATE_TOP
    assert model.compliant_rate(model.on_off(carrier_burst(amplitude=100.0))) == 0.0


def test_figures_of_the_fitted_burst():
    burst = Burst(**json.loads((CASES / "model.json").read_text())["burst"])
    figures = model.emission_figures(burst)
    assert set(figures) == {"psd100_dbm_mhz", "psd_continuous100_dbm_mhz", "psd100_line_db", "psd250_dbm_mhz",
                            "psd_continuous250_dbm_mhz", "psd250_line_db", "emission_rate_mbps"}
    assert figures["psd100_dbm_mhz"] == pytest.approx(-30.96, abs=0.01)
    assert figures["psd_continuous100_dbm_mhz"] == pytest.approx(-51.00, abs=0.01)
    assert figures["psd250_dbm_mhz"] == pytest.approx(figures["psd100_dbm_mhz"] + 2 * 10 * math.log10(2.5), abs=0.1)
    assert figures["emission_rate_mbps"] == pytest.approx(30.07, abs=0.01)


# Welch cross-check

def test_welch_agrees_with_the_closed_form():
    burst = carrier_burst()
    rate = 250e6
    symbols = model.on_off(burst)
    frequency, level = model.welch_estimate(burst, rate)
    watts = 10 ** (level / 10) * 1e-3
    step = frequency[1] - frequency[0]
    offset = np.abs(frequency - np.round(frequency / rate) * rate)

    # continuous part between the lines, averaged over 3.5 to 4.5 GHz
    between = (frequency > 3.5e9) & (frequency < 4.5e9) & (offset > 3 * step)
    ratio = np.mean(watts[between]) / np.mean(model.continuous_watts(symbols, rate, frequency[between]))
    assert 10 * math.log10(ratio) == pytest.approx(0.0, abs=0.5)

    # the line at 4 GHz, summed over the bins of the window's main lobe
    near = np.abs(frequency - 4e9) <= 3.5 * step
    continuous = np.sum(model.continuous_watts(symbols, rate, frequency[near])) * step / 1e6
    line = np.sum(watts[near]) * step / 1e6 - continuous
    assert 10 * math.log10(line / model.line_watts(symbols, rate, [16])[0]) == pytest.approx(0.0, abs=0.25)


# refused inputs

@pytest.mark.parametrize("rate", [-100e6, 0.0, math.nan, math.inf, 0.5e6, "100e6"])
def test_bad_rate_refused(rate):
    with pytest.raises(EmissionError, match="bit rate"):
        model.band_emission(model.on_off(carrier_burst()), rate)


@pytest.mark.parametrize("symbols, message", [
    ([(0.5, None), (0.4, impulse)], "add up to 0.9"),
    ([(1.5, None), (-0.5, impulse)], "not between 0 and 1"),
    ([(math.nan, None), (1.0, impulse)], "not between 0 and 1"),
    ([(0.5, None), (0.5, 1e-10)], "neither None nor a function"),
    ([], "no symbols"),
])
def test_garbled_symbols_refused(symbols, message):
    with pytest.raises(EmissionError, match=message):
        model.continuous_density(symbols, 100e6, [4e9])


@pytest.mark.parametrize("field", ["amplitude", "decay", "carrier"])
def test_burst_with_nan_refused(field):
    values = {"amplitude": 0.2, "onset": 0.3e-9, "rise": 0.4e-9, "decay": 0.4e-9, "carrier": 4e9, "phase": 0.5}
    values[field] = math.nan
    with pytest.raises(EmissionError, match="not finite"):
        model.emission_figures(Burst(**values))


# plot

def test_psd_plot(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "model.json", folder / "model.json")
    png = tmp_path / "psd.png"
    plots.psd_plot(tmp_path, png, "test")
    assert png.stat().st_size > 10000


def test_psd_plot_refuses_a_garbled_burst(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    result = json.loads((CASES / "model.json").read_text())
    result["burst"]["amplitude"] = math.nan
    (folder / "model.json").write_text(json.dumps(result))
    assert plots.main(["psd", str(tmp_path / "psd.png"), "--spec", str(tmp_path), "--label", "test"]) == 1
    assert not (tmp_path / "psd.png").exists()
