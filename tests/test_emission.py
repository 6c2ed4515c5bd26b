import json
import math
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


def rotated(spectrum, degrees, gain=1.0):
    return lambda frequency: gain * np.exp(1j * math.radians(degrees)) * spectrum(frequency)


def carrier_burst(amplitude=0.2, width=0.4e-9, carrier=4.0e9, phase=0.5, onset=0.3e-9):
    return Burst(amplitude, onset, width, width, carrier, phase)


def scrambled_line_db(rate, mean, energy):
    # line over the continuous part in 1 MHz, R |E X|^2 / (1 MHz (E|X|^2 - |E X|^2)), moments in units of |X|^2
    return 10 * math.log10(rate / 1e6 * mean / (energy - mean))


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
                            "psd_continuous250_dbm_mhz", "psd250_line_db", "emission_rate_mbps", "emission_line_db",
                            "emission_line_rate_mbps"}
    assert figures["psd100_dbm_mhz"] == pytest.approx(-30.96, abs=0.01)
    assert figures["psd_continuous100_dbm_mhz"] == pytest.approx(-51.00, abs=0.01)
    assert figures["psd250_dbm_mhz"] == pytest.approx(figures["psd100_dbm_mhz"] + 2 * 10 * math.log10(2.5), abs=0.1)
    assert figures["emission_rate_mbps"] == pytest.approx(30.07, abs=0.01)
    assert figures["emission_line_db"] == pytest.approx(10 * math.log10(250), abs=1e-3)
    assert figures["emission_line_rate_mbps"] == 250.0


# scrambled stream, pol from its own PRBS

def test_exact_negatives_have_no_lines():
    symbols = [(0.5, None), (0.25, impulse), (0.25, negated(impulse))]
    assert np.all(model.line_power(symbols, 100e6, np.arange(31, 51) * 100e6) == 0.0)
    assert model.band_emission(symbols, 100e6)["line"] == -math.inf

    # a burst turned over by its phase is the negative to rounding
    burst = carrier_burst()
    symbols = model.scrambled(burst, carrier_burst(phase=0.5 + math.pi))
    harmonics = np.arange(31, 51)
    ratio = model.line_watts(symbols, 100e6, harmonics) / model.line_watts(model.on_off(burst), 100e6, harmonics)
    assert np.max(ratio) < 1e-24


def test_scrambled_continuous_part():
    # E|X|^2 = |X|^2 / 2 with no lines, twice that of on-off keying
    burst = carrier_burst()
    symbols = model.scrambled(burst, carrier_burst(phase=0.5 + math.pi))
    ratio = model.continuous_watts(symbols, 100e6, [4e9])[0] / model.continuous_watts(model.on_off(burst), 100e6,
                                                                                       [4e9])[0]
    assert 10 * math.log10(ratio) == pytest.approx(DOUBLE, abs=1e-9)


@pytest.mark.parametrize("rate", [100e6, 250e6])
def test_pol_high_rotated_by_20_degrees(rate):
    # X_high = -X_low e^(j 20 deg), so |E X| = |X| |1 - e^(j 20 deg)| / 4 = |X| sin(10 deg) / 2
    # and E|X|^2 - |E X|^2 = |X|^2 (1/2 - sin^2(10 deg) / 4)
    squared = math.sin(math.radians(10)) ** 2
    symbols = [(0.5, None), (0.25, impulse), (0.25, rotated(impulse, 20, -1.0))]
    line = rate ** 2 * squared / 4 * STRENGTH ** 2
    continuous = rate * (0.5 - squared / 4) * STRENGTH ** 2
    assert model.line_power(symbols, rate, [4e9])[0] == pytest.approx(line, rel=1e-12)
    assert model.continuous_density(symbols, rate, [4e9])[0] == pytest.approx(continuous, rel=1e-12)
    expected = scrambled_line_db(rate, squared / 4, 0.5)
    assert model.band_emission(symbols, rate)["line"] == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx({100e6: 1.849, 250e6: 5.829}[rate], abs=1e-3)


