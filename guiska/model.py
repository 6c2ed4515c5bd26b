import math
import numbers
from dataclasses import asdict, dataclass

import numpy as np

from guiska import measure, stimulus
from guiska.measure import RecordError

EDGE = 100e-12
STEP = 1e-12
SPAN = 10e-9
PSD_STEP = 5e-12
PSD_SEGMENT = 1.5e-6
PSD_PERIODS = 3
LEAST_FIT = 0.35
TWO_PI = 2 * math.pi

# emission into the feed
LOAD = 100.0
RESOLUTION = 1e6
BAND = (3.1e9, 5.0e9)
RATES = (100e6, 250e6)
RATE_STEP = 1e6
RATE_TOP = 500e6
# the line sweep of both streams and the scrambled stream's compliant rate stop here
STREAM_TOP = 250e6
# FCC indoor UWB limit (47 CFR 15.517). It is an EIRP but is held against the power delivered to the feed,
# because the antenna's gain and the feed's loss are left out.
LIMIT_DBM_MHZ = -41.3
# three-point Gauss-Legendre nodes and weights on [-1, 1]
GAUSS = ((-math.sqrt(0.6), 5 / 9), (0.0, 8 / 9), (math.sqrt(0.6), 5 / 9))


class FitError(RecordError):
    pass


class EmissionError(ValueError):
    pass


@dataclass
class Burst:
    amplitude: float
    onset: float
    rise: float
    decay: float
    carrier: float
    phase: float

    # v(t) = A (exp(-t/td) - exp(-t/tr)) sin(2 pi f0 t + phi), t from the onset t0
    # A is the envelope peak, so the difference of exponentials is scaled to 1 at its own peak
    def envelope(self, time):
        age = np.clip(np.asarray(time, dtype=float) - self.onset, 0.0, None)
        if self.coincident():
            shape = age / self.decay * np.exp(1.0 - age / self.decay)
        else:
            shape = (np.exp(-age / self.decay) - np.exp(-age / self.rise)) / self.peak_shape()
        return np.where(np.asarray(time) > self.onset, self.amplitude * shape, 0.0)

    def wave(self, time):
        age = np.asarray(time, dtype=float) - self.onset
        return self.envelope(time) * np.sin(TWO_PI * self.carrier * age + self.phase)

    def coincident(self):
        return abs(self.decay - self.rise) < 1e-6 * self.decay

    def peak_age(self):
        if self.coincident():
            return self.decay
        return self.rise * self.decay * math.log(self.decay / self.rise) / (self.decay - self.rise)

    def peak_shape(self):
        age = self.peak_age()
        return math.exp(-age / self.decay) - math.exp(-age / self.rise)

    # Fourier transform of the burst, one pole a time constant and a side of the carrier
    def spectrum(self, frequency):
        omega = TWO_PI * np.asarray(frequency, dtype=float)
        carrier = TWO_PI * self.carrier

        def pole(tau, shift):
            if self.coincident():
                return math.e / tau / (1 / tau + 1j * shift) ** 2
            return 1 / (1 / tau + 1j * shift)

        def side(shift):
            if self.coincident():
                return pole(self.decay, shift)
            return (pole(self.decay, shift) - pole(self.rise, shift)) / self.peak_shape()

        upper = np.exp(1j * self.phase) * side(omega - carrier)
        lower = np.exp(-1j * self.phase) * side(omega + carrier)
        return self.amplitude * np.exp(-1j * omega * self.onset) * (upper - lower) / 2j


# fit to a lone burst

