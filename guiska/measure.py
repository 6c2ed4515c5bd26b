import argparse
import math
import os
import sys

import numpy as np

STEP = 1e-12
BIN = 10e6
SPECTRUM_TOP = 20e9
BAND_DROP_DB = 10.0
BURST_LEVEL = 0.1
FLAT_TOP = 0.05
ONSET_LEVEL = 0.01
LEAST_BURST = 50e-3
MIN_ROWS = 3
# the inversion record ends 4 ns after its last din edge at 18 ns
INVERSION_SPAN = 3.5e-9
# each power-up record ends 10 ns after its din edge
POWERUP_SPAN = 9e-9

BENCH_COLUMNS = {
    "train": ("vout", "vin", "isup"),
    "pattern": ("vout", "vin"),
    "pattern500": ("vout", "vin"),
    "idle": ("vin", "isup"),
    "burst": ("vout", "vin", "itail"),
    "package": ("vout", "vin", "rail", "vpol"),
    "inversion": ("vout", "vin", "vpol"),
    "powerup": ("vout", "vin", "rail", "tap", "feed"),
}
# the power-up bench writes its lone burst beside its own record
LONE_COLUMNS = ("vout", "vin")


class RecordError(ValueError):
    pass


# record input

def read_record(path, required=()):
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise RecordError(f"{path} is empty")

    # ngspice ends every row with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise RecordError(f"{path} ends without a newline (truncated record)")

    lines = text.splitlines()
    names = lines[0].split()
    if not names or names[0] != "time":
        raise RecordError(f"{path}: header must start with 'time', got {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: repeated column name in header")
    missing = [name for name in ("time", *required) if name not in names]
    if missing:
        raise RecordError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path} line {number}: not a number in {line.strip()[:60]!r}") from None
        if len(row) != len(names):
            raise RecordError(f"{path} line {number}: {len(row)} fields, expected {len(names)}")
        rows.append(row)
    if len(rows) < MIN_ROWS:
        raise RecordError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise RecordError(f"{path}: non-finite value in data row {row + 1}")
    if np.any(np.diff(table[:, 0]) <= 0):
        row = int(np.argmax(np.diff(table[:, 0]) <= 0))
        raise RecordError(f"{path}: time does not increase at data row {row + 2}")

    return {name: table[:, index] for index, name in enumerate(names)}


def resample(record, step=STEP):
    time = record["time"]
    count = int(math.floor((time[-1] - time[0]) / step + 1e-6)) + 1
    grid = time[0] + np.arange(count) * step
    result = {name: np.interp(grid, time, values) for name, values in record.items() if name != "time"}
    result["time"] = grid
    return result


def analytic(values, offset=0.0, padding=0):
    # scipy takes over a second to import, so a refused record does not wait for it
    from scipy.fft import next_fast_len
    from scipy.signal import hilbert

    # zero padding keeps a short segment from wrapping onto its own start
    length = len(values)
    return hilbert(np.asarray(values, dtype=float) - offset, next_fast_len(length + padding))[:length]


def envelope(values, offset=0.0):
    return np.abs(analytic(values, offset))


# time helpers

def rising_crossings(time, values, level):
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_time_reaching(time, values, level, start, stop, rising=True):
    first = np.searchsorted(time, start)
    last = np.searchsorted(time, stop, side="right")
    segment = values[first:last]
    hits = np.nonzero(segment >= level if rising else segment < level)[0]
    if len(hits) == 0:
        return None
    index = first + hits[0]
    if index == first:
        return time[index]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def span(time, start, stop):
    return slice(np.searchsorted(time, start), np.searchsorted(time, stop))


def integrate(time, values, start, stop):
    # exact for the piecewise-linear record, including the partial end steps
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1])) / 2)


def peak_to_peak(values):
    if len(values) == 0:
        raise RecordError("empty window")
    return float(np.max(values) - np.min(values))


def carrier_period(time, values, shape, peak):
    # median spacing of rising zero crossings above a quarter of the envelope peak, pooled over every burst
    # because a short burst in a train holds only one or two whole cycles
    return pooled_period(carrier_spacings(time, values, shape, 0.25 * shape[peak]))