@pytest.mark.parametrize("rate", [100e6, 250e6])
def test_rotated_burst_at_its_carrier(rate):
    # the lower side of a 4 GHz carrier turns the other way, which moves the line by 0.02 dB at most
    burst = carrier_burst()
    symbols = model.scrambled(burst, carrier_burst(phase=0.5 + math.pi + math.radians(20)))
    expected = scrambled_line_db(rate, math.sin(math.radians(10)) ** 2 / 4, 0.5)
    assert model.band_emission(symbols, rate)["line"] == pytest.approx(expected, abs=0.03)


def test_unequal_amplitudes():
    # X_high = -0.9 X_low, so E X = 0.025 X and E|X|^2 = 0.4525 |X|^2
    symbols = [(0.5, None), (0.25, impulse), (0.25, rotated(impulse, 0, -0.9))]
    assert model.line_power(symbols, 100e6, [4e9])[0] == pytest.approx(100e6 ** 2 * 0.000625 * STRENGTH ** 2,
                                                                       rel=1e-12)
    assert model.continuous_density(symbols, 100e6, [4e9])[0] == pytest.approx(100e6 * 0.451875 * STRENGTH ** 2,
                                                                               rel=1e-12)
    assert model.band_emission(symbols, 100e6)["line"] == pytest.approx(-8.591, abs=1e-3)


def bumped(bumps):
    # pol-low gain a near each bump, pol-high short of its negative by g there, so E X = a g X / 4
    def gain(frequency, pick):
        frequency = np.asarray(frequency, dtype=float)
        value = np.full(frequency.shape, pick((1.0, 0.0)))
        for centre, pair in bumps.items():
            value = np.where(np.abs(frequency - centre) < 5e6, pick(pair), value)
        return value

    def low(frequency):
        return gain(frequency, lambda pair: pair[0]) * impulse(frequency)

    def high(frequency):
        return -gain(frequency, lambda pair: pair[0] * (1 - pair[1])) * impulse(frequency)

    return [(0.5, None), (0.25, low), (0.25, high)]


def bump_line_db(rate, shortfall):
    return scrambled_line_db(rate, shortfall ** 2 / 16, (1 + (1 - shortfall) ** 2) / 4)


@pytest.mark.parametrize("first, second", [(4.0e9, 4.5e9), (4.5e9, 4.0e9)])
def test_highest_line_whichever_harmonic(first, second):
    # the line of 2 x 0.2 holds more power than that of 1 x 0.3 but stands lower over its continuous part
    symbols = bumped({first: (1.0, 0.3), second: (2.0, 0.2)})
    result = model.band_emission(symbols, 100e6)
    assert result["line"] == pytest.approx(bump_line_db(100e6, 0.2), abs=1e-6)
    assert bump_line_db(100e6, 0.3) - bump_line_db(100e6, 0.2) > 3.5
    line = model.line_watts(symbols, 100e6, [round(second / 100e6)])[0]
    under = model.continuous_watts(symbols, 100e6, [second])[0]
    assert result["peak"] == pytest.approx(dbm(line + under), abs=1e-9)


def test_highest_line_over_the_rates():
    # mismatch only within 5 MHz of 3.2 GHz, which 246 Mb/s (13 x 246 = 3198) is the fastest rate to reach,
    # and 200 Mb/s the fastest below 230 Mb/s
    symbols = bumped({3.2e9: (1.0, 0.2)})
    line, rate = model.highest_line(symbols)
    assert rate == 246e6
    assert line == pytest.approx(bump_line_db(246e6, 0.2), abs=1e-6)
    line, rate = model.highest_line(symbols, top=230e6)
    assert rate == 200e6
    assert line == pytest.approx(bump_line_db(200e6, 0.2), abs=1e-6)


def test_highest_line_of_on_off_keying_at_the_top():
    line, rate = model.highest_line(model.on_off(carrier_burst()))
    assert line == pytest.approx(10 * math.log10(250), abs=1e-3)
    assert rate == 250e6