def fit(record, vdd):
    from scipy.optimize import least_squares

    data = measure.resample(record)
    time = data["time"]
    edges = measure.rising_crossings(time, data["vin"], vdd / 2)
    if len(edges) != 1:
        raise FitError(f"{len(edges)} rising din edges, expected 1")
    after = time >= edges[0]
    age = time[after] - edges[0]
    vout = data["vout"][after]
    vout = vout - np.mean(vout)

    shape = measure.envelope(vout)
    peak = int(np.argmax(shape))
    if shape[peak] < measure.LEAST_BURST / 2:
        raise FitError(f"no burst: the envelope peaks at {shape[peak] * 1e3:.3g} mV")
    # starting values from the envelope's 10% point and the spectral peak, which a noisy record leaves alone
    tenth = measure.first_time_reaching(age, shape, measure.BURST_LEVEL * shape[peak], age[0], age[-1])
    onset = max(tenth - (age[peak] - tenth) / 9, age[0])
    length = (len(age) - 1) * (age[1] - age[0])
    period = 1 / measure.spectrum_band(age, vout, age[0], length)["peak"]

    # scaled unknowns: amplitude (V), onset (ns), rise (ns), rise over decay, carrier (GHz), phase
    scale = np.array([1, 1e-9, 1e-9, 1, 1e9, 1])
    lower = [0, 0, 0.005, 0.01, 0.5 / period / 1e9, -4 * math.pi]
    upper = [10 * shape[peak], age[-1] * 1e9, age[-1] * 1e9, 1.0, 2 / period / 1e9, 4 * math.pi]

    def burst(unknowns):
        amplitude, start, rise, ratio, carrier, phase = unknowns * scale
        return Burst(amplitude, start, rise, rise / ratio, carrier, phase)

    def residual(unknowns):
        return burst(unknowns).wave(age) - vout

    # the rise-decay shape and the phase have several local minima, so the fit starts from a few of each
    best = None
    rise_guess = max((age[peak] - onset) / 2, 0.02e-9)
    for ratio in (0.25, 0.75):
        for phase in np.linspace(-math.pi, math.pi, 6, endpoint=False):
            start = np.array([shape[peak], onset, rise_guess, ratio, 1 / period, phase]) / scale
            start = np.clip(start, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
            solution = least_squares(residual, start, bounds=(lower, upper))
            if best is None or solution.cost < best.cost:
                best = solution
    result = burst(best.x)
    result.phase = math.remainder(result.phase, TWO_PI)

    misfit = math.sqrt(2 * best.cost / np.sum(vout ** 2))
    if misfit > LEAST_FIT:
        raise FitError(f"the burst does not fit the model: residual {misfit:.0%} of the record in rms")
    return result, misfit


# figures of the model

def train_figures(burst):
    frequency = np.arange(0.0, measure.SPECTRUM_TOP + measure.BIN / 2, measure.BIN)
    band = measure.band_edges(frequency, np.abs(burst.spectrum(frequency)))
    time = np.arange(0.0, SPAN, STEP)
    wave = burst.wave(time)
    return {
        "bw10_ghz": band["bw10"] / 1e9,
        "f_low_ghz": band["f_low"] / 1e9,
        "f_high_ghz": band["f_high"] / 1e9,
        "f_peak_ghz": band["peak"] / 1e9,
        "amp_mvpp": float(np.max(wave) - np.min(wave)) * 1e3,
        "peak_delay_ns": (burst.onset + burst.peak_age()) * 1e9,
    }


def prbs9(count):
    return stimulus.prbs(count, 9, 5)


def superpose(burst, starts, stop, step):
    # each burst is added over its own span only, because a long record holds hundreds of them
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    length = int(round(SPAN / step))
    for start in starts:
        first = int(math.ceil(start / step))
        last = min(first + length, len(time))
        wave[first:last] += burst.wave(time[first:last] - start)
    return time, wave


def pattern_record(burst, bits, bit, vdd, vdata, lead=5, start=10e-9):
    # return-to-zero pulses half a bit wide, with a burst launched where din crosses half the supply
    sequence = [0] * lead + [1] + [0] * lead + list(bits)
    rises = [start + index * bit for index, value in enumerate(sequence) if value]
    stop = start + (len(sequence) + 2) * bit
    crossing = EDGE * vdd / 2 / vdata
    time, vout = superpose(burst, [rise + crossing for rise in rises], stop, STEP)
    vin = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - rise - bit / 2) / EDGE, 0, 1)
        vin += vdata * (up - down)
    return {"time": time, "vout": vout, "vin": vin}


def pattern_figures(burst, bit, vdd, vdata, bits=None):
    bits = prbs9(511) if bits is None else bits
    record = pattern_record(burst, bits, bit, vdd, vdata)
    figures = measure.measure_pattern(record, vdd, bit, lead=5, bits=len(bits))
    return {"ones_min_rel": figures["ones_min_rel"], "zeros_max_rel": figures["zeros_max_rel"]}


def welch_estimate(burst, rate, load=LOAD):
    # cross-check of the closed form, on-off keying of three PRBS9 periods at the feed in Welch segments
    # whose Hann window has a 1 MHz noise bandwidth
    from scipy.signal import welch

    bits = prbs9(511) * PSD_PERIODS
    starts = [index / rate for index, value in enumerate(bits) if value]
    _, wave = superpose(burst, starts, len(bits) / rate, PSD_STEP)
    count = int(round(PSD_SEGMENT / PSD_STEP))
    frequency, density = welch(wave, fs=1 / PSD_STEP, window="hann", nperseg=count, detrend=False)
    dbm_per_mhz = 10 * np.log10(np.maximum(density / load * 1e6 / 1e-3, 1e-300))
    return frequency, dbm_per_mhz


# emission of a stream of independent symbols, in closed form

def on_off(burst):
    return [(0.5, None), (0.5, burst.spectrum)]