def carrier_spacings(time, values, shape, level):
    spacings = []
    for begin, end in bursts(time, shape, level):
        inside = slice(np.searchsorted(time, begin), np.searchsorted(time, end, side="right"))
        spacings.extend(np.diff(rising_crossings(time[inside], values[inside], 0.0)))
    return spacings


def pooled_period(spacings):
    if len(spacings) < 2:
        raise RecordError("fewer than two whole carrier cycles above a quarter of the envelope peak")
    return float(np.median(spacings))


def moving_average(values, count):
    # centred, with the end values held, so a ramp keeps its crossing times
    if count < 1 or count > len(values):
        raise RecordError(f"averaging window of {count} samples for {len(values)} samples")
    padded = np.pad(np.asarray(values, dtype=float), (count // 2, count - 1 - count // 2), mode="edge")
    sums = np.concatenate(([0.0], np.cumsum(padded)))
    return (sums[count:] - sums[:-count]) / count


def averaged_envelope(time, values, shape, peak):
    # a centred mean over one carrier period removes the envelope ripple at the carrier and its harmonics
    period = carrier_period(time, values, shape, peak)
    count = int(round(period / (time[1] - time[0])))
    return moving_average(shape, count), period


def envelope_top(time, smooth, window):
    top = window.start + int(np.argmax(smooth[window]))
    level = (1 - FLAT_TOP) * smooth[top]
    end = first_time_reaching(time, smooth, level, time[top], time[-1], rising=False)
    if end is None:
        raise RecordError(f"averaged envelope stays within {FLAT_TOP:.0%} of its peak to the end of the record")
    return time[top], end


def bursts(time, values, level):
    above = values > level
    if not np.any(above):
        return []
    change = np.diff(above.astype(int))
    starts = list(np.nonzero(change == 1)[0] + 1)
    stops = list(np.nonzero(change == -1)[0] + 1)
    if above[0]:
        starts.insert(0, 0)
    if above[-1]:
        stops.append(len(values))
    return [(time[first], time[last - 1]) for first, last in zip(starts, stops)]


def require_cover(record, start, stop, what):
    time = record["time"]
    if start < time[0] or stop > time[-1]:
        raise RecordError(
            f"record covers {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
            f"{what} needs {start * 1e9:.4g} to {stop * 1e9:.4g} ns")


# bursts compared across din edges

def aligned_burst(data, edge, length, what):
    # every segment starts on a grid sample at its din crossing, so bursts from different edges line up
    require_cover(data, edge, edge + length, what)
    after = np.arange(int(round(length / STEP))) * STEP
    values = np.interp(edge + after, data["time"], data["vout"])

    # the feed offset can follow pol, so each segment loses its own mean
    values = values - np.mean(values)
    return after, values, analytic(values, padding=len(values))


def burst_window(shape, level=BURST_LEVEL):
    top = float(np.max(shape))
    if not top > 0:
        raise RecordError("no burst to compare against")
    above = np.nonzero(shape > level * top)[0]
    return slice(int(above[0]), int(above[-1]) + 1)


def correlation(first, second):
    norm = math.sqrt(float(np.sum(first**2)) * float(np.sum(second**2)))
    if not norm > 0:
        raise RecordError("a compared burst is silent over the window")
    return float(np.sum(first * second)) / norm


def aligned_tops(after, segments):
    # the carrier period is pooled over the segments because one short burst can hold too few cycles
    spacings = []
    for values, shape in segments:
        spacings.extend(carrier_spacings(after, values, shape, 0.25 * float(np.max(shape))))
    count = int(round(pooled_period(spacings) / (after[1] - after[0])))

    # flat tops of the averaged envelopes
    whole = slice(0, len(after))
    return [envelope_top(after, moving_average(shape, count), whole) for _, shape in segments]


# spectrum

def spectrum_band(time, values, start, length, bin_width=BIN, top=SPECTRUM_TOP, drop_db=BAND_DROP_DB):
    step = time[1] - time[0]
    first = np.searchsorted(time, start - step / 2)
    count = int(round(length / step))
    if first + count > len(values):
        raise RecordError("spectrum segment runs off the record")
    segment = values[first:first + count]

    # the feed can carry a differential offset that would otherwise sit at 0 Hz
    segment = segment - np.mean(segment)

    size = max(int(round(1.0 / (step * bin_width))), count)
    magnitude = np.abs(np.fft.rfft(segment, size))
    frequency = np.fft.rfftfreq(size, step)
    return band_edges(frequency, magnitude, top, drop_db)


def band_edges(frequency, magnitude, top=SPECTRUM_TOP, drop_db=BAND_DROP_DB):
    keep = frequency <= top * (1 + 1e-9)
    magnitude = np.asarray(magnitude)[keep]
    frequency = np.asarray(frequency)[keep]
    if not np.any(magnitude > 0):
        raise RecordError("spectrum is empty")

    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / np.max(magnitude))
    peak = int(np.argmax(level))
    within = np.nonzero(level >= -drop_db)[0]

    low = peak
    while low > 0 and level[low - 1] >= -drop_db:
        low -= 1
    high = peak
    while high < len(level) - 1 and level[high + 1] >= -drop_db:
        high += 1

    # band edges interpolated in dB; a band that reaches 0 Hz or the top ends there
    edge_low = frequency[low]
    if low > 0:
        fraction = (-drop_db - level[low - 1]) / (level[low] - level[low - 1])
        edge_low = frequency[low - 1] + fraction * (frequency[low] - frequency[low - 1])
    edge_high = frequency[high]
    if high < len(level) - 1:
        fraction = (level[high] + drop_db) / (level[high] - level[high + 1])
        edge_high = frequency[high] + fraction * (frequency[high + 1] - frequency[high])

    return {
        "peak": float(frequency[peak]),
        "bw10": float(edge_high - edge_low),
        "f_low": float(frequency[within[0]]),
        "f_high": float(frequency[within[-1]]),
    }


# benches

def measure_train(record, vdd, period=10e-9, periods=8, energy_from=3, least_burst=LEAST_BURST):
    if not 1 <= energy_from <= periods:
        raise RecordError(f"energy_from {energy_from} outside 1 to {periods}")
    data = resample(record)
    time = data["time"]
    edges = rising_crossings(time, data["vin"], vdd / 2)
    if len(edges) != periods:
        raise RecordError(f"{len(edges)} rising din edges, expected {periods}")
    if periods > 1 and np.max(np.abs(np.diff(edges) - period)) > 0.05 * period:
        raise RecordError(f"din edges are not {period * 1e9:.4g} ns apart")
    ends = np.append(edges[1:], edges[-1] + period)
    require_cover(data, edges[0], ends[-1], "the judged periods")

    judged = span(time, edges[0], ends[-1])
    offset = float(np.mean(data["vout"][judged]))
    shape = envelope(data["vout"], offset)
    level = BURST_LEVEL * float(np.max(shape[judged]))
    amplitudes = [peak_to_peak(data["vout"][span(time, start, stop)]) for start, stop in zip(edges, ends)]
    counts = np.zeros(periods, dtype=int)
    for begin, _ in bursts(time[judged], shape[judged], level):
        index = int(np.searchsorted(edges, begin, side="right")) - 1
        counts[max(index, 0)] += 1

    # a period whose swing stays under half the specified 100 mV holds only feedthrough, not a burst
    counts[np.array(amplitudes) < least_burst] = 0

    # with no burst at all there is no envelope peak to time, so the timing figures are left out
    # and their rows read as not measured, while wrong_periods still counts every period
    timing = {}
    if np.any(counts > 0):
        loudest = judged.start + int(np.argmax(shape[judged]))
        smooth, _ = averaged_envelope(time, data["vout"] - offset, shape, loudest)
        tops = [envelope_top(time, smooth, span(time, start, stop)) for start, stop in zip(edges, ends)]
        timing["peak_delay_ns"] = max(top - start for (top, _), start in zip(tops, edges)) * 1e9
        timing["peak_late_ns"] = max(end - start for (_, end), start in zip(tops, edges)) * 1e9

    energy = integrate(time, vdd * data["isup"], edges[energy_from - 1], ends[-1])
    energy /= periods - energy_from + 1

    band = spectrum_band(time, data["vout"], edges[-1], period)

    return {
        "amp_mvpp": min(amplitudes) * 1e3,
        **timing,
        "wrong_periods": int(np.sum(counts != 1)),
        "energy_pj": energy * 1e12,
        "bw10_ghz": band["bw10"] / 1e9,
        "f_low_ghz": band["f_low"] / 1e9,
        "f_high_ghz": band["f_high"] / 1e9,
        "f_peak_ghz": band["peak"] / 1e9,
    }


def bit_swings(data, lone, bit, lead, last_bit):
    # every bit's swing from the lone one (bit lead) to bit last_bit, each window one bit long and moved
    # by the onset delay of the lone burst
    time = data["time"]

    # lone burst onset from its own bit and the quiet bits after it
    search_end = lone + (lead + 1) * bit
    require_cover(data, lone, search_end, "the lone burst")
    provisional = span(time, lone, search_end)
    offset = float(np.mean(data["vout"][provisional]))
    shape = envelope(data["vout"], offset)
    lone_peak = float(np.max(shape[provisional]))
    if lone_peak <= 0:
        raise RecordError("no lone burst")
    onset = first_time_reaching(time, shape, ONSET_LEVEL * lone_peak, lone, search_end)
    delay = onset - lone

    def window(index):
        start = lone + (index - lead) * bit + delay
        return start, start + bit

    require_cover(data, window(lead)[0], window(last_bit)[1], "the last bit window")

    swings = {}
    for index in range(lead, last_bit + 1):
        start, stop = window(index)
        swings[index] = peak_to_peak(data["vout"][span(time, start, stop)])
    return swings, delay


def place_on_grid(edges, bit, lead, last_bit, quiet):
    # bit index of every rising din edge, the first being the lone one at index lead
    lone = edges[0]
    ones = {}
    for edge in edges:
        index = lead + int(round((edge - lone) / bit))
        expected = lone + (index - lead) * bit
        if abs(edge - expected) > bit / 4 or index > last_bit or index in ones:
            raise RecordError(f"rising din edge at {edge * 1e9:.4g} ns is off the bit grid")
        if index in quiet:
            raise RecordError(f"rising din edge at {edge * 1e9:.4g} ns in the zeros after a lone one")
        ones[index] = float(edge)
    return ones


def din_edges(record, vdd):
    data = resample(record)
    edges = rising_crossings(data["time"], data["vin"], vdd / 2)
    if len(edges) == 0:
        raise RecordError("no rising din edge")
    return data, data["time"], edges


def single_edge(record, vdd, what):
    edges = rising_crossings(record["time"], record["vin"], vdd / 2)
    if len(edges) != 1:
        raise RecordError(f"{len(edges)} rising din edges in the {what} record, expected 1")
    return edges[0]


def measure_pattern(record, vdd, bit=4e-9, lead=5, bits=64):
    data, time, edges = din_edges(record, vdd)
    last_bit = 2 * lead + bits
    ones = place_on_grid(edges, bit, lead, last_bit, set(range(lead + 1, 2 * lead + 1)))

    swings, delay = bit_swings(data, edges[0], bit, lead, last_bit)
    reference = swings[lead]
    if reference <= 0:
        raise RecordError("lone burst has no swing")

    one_swings = [swings[index] for index in range(2 * lead + 1, last_bit + 1) if index in ones]
    zero_swings = [swings[index] for index in range(lead + 1, last_bit + 1) if index not in ones]
    if not one_swings:
        raise RecordError("no one among the pattern bits")
    if not zero_swings:
        raise RecordError("no zero after the lone one")

    return {
        "ones_min_rel": min(one_swings) / reference,
        "zeros_max_rel": max(zero_swings) / reference,
        "ones_min_mv": min(one_swings) * 1e3,
        "zeros_max_mv": max(zero_swings) * 1e3,
        "lone_mvpp": reference * 1e3,
        "lone_delay_ns": delay * 1e9,
    }


def measure_package(record, vdd, bit=4e-9, lead=3, bits=32):
    data, time, edges = din_edges(record, vdd)

    # lone ones with pol low and high, each followed by lead zeros, then the pattern
    lone_high = 2 * lead + 1
    first_bit = 3 * lead + 2
    last_bit = first_bit + bits - 1
    quiet = set(range(lead + 1, lone_high)) | set(range(lone_high + 1, first_bit))
    ones = place_on_grid(edges, bit, lead, last_bit, quiet)
    if lone_high not in ones:
        raise RecordError("no lone one with pol high after the lone one with pol low")

    pol_high = {index: value_at(time, data["vpol"], edge) > vdd / 2 for index, edge in ones.items()}
    if pol_high[lead]:
        raise RecordError(f"pol is not low at the first lone one ({ones[lead] * 1e9:.4g} ns)")
    if not pol_high[lone_high]:
        raise RecordError(f"pol is not high at the second lone one ({ones[lone_high] * 1e9:.4g} ns)")

    # swings against the lone one of the same pol
    swings, delay = bit_swings(data, edges[0], bit, lead, last_bit)
    reference = {False: swings[lead], True: swings[lone_high]}
    if min(reference.values()) <= 0:
        raise RecordError("a lone burst has no swing")

    pattern = [index for index in range(first_bit, last_bit + 1) if index in ones]
    zeros = [index for index in range(lead + 1, last_bit + 1) if index not in ones]
    if not pattern:
        raise RecordError("no one among the pattern bits")
    one_swings = [swings[index] for index in pattern]
    relative_swings = [swings[index] / reference[pol_high[index]] for index in pattern]
    zero_swings = [swings[index] for index in zeros]

    # correlation with the lone burst of the same pol
    lone_bursts = {}
    for index in (lead, lone_high):
        _, lone, z_lone = aligned_burst(data, ones[index], bit, "a lone burst")
        lone_bursts[pol_high[index]] = lone, burst_window(np.abs(z_lone))
    correlations = []
    for index in pattern:
        lone, inside = lone_bursts[pol_high[index]]
        _, burst, _ = aligned_burst(data, ones[index], bit, "a pattern one")
        correlations.append(correlation(burst[inside], lone[inside]))

    stop = edges[-1] + bit
    require_cover(data, edges[0], stop, "the last one")

    # the rail from one bit before the first lone one, after the supply has settled from the operating point
    judged = span(time, edges[0] - bit, stop)
    rail = data["rail"][judged]

    # envelope top of every one, lone ones included
    offset = float(np.mean(data["vout"][judged]))
    shape = envelope(data["vout"], offset)
    loudest = judged.start + int(np.argmax(shape[judged]))
    smooth, _ = averaged_envelope(time, data["vout"] - offset, shape, loudest)
    tops = [envelope_top(time, smooth, span(time, edge, edge + bit)) for edge in edges]

    return {
        "ones_min_rel": min(relative_swings),
        "zeros_max_rel": max(zero_swings) / reference[False],
        "ones_min_mv": min(one_swings) * 1e3,
        "zeros_max_mv": max(zero_swings) * 1e3,
        "lone_mvpp": reference[False] * 1e3,
        "lone_high_mvpp": reference[True] * 1e3,
        "lone_delay_ns": delay * 1e9,
        "burst_min_mvpp": min(min(one_swings), *reference.values()) * 1e3,
        "peak_delay_ns": max(top - edge for (top, _), edge in zip(tops, edges)) * 1e9,
        "peak_late_ns": max(end - edge for (_, end), edge in zip(tops, edges)) * 1e9,
        "rail_min_v": float(np.min(rail)),
        "rail_max_v": float(np.max(rail)),
        "rail_droop_mv": (vdd - float(np.min(rail))) * 1e3,
        "rail_rise_mv": (float(np.max(rail)) - vdd) * 1e3,
        "polarity_correlation_min": min(correlations),
        "wrong_polarity": sum(1 for value in correlations if value < 0),
        "ones_high": sum(1 for index in pattern if pol_high[index]),
        "ones_low": sum(1 for index in pattern if not pol_high[index]),
    }


def measure_inversion(record, vdd, length=INVERSION_SPAN):
    data = resample(record)
    time = data["time"]
    edges = rising_crossings(time, data["vin"], vdd / 2)
    if len(edges) != 3:
        raise RecordError(f"{len(edges)} rising din edges, expected 3")

    # the first burst only brings the block out of its operating point, so the second (pol low) and the
    # third (pol high) are compared
    _, low_edge, high_edge = edges
    if value_at(time, data["vpol"], low_edge) >= vdd / 2:
        raise RecordError(f"pol is not low at the second din edge ({low_edge * 1e9:.4g} ns)")
    if value_at(time, data["vpol"], high_edge) <= vdd / 2:
        raise RecordError(f"pol is not high at the third din edge ({high_edge * 1e9:.4g} ns)")

    after, low, z_low = aligned_burst(data, low_edge, length, "the pol-low burst")
    _, high, z_high = aligned_burst(data, high_edge, length, "the pol-high burst")
    inside = burst_window(np.abs(z_low))

    # carrier phase of pol high against pol low, within (-180, 180]
    phase = math.degrees(float(np.angle(np.sum(z_high[inside] * np.conj(z_low[inside])))))
    if phase <= -180.0:
        phase += 360.0

    (low_top, _), (high_top, _) = aligned_tops(after, [(low, np.abs(z_low)), (high, np.abs(z_high))])

    low_swing = peak_to_peak(data["vout"][span(time, low_edge, low_edge + length)])
    high_swing = peak_to_peak(data["vout"][span(time, high_edge, high_edge + length)])
    if not low_swing > 0:
        raise RecordError("the pol-low burst has no swing")

    # a train's spectral lines sample the spectrum of its lone burst, so both have the same 10-dB band
    band = spectrum_band(time, data["vout"], high_edge, length)

    return {
        "correlation": correlation(high[inside], low[inside]),
        "phase_deg": phase,
        "phase_error_deg": 180.0 - abs(phase),
        "delay_difference_ps": abs(high_top - low_top) * 1e12,
        "amplitude_ratio": high_swing / low_swing,
        "low_mvpp": low_swing * 1e3,
        "high_mvpp": high_swing * 1e3,
        "low_peak_delay_ns": low_top * 1e9,
        "high_peak_delay_ns": high_top * 1e9,
        "high_bandwidth_ghz": band["bw10"] / 1e9,
        "high_f_low_ghz": band["f_low"] / 1e9,
        "high_f_high_ghz": band["f_high"] / 1e9,
    }


def burst_after(record, edge, length, what):
    after, values, z = aligned_burst(record, edge, length, f"the {what} burst")
    swing = peak_to_peak(values)
    if not swing > 0:
        raise RecordError(f"the {what} burst has no swing")
    shape = np.abs(z)
    return swing, carrier_period(after, values, shape, int(np.argmax(shape)))


def measure_powerup(record, lone, vdd, length=POWERUP_SPAN):
    # the ramped record has steps of up to 1 ns before the burst, so only the burst is resampled
    edge = single_edge(record, vdd, "power-up")
    lone_edge = single_edge(lone, vdd, "lone")
    time = record["time"]

    reference, lone_period = burst_after(lone, lone_edge, length, "lone")
    first, period = burst_after(record, edge, length, "first")

    # anything at the feed before the edge is a burst that no edge asked for
    before = peak_to_peak(record["vout"][time < edge])

    return {
        "first_mvpp": first * 1e3,
        "lone_mvpp": reference * 1e3,
        "first_rel": first / reference,
        "carrier_shift_pct": (lone_period / period - 1) * 100,
        "before_edge_mvpp": before * 1e3,
        "rail_v": value_at(time, record["rail"], edge),
        "tap_v": value_at(time, record["tap"], edge),
        "feed_v": value_at(time, record["feed"], edge),
    }


def measure_idle(record, vdd, low=(0.5e-6, 1.0e-6), high=(3.0e-6, 3.5e-6), edge=1.0e-6):
    time = record["time"]
    vin = record["vin"]
    require_cover(record, 0.0, high[1], "the idle windows")

    before = time <= edge
    if np.any(vin[before] >= vdd / 2) or value_at(time, vin, edge) >= vdd / 2:
        raise RecordError("din is not low before the edge")
    after = (time >= high[0]) & (time <= high[1])
    ends = [value_at(time, vin, moment) for moment in high]
    if np.any(vin[after] <= vdd / 2) or min(ends) <= vdd / 2:
        raise RecordError("din is not high in the high window")

    def mean(window):
        return integrate(time, record["isup"], *window) / (window[1] - window[0])

    return {
        "low_ua": mean(low) * 1e6,
        "high_ua": mean(high) * 1e6,
    }


def measure_burst(record, vdd, threshold=0.5e-3):
    data = resample(record)
    time = data["time"]
    edge = single_edge(data, vdd, "burst")

    after = span(time, edge, time[-1] + 1)
    offset = float(np.mean(data["vout"][after]))
    shape = envelope(data["vout"], offset)
    peak = after.start + int(np.argmax(shape[after]))

    smooth, period = averaged_envelope(time, data["vout"] - offset, shape, peak)
    top, end = envelope_top(time, smooth, after)

    # the coil tap carries the pair's current ripple at twice the carrier, which one carrier period cancels
    itail = moving_average(data["itail"], int(round(period / (time[1] - time[0]))))
    rise = first_time_reaching(time, itail, threshold, time[0], time[-1])
    if rise is None or rise == time[0]:
        raise RecordError("itail never rises through the threshold")
    fall = first_time_reaching(time, itail, threshold, rise, time[-1], rising=False)
    if fall is None:
        raise RecordError("itail never falls back below the threshold")
    growth = math.log(value_at(time, shape, fall) / value_at(time, shape, rise))

    decay = first_time_reaching(time, shape, BURST_LEVEL * shape[peak], time[peak], time[-1], rising=False)
    if decay is None:
        raise RecordError("envelope does not fall below 10% of its peak within the record")

    return {
        "amp_mvpp": peak_to_peak(data["vout"][after]) * 1e3,
        "peak_delay_ns": (top - edge) * 1e9,
        "peak_late_ns": (end - edge) * 1e9,
        "tail_peak_ma": float(np.max(itail)) * 1e3,
        "growth_efolds": growth,
        "decay10_ns": (decay - edge) * 1e9,
    }


# command line

def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not math.isfinite(value):
        raise RecordError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m guiska.measure")
    parser.add_argument("bench", choices=sorted(BENCH_COLUMNS))
    parser.add_argument("--file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--period-ns", type=float, default=10.0)
    parser.add_argument("--periods", type=int, default=8)
    parser.add_argument("--energy-from", type=int, default=3)
    parser.add_argument("--bit-ns", type=float)
    parser.add_argument("--lead", type=int, default=5)
    parser.add_argument("--bits", type=int, default=64)
    parser.add_argument("--threshold-ma", type=float, default=0.5)
    parser.add_argument("--least-burst-mv", type=float, default=LEAST_BURST * 1e3)
    return parser.parse_args(argv)


def run_inputs(path, vdd, record_name):
    # a run under signoff names its folder and supply in the environment
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RecordError("no --file given and SIGNOFF_DIR is not set")
        path = os.path.join(folder, record_name)
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise RecordError("no --vdd given and SIGNOFF_VDD is not set")
        try:
            vdd = float(text)
        except ValueError:
            raise RecordError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    return path, vdd


def run(arguments):
    path, vdd = run_inputs(arguments.file, arguments.vdd, f"{arguments.bench}.txt")
    if not vdd > 0:
        raise RecordError(f"vdd must be positive, got {vdd}")

    record = read_record(path, BENCH_COLUMNS[arguments.bench])
    bench = arguments.bench
    if bench == "train":
        return measure_train(record, vdd, arguments.period_ns * 1e-9, arguments.periods, arguments.energy_from,
                             arguments.least_burst_mv * 1e-3)
    if bench in ("pattern", "pattern500"):
        bit = arguments.bit_ns if arguments.bit_ns is not None else (4.0 if bench == "pattern" else 2.0)
        return measure_pattern(record, vdd, bit * 1e-9, arguments.lead, arguments.bits)
    if bench == "package":
        return measure_package(record, vdd, (arguments.bit_ns or 4.0) * 1e-9, arguments.lead, arguments.bits)
    if bench == "idle":
        return measure_idle(record, vdd)
    if bench == "inversion":
        return measure_inversion(record, vdd)
    if bench == "powerup":
        lone = read_record(os.path.join(os.path.dirname(path), "lone.txt"), LONE_COLUMNS)
        return measure_powerup(record, lone, vdd)
    return measure_burst(record, vdd, arguments.threshold_ma * 1e-3)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = run(arguments)
        lines = [format_figure(name, value) for name, value in figures.items()]
    except RecordError as error:
        print(f"guiska.measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