def test_scrambled_figures_of_the_fitted_bursts():
    result = json.loads((CASES / "model_polarity.json").read_text())
    low, high = Burst(**result["burst"]), Burst(**result["burst_high"])
    figures = model.scrambled_figures(low, high)
    on_off = model.emission_figures(low)
    squared = math.sin(math.radians(10)) ** 2
    assert figures["scrambled_psd_continuous100_dbm_mhz"] == pytest.approx(
        on_off["psd_continuous100_dbm_mhz"] + 10 * math.log10((0.5 - squared / 4) / 0.25), abs=0.03)
    assert figures["scrambled_psd100_line_db"] == pytest.approx(scrambled_line_db(100e6, squared / 4, 0.5), abs=0.03)
    assert figures["scrambled_line_db"] == pytest.approx(scrambled_line_db(250e6, squared / 4, 0.5), abs=0.03)
    assert figures["scrambled_line_rate_mbps"] == 250.0
    assert figures["scrambled_rate_mbps"] == pytest.approx(147.26, abs=0.01)
    assert figures["scrambled_rate_mbps"] > 4 * on_off["emission_rate_mbps"]


def test_scrambled_rate_stops_at_250():
    tiny = carrier_burst(amplitude=1e-4)
    figures = model.scrambled_figures(tiny, carrier_burst(amplitude=1.1e-4, phase=0.5 + math.pi))
    assert figures["scrambled_rate_mbps"] == 250.0


def test_polarity_figures():
    # 10 ps of onset is 14.4 degrees of a 4 GHz carrier
    low = carrier_burst()
    high = carrier_burst(amplitude=0.206, phase=0.5 + math.pi, onset=0.31e-9)
    figures = model.polarity_figures(low, high, 0.08)
    assert figures["polarity_phase_deg"] == pytest.approx(180 - 14.4, abs=1e-6)
    assert figures["polarity_amplitude_pct"] == pytest.approx(3.0, abs=1e-9)
    assert figures["high_a_mv"] == pytest.approx(206.0)
    assert figures["high_t0_ns"] == pytest.approx(0.31)
    assert figures["high_fit_rms_pct"] == pytest.approx(8.0)
    assert math.cos(figures["high_phase_rad"] - 0.5) == pytest.approx(-1.0)
    assert figures["high_amp_mvpp"] == pytest.approx(2 * 206.0, rel=0.05)


def test_polarity_needs_a_pol_low_burst():
    with pytest.raises(EmissionError, match="no spectrum"):
        model.polarity_figures(carrier_burst(amplitude=0.0), carrier_burst(), 0.05)


@pytest.mark.parametrize("high", [None, 0.2, carrier_burst().spectrum])
def test_scrambled_needs_both_bursts(high):
    with pytest.raises(EmissionError, match="pol-high burst"):
        model.scrambled(carrier_burst(), high)


@pytest.mark.parametrize("symbols, message", [
    ([(0.5, None), (0.25, impulse), (0.2, negated(impulse))], "add up to 0.95"),
    ([(0.5, None), (0.25, impulse), (0.3, negated(impulse))], "add up to 1.05"),
    ([(0.5, None), (0.25, impulse), (0.25,)], "not a probability and a spectrum"),
    ([(0.5, None), (0.25, impulse), 0.25], "not a probability and a spectrum"),
])
def test_garbled_scrambled_symbols_refused(symbols, message):
    with pytest.raises(EmissionError, match=message):
        model.band_emission(symbols, 100e6)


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

def model_folder(tmp_path, change=None):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    result = json.loads((CASES / "model_polarity.json").read_text())
    if change:
        change(result)
    (folder / "model.json").write_text(json.dumps(result))
    return tmp_path


def test_psd_plot(tmp_path):
    png = tmp_path / "psd.png"
    plots.psd_plot(model_folder(tmp_path), png, "test")
    assert 10000 < png.stat().st_size < 100000


@pytest.mark.parametrize("change", [
    lambda result: result["burst"].update(amplitude=math.nan),
    lambda result: result["burst_high"].update(carrier=math.nan),
    lambda result: result.pop("burst_high"),
    lambda result: result["burst_high"].pop("phase"),
])
def test_psd_plot_refuses_a_garbled_burst(tmp_path, change):
    spec = model_folder(tmp_path, change)
    assert plots.main(["psd", str(tmp_path / "psd.png"), "--spec", str(spec), "--label", "test"]) == 1
    assert not (tmp_path / "psd.png").exists()