def scrambled(low, high):
    # din on-off keyed by one PRBS and pol by another, independent one, so a one is either burst at even odds
    for burst in (low, high):
        if not isinstance(burst, Burst):
            raise EmissionError(f"the scrambled stream needs a pol-low and a pol-high burst, not {burst!r}")
    return [(0.5, None), (0.25, low.spectrum), (0.25, high.spectrum)]


def check_rate(rate, least=0.0):
    if not (isinstance(rate, numbers.Real) and math.isfinite(rate) and rate > least):
        raise EmissionError(f"bit rate {rate} must be a number above {least:g} b/s")


def symbol_moments(symbols, frequency):
    # mean spectrum E X and mean energy density E|X|^2 over the symbols, None sending nothing
    if not symbols:
        raise EmissionError("no symbols")
    frequency = np.asarray(frequency, dtype=float)
    mean = np.zeros(frequency.shape, dtype=complex)
    energy = np.zeros(frequency.shape)
    total = 0.0
    for symbol in symbols:
        try:
            probability, spectrum = symbol
        except (TypeError, ValueError):
            raise EmissionError(f"symbol {symbol!r} is not a probability and a spectrum") from None
        if not (isinstance(probability, numbers.Real) and 0 <= probability <= 1):
            raise EmissionError(f"symbol probability {probability} is not between 0 and 1")
        total += probability
        if spectrum is None:
            continue
        if not callable(spectrum):
            raise EmissionError(f"symbol spectrum {spectrum!r} is neither None nor a function of frequency")
        with np.errstate(invalid="ignore"):
            value = np.broadcast_to(np.asarray(spectrum(frequency), dtype=complex), frequency.shape)
        if not np.all(np.isfinite(value)):
            raise EmissionError("a symbol spectrum is not finite")
        mean += probability * value
        energy += probability * np.abs(value) ** 2
    if not math.isclose(total, 1.0, abs_tol=1e-9):
        raise EmissionError(f"symbol probabilities add up to {total:.6g}, not 1")
    return mean, energy


def continuous_density(symbols, rate, frequency):
    # two-sided, V^2/Hz, S_c(f) = R (E|X|^2 - |E X|^2)
    check_rate(rate)
    mean, energy = symbol_moments(symbols, frequency)
    return rate * np.maximum(energy - np.abs(mean) ** 2, 0.0)


def line_power(symbols, rate, frequency):
    # two-sided, V^2, R^2 |E X(k R)|^2 for frequencies at multiples k R
    check_rate(rate)
    mean, _ = symbol_moments(symbols, frequency)
    return rate ** 2 * np.abs(mean) ** 2


def continuous_watts(symbols, rate, centres, load=LOAD):
    # one-sided power into the load within the 1 MHz around each centre
    centres = np.asarray(centres, dtype=float)
    total = np.zeros(centres.shape)
    for node, weight in GAUSS:
        total += weight / 2 * continuous_density(symbols, rate, centres + node * RESOLUTION / 2)
    return 2 * total * RESOLUTION / load


def line_watts(symbols, rate, harmonics, load=LOAD):
    return 2 * line_power(symbols, rate, np.asarray(harmonics) * rate) / load


def dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts) / 1e-3)


def harmonics_within(rate, low, high):
    return np.arange(math.ceil(low / rate - 1e-9), math.floor(high / rate + 1e-9) + 1)


def emission_spectrum(symbols, rate, low, high, step=RESOLUTION, load=LOAD):
    # in dBm/MHz, each line counted whole together with the continuous part in its own 1 MHz
    check_rate(rate, RESOLUTION)
    frequency = np.arange(low, high + step / 2, step)
    harmonics = harmonics_within(rate, max(low, rate), high)
    lines = line_watts(symbols, rate, harmonics, load)
    under = continuous_watts(symbols, rate, harmonics * rate, load)
    return {
        "frequency": frequency,
        "continuous": dbm(continuous_watts(symbols, rate, frequency, load)),
        "line_frequency": harmonics * rate,
        "line": dbm(lines),
        "line_under": dbm(under),
        "line_total": dbm(lines + under),
    }


def band_emission(symbols, rate, band=BAND, load=LOAD):
    # peak over the band with the lines, the continuous part's own peak, and the highest line over
    # the continuous part in its 1 MHz
    spectrum = emission_spectrum(symbols, rate, *band, load=load)
    continuous = float(np.max(spectrum["continuous"]))
    if len(spectrum["line"]) == 0:
        return {"peak": continuous, "continuous": continuous, "line": -math.inf}
    highest = int(np.argmax(spectrum["line"]))
    return {
        "peak": max(continuous, float(np.max(spectrum["line_total"]))),
        "continuous": continuous,
        "line": float(spectrum["line"][highest] - spectrum["line_under"][highest]),
    }


