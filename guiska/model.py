import math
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


class FitError(RecordError):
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


def power_spectral_density(burst, rate, load=100.0):
    # on-off keying of the PRBS9 at the feed, Welch segments whose Hann window has a 1 MHz noise bandwidth
    from scipy.signal import welch

    bits = prbs9(511) * PSD_PERIODS
    starts = [index / rate for index, value in enumerate(bits) if value]
    _, wave = superpose(burst, starts, len(bits) / rate, PSD_STEP)
    count = int(round(PSD_SEGMENT / PSD_STEP))
    frequency, density = welch(wave, fs=1 / PSD_STEP, window="hann", nperseg=count, detrend=False)
    dbm_per_mhz = 10 * np.log10(np.maximum(density / load * 1e6 / 1e-3, 1e-300))
    return frequency, dbm_per_mhz


def psd_figures(burst):
    figures = {}
    for rate, name in ((100e6, "psd100_dbm_mhz"), (250e6, "psd250_dbm_mhz")):
        _, dbm_per_mhz = power_spectral_density(burst, rate)
        figures[name] = float(np.max(dbm_per_mhz))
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
    result.update(psd_figures(burst))
    return result


def agreement(model_bw10, transistor_bw10):
    if not transistor_bw10 > 0:
        raise RecordError(f"transistor bandwidth {transistor_bw10} is not positive")
    return abs(model_bw10 - transistor_bw10) / transistor_bw10 * 100


def parameters(burst):
    return asdict(burst)