def compliant_rate(symbols, limit=LIMIT_DBM_MHZ, top=RATE_TOP, step=RATE_STEP, band=BAND, load=LOAD):
    # The rate is stepped up from 2 Mb/s and the first step over the limit is bisected to 1 kb/s. The lines
    # move with the rate, so a compliant rate above a failing one is not reported.
    def clear(rate):
        return band_emission(symbols, rate, band, load)["peak"] <= limit

    passing = 0.0
    for rate in np.arange(2 * RESOLUTION, top + step / 2, step):
        if not clear(float(rate)):
            failing = float(rate)
            break
        passing = float(rate)
    else:
        return passing
    if passing == 0.0:
        return 0.0
    while failing - passing > 1e3:
        middle = (passing + failing) / 2
        if clear(middle):
            passing = middle
        else:
            failing = middle
    return passing


def highest_line(symbols, top=STREAM_TOP, step=RATE_STEP, band=BAND, load=LOAD):
    # the line figure of band_emission at each rate step from 2 Mb/s, and the rate that gives its highest
    best, where = -math.inf, 0.0
    for rate in np.arange(2 * RESOLUTION, top + step / 2, step):
        line = band_emission(symbols, float(rate), band, load)["line"]
        if line > best:
            best, where = line, float(rate)
    return best, where


def rate_figures(symbols, prefix=""):
    figures = {}
    for rate in RATES:
        name = f"{rate / 1e6:.0f}"
        result = band_emission(symbols, rate)
        figures[f"{prefix}psd{name}_dbm_mhz"] = result["peak"]
        figures[f"{prefix}psd_continuous{name}_dbm_mhz"] = result["continuous"]
        figures[f"{prefix}psd{name}_line_db"] = result["line"]
    return figures


def emission_figures(burst):
    symbols = on_off(burst)
    figures = rate_figures(symbols)
    figures["emission_rate_mbps"] = compliant_rate(symbols) / 1e6
    line, rate = highest_line(symbols)
    figures["emission_line_db"] = line
    figures["emission_line_rate_mbps"] = rate / 1e6
    return figures


def scrambled_figures(low, high):
    symbols = scrambled(low, high)
    figures = rate_figures(symbols, "scrambled_")
    figures["scrambled_rate_mbps"] = compliant_rate(symbols, top=STREAM_TOP) / 1e6
    line, rate = highest_line(symbols)
    figures["scrambled_line_db"] = line
    figures["scrambled_line_rate_mbps"] = rate / 1e6
    return figures


def fit_figures(burst, misfit):
    return {
        "f0_ghz": burst.carrier / 1e9,
        "tr_ns": burst.rise * 1e9,
        "td_ns": burst.decay * 1e9,
        "a_mv": burst.amplitude * 1e3,
        "t0_ns": burst.onset * 1e9,
        "phase_rad": burst.phase,
        "fit_rms_pct": misfit * 100,
    }


def figures(burst, misfit, vdd, vdata):
    result = fit_figures(burst, misfit)
    result.update(train_figures(burst))
    for bit, name in ((4e-9, "pattern"), (2e-9, "pattern500")):
        for key, value in pattern_figures(burst, bit, vdd, vdata).items():
            result[f"{name}_{key}"] = value
    result.update(emission_figures(burst))
    return result


def polarity_figures(low, high, misfit):
    result = {f"high_{name}": value for name, value in fit_figures(high, misfit).items()}
    shape = train_figures(high)
    for name in ("bw10_ghz", "f_peak_ghz", "amp_mvpp"):
        result[f"high_{name}"] = shape[name]

    # Each fitted phase is taken from its own onset, and 10 ps of onset is 14 degrees of carrier, so the
    # two bursts are compared by their spectra at the pol-low carrier instead.
    reference = complex(low.spectrum(low.carrier))
    if not abs(reference) > 0:
        raise EmissionError("the pol-low burst has no spectrum at its own carrier")
    ratio = complex(high.spectrum(low.carrier)) / reference
    result["polarity_phase_deg"] = math.degrees(math.atan2(ratio.imag, ratio.real)) % 360
    result["polarity_amplitude_pct"] = (high.amplitude / low.amplitude - 1) * 100
    result.update(scrambled_figures(low, high))
    return result


def agreement(model_bw10, transistor_bw10):
    if not transistor_bw10 > 0:
        raise RecordError(f"transistor bandwidth {transistor_bw10} is not positive")
    return abs(model_bw10 - transistor_bw10) / transistor_bw10 * 100


def parameters(burst):
    return asdict(burst)
