import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guiska import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 4e9
EDGE = 100e-12


# synthetic records

def uneven_grid(stop, fine=1.5e-12, coarse=2.5e-12):
    count = int(stop / (fine + coarse)) + 2
    steps = np.tile([fine, coarse], count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, stop) + 1]


def din(time, rises, width, edge=EDGE, high=1.8):
    values = np.zeros_like(time)
    for rise in rises:
        corners = [rise, rise + edge, rise + width, rise + width + edge]
        values += np.interp(time, corners, [0.0, high, high, 0.0], left=0.0, right=0.0)
    return values


def gauss_burst(time, center, sigma, amplitude, phase=0.0):
    shape = np.exp(-((time - center) ** 2) / (2 * sigma**2))
    return amplitude * shape * np.cos(2 * np.pi * CARRIER * (time - center) + phase)


def flat_burst(time, start, amplitude, flat=1e-9, ramp=0.3e-9, phase=0.0):
    corners = [start, start + ramp, start + ramp + flat, start + 2 * ramp + flat]
    level = np.interp(time, corners, [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)
    shape = 0.5 - 0.5 * np.cos(np.pi * level)
    return amplitude * shape * np.sin(2 * np.pi * CARRIER * (time - start) + phase)


def pulse_burst(time, start, amplitude, rise=0.3e-9, decay=0.35e-9, phase=0.0):
    after = time - start
    shape = np.where(after < rise, 0.5 - 0.5 * np.cos(np.pi * np.clip(after, 0, None) / rise),
                     np.exp(-np.clip(after - rise, 0, None) / decay))
    shape = np.where(after < 0, 0.0, shape)
    return amplitude * shape * np.sin(2 * np.pi * CARRIER * after + phase)


def flat_top_shape(after, flat=0.6e-9, ramp=0.3e-9, sag=0.03, sigma=0.2e-9, step=0.5e-12):
    # the outline is smoothed by a gaussian so that the envelope holds nothing near the carrier,
    # which keeps the analytic envelope equal to it
    grid = np.arange(-5 * sigma, 2 * ramp + flat + 5 * sigma, step)
    corners = [0.0, ramp, ramp + flat, 2 * ramp + flat]
    outline = np.interp(grid, corners, [0.0, 1 - sag, 1 - sag, 0.0], left=0.0, right=0.0)
    dome = 1 - sag * (2 * (grid - ramp - flat / 2) / flat) ** 2
    outline = np.where((grid > ramp) & (grid < ramp + flat), dome, outline)
    reach = int(round(5 * sigma / step))
    kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) * step / sigma) ** 2)
    smooth = np.convolve(outline, kernel / kernel.sum(), mode="same")
    return np.interp(after, grid, smooth, left=0.0, right=0.0)


def flat_top_burst(time, start, amplitude=0.1, flat=0.6e-9, phase=0.0, carrier=CARRIER):
    # second and third harmonics ripple the envelope at the carrier and at twice the carrier
    angle = 2 * np.pi * carrier * (time - start)
    wave = np.sin(angle) + 0.04 * np.sin(2 * angle + phase) + 0.06 * np.sin(3 * angle + 2 * phase)
    return amplitude * flat_top_shape(time - start, flat) * wave


def averaged_top(shape, begin, end, carrier=CARRIER, step=0.05e-12):
    # peak and end of the flat top of a known envelope averaged over one carrier period
    dense = np.arange(begin, end, step)
    count = int(round(1 / carrier / step))
    sums = np.concatenate(([0.0], np.cumsum(shape(dense))))
    mean = (sums[count:] - sums[:-count]) / count
    middle = dense[:len(mean)] + (count - 1) * step / 2
    peak = int(np.argmax(mean))
    below = mean[peak:] < 0.95 * mean[peak]
    assert np.any(below)
    return middle[peak], middle[peak + int(np.argmax(below)) - 1]


def write_record(path, **columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")
    return path


def through_file(tmp_path, function, columns, *arguments, **options):
    path = write_record(tmp_path / "record.txt", **columns)
    return function(measure.read_record(str(path)), *arguments, **options)


def run_command(*arguments, env=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "guiska.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=environment, timeout=60)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def train(periods=8, period=10e-9, start=5e-9, delays=None, amplitudes=None, sigma=0.2e-9,
          extra=(), isup=None, slow_edge=None):
    delays = delays or [1.5e-9] * periods
    amplitudes = amplitudes or [0.1] * periods
    edge = slow_edge or EDGE
    time = uneven_grid(start + periods * period + 1e-9)
    rises = [start + k * period for k in range(periods)]
    vout = np.zeros_like(time)
    for rise, delay, amplitude in zip(rises, delays, amplitudes):
        if amplitude:
            vout += gauss_burst(time, rise + EDGE / 2 + delay, sigma, amplitude)
    for center, amplitude in extra:
        vout += gauss_burst(time, center, sigma, amplitude)
    current = np.full_like(time, 2e-3) if isup is None else isup(time)
    return {"time": time, "vout": vout, "vin": din(time, rises, period / 2, edge), "isup": current}


def dense_pp(signal, start, stop):
    points = np.linspace(start, stop, int((stop - start) / 0.02e-12))
    values = signal(points)
    return values.max() - values.min()


# reading

@pytest.mark.parametrize("case, message", [
    ("truncated_number.txt", "truncated"),
    ("short_row.txt", "fields"),
    ("garbled.txt", "not a number"),
    ("empty.txt", "empty"),
    ("time_backwards.txt", "does not increase"),
    ("missing_isup.txt", "missing column isup"),
    ("one_row.txt", "rows"),
    ("absent.txt", "no record"),
])
def test_bad_record_refused_on_command_line(case, message):
    result = run_command("train", "--file", CASES / case, "--vdd", 1.8)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_nan_refused(tmp_path):
    time = np.arange(5) * 1e-12
    values = np.array([0.0, 1.0, np.nan, 0.0, 0.0])
    path = write_record(tmp_path / "nan.txt", time=time, vout=values, vin=values, isup=values)
    with pytest.raises(measure.RecordError, match="non-finite"):
        measure.read_record(str(path), ("vout", "vin", "isup"))


def test_resample_is_uniform_and_linear():
    record = {"time": np.array([0.0, 3e-12, 10e-12]), "vout": np.array([0.0, 3.0, -4.0])}
    data = measure.resample(record)
    assert len(data["time"]) == 11
    assert np.allclose(np.diff(data["time"]), 1e-12)
    assert data["vout"][2] == pytest.approx(2.0)
    assert data["vout"][6] == pytest.approx(0.0)


# train

def test_command_line_train(tmp_path):
    write_record(tmp_path / "train.txt", **train())
    result = run_command("train", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["amp_mvpp", "peak_delay_ns", "peak_late_ns", "wrong_periods", "energy_pj",
                            "bw10_ghz", "f_low_ghz", "f_high_ghz", "f_peak_ghz"]
    assert "wrong_periods = 0" in result.stdout.splitlines()


def test_command_line_needs_vdd(tmp_path):
    write_record(tmp_path / "train.txt", **train(periods=1))
    result = run_command("train", "--file", tmp_path / "train.txt", "--periods", 1)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def test_gaussian_bandwidth(tmp_path):
    sigma = 0.2e-9
    values = through_file(tmp_path, measure.measure_train, train(sigma=sigma), 1.8)
    half = math.sqrt(math.log(10)) / (2 * math.pi * sigma)
    assert values["bw10_ghz"] == pytest.approx(2 * half / 1e9, rel=0.02)
    assert values["f_low_ghz"] == pytest.approx((CARRIER - half) / 1e9, rel=0.02)
    assert values["f_high_ghz"] == pytest.approx((CARRIER + half) / 1e9, rel=0.02)
    assert values["f_peak_ghz"] == pytest.approx(CARRIER / 1e9, abs=0.011)


def test_bandwidth_follows_width(tmp_path):
    narrow = through_file(tmp_path, measure.measure_train, train(sigma=0.15e-9), 1.8)
    wide = through_file(tmp_path, measure.measure_train, train(sigma=0.3e-9), 1.8)
    assert narrow["bw10_ghz"] / wide["bw10_ghz"] == pytest.approx(2.0, rel=0.02)


def test_peak_delay(tmp_path):
    values = through_file(tmp_path, measure.measure_train, train(delays=[1.3e-9] * 8), 1.8)
    assert values["peak_delay_ns"] == pytest.approx(1.3, abs=0.005)


def test_burst_before_its_edge_is_not_its_delay(tmp_path):
    values = through_file(tmp_path, measure.measure_train, train(delays=[-1.5e-9] * 8), 1.8)
    assert values["peak_delay_ns"] > 8.0


def test_falling_edge_is_not_the_origin(tmp_path):
    record = train(amplitudes=[0.0] * 8)
    for k in range(8):
        fall = 5e-9 + k * 10e-9 + 5e-9 + EDGE / 2
        record["vout"] += gauss_burst(record["time"], fall + 1.5e-9, 0.2e-9, 0.1)
    values = through_file(tmp_path, measure.measure_train, record, 1.8)
    assert values["peak_delay_ns"] == pytest.approx(6.5, abs=0.005)


@pytest.mark.parametrize("vdd, delay", [(1.62, 1.1), (1.98, 1.0)])
def test_origin_at_half_vdd(tmp_path, vdd, delay):
    record = train(delays=[1.5e-9] * 8, slow_edge=1e-9)
    values = through_file(tmp_path, measure.measure_train, record, vdd)
    assert values["peak_delay_ns"] == pytest.approx(delay, abs=0.005)


def flat_train(amplitudes, phase=0.0):
    record = train(amplitudes=[0.0] * len(amplitudes), periods=len(amplitudes))
    for k, amplitude in enumerate(amplitudes):
        record["vout"] += flat_burst(record["time"], 5e-9 + k * 10e-9 + 1e-9, amplitude, phase=phase)
    return record


def test_amplitude(tmp_path):
    full = through_file(tmp_path, measure.measure_train, flat_train([0.06] * 8), 1.8)
    half = through_file(tmp_path, measure.measure_train, flat_train([0.03] * 8), 1.8)
    assert full["amp_mvpp"] == pytest.approx(120.0, rel=0.01)
    assert half["amp_mvpp"] == pytest.approx(60.0, rel=0.01)


def test_amplitude_ignores_sign(tmp_path):
    record = flat_train([0.06] * 8, phase=0.3)
    upright = through_file(tmp_path, measure.measure_train, record, 1.8)
    record["vout"] = -record["vout"]
    inverted = through_file(tmp_path, measure.measure_train, record, 1.8)
    assert inverted["amp_mvpp"] == pytest.approx(upright["amp_mvpp"], rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_period_in_either_order(tmp_path, order):
    amplitudes = [0.1, 0.06][::order]
    delays = [1.2e-9, 1.7e-9][::order]
    record = train(periods=2, amplitudes=amplitudes, delays=delays)
    values = through_file(tmp_path, measure.measure_train, record, 1.8, periods=2, energy_from=1)
    expected = dense_pp(lambda t: gauss_burst(t, 0.0, 0.2e-9, 0.06), -1e-9, 1e-9)
    assert values["amp_mvpp"] == pytest.approx(expected * 1e3, rel=0.01)
    assert values["peak_delay_ns"] == pytest.approx(1.7, abs=0.005)


def test_clean_train_has_no_wrong_period(tmp_path):
    values = through_file(tmp_path, measure.measure_train, train(), 1.8)
    assert values["wrong_periods"] == 0


def test_missing_burst_is_one_wrong_period(tmp_path):
    amplitudes = [0.1] * 8
    amplitudes[4] = 0.0
    values = through_file(tmp_path, measure.measure_train, train(amplitudes=amplitudes), 1.8)
    assert values["wrong_periods"] == 1


def test_double_burst_is_one_wrong_period(tmp_path):
    record = train(extra=[(5e-9 + 3 * 10e-9 + 6e-9, 0.08)])
    values = through_file(tmp_path, measure.measure_train, record, 1.8)
    assert values["wrong_periods"] == 1


def test_feedthrough_alone_is_no_burst(tmp_path):
    values = through_file(tmp_path, measure.measure_train, train(amplitudes=[0.001] * 8), 1.8)
    assert values["wrong_periods"] == 8


def test_one_weak_period_is_wrong(tmp_path):
    amplitudes = [0.1] * 8
    amplitudes[0] = 0.01
    values = through_file(tmp_path, measure.measure_train, train(amplitudes=amplitudes), 1.8)
    assert values["wrong_periods"] == 1


def test_straddling_burst_counts_where_it_starts(tmp_path):
    delays = [1.5e-9] * 8
    delays[2] = 10e-9 - 0.2e-9
    values = through_file(tmp_path, measure.measure_train, train(delays=delays), 1.8)
    assert values["wrong_periods"] == 0


def test_wrong_edge_count_refused(tmp_path):
    with pytest.raises(measure.RecordError, match="rising din edges"):
        through_file(tmp_path, measure.measure_train, train(periods=7), 1.8)


def test_wrong_period_refused(tmp_path):
    with pytest.raises(measure.RecordError, match="apart"):
        through_file(tmp_path, measure.measure_train, train(), 1.8, period=12e-9)


def test_short_train_refused(tmp_path):
    record = train()
    keep = record["time"] < 5e-9 + 75e-9
    record = {name: values[keep] for name, values in record.items()}
    with pytest.raises(measure.RecordError, match="covers"):
        through_file(tmp_path, measure.measure_train, record, 1.8)


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_energy(tmp_path, vdd):
    values = through_file(tmp_path, measure.measure_train, train(), vdd)
    assert values["energy_pj"] == pytest.approx(vdd * 2e-3 * 10e-9 * 1e12, rel=1e-3)


def test_energy_skips_early_periods(tmp_path):
    first = 5e-9 + EDGE / 2

    def current(time):
        return 2e-3 + np.where((time > first + 0.5e-9) & (time < first + 19.5e-9), 3e-3, 0.0)

    late = through_file(tmp_path, measure.measure_train, train(isup=current), 1.8)
    every = through_file(tmp_path, measure.measure_train, train(isup=current), 1.8, energy_from=1)
    assert late["energy_pj"] == pytest.approx(36.0, rel=2e-3)
    assert every["energy_pj"] == pytest.approx(48.825, rel=2e-3)


# idle

def idle_record(stop=3.6e-6, rise=1.0e-6, fall=None):
    time = uneven_grid(stop, 0.7e-9, 1.3e-9)
    corners = [rise, rise + EDGE] + ([fall, fall + EDGE] if fall else [])
    levels = [0.0, 1.8] + ([1.8, 0.0] if fall else [])
    vin = np.interp(time, corners, levels)
    isup = np.where(time < rise, 10e-6 + 8e-6 * time / 1e-6, 30e-6 + 5e-6 * (time - 3e-6) / 0.5e-6)
    return {"time": time, "vin": vin, "isup": isup}


def test_idle_currents(tmp_path):
    values = through_file(tmp_path, measure.measure_idle, idle_record(), 1.98)
    assert values["low_ua"] == pytest.approx(16.0, rel=1e-3)
    assert values["high_ua"] == pytest.approx(32.5, rel=1e-3)


@pytest.mark.parametrize("record, message", [
    (idle_record(stop=3.4e-6), "covers"),
    (idle_record(rise=0.8e-6), "not low"),
    (idle_record(fall=3.2e-6), "not high"),
])
def test_idle_refusals(tmp_path, record, message):
    with pytest.raises(measure.RecordError, match=message):
        through_file(tmp_path, measure.measure_idle, record, 1.98)


# pattern

def prbs7(count):
    state = [1] * 7
    bits = []
    for _ in range(count):
        bit = state[6] ^ state[5]
        bits.append(state[6])
        state = [bit] + state[:6]
    return bits


def pattern_record(phase=0.0, bit=4e-9, lead=5, bits=16, delay=0.6e-9, residue=0.05, start=10e-9):
    sequence = [0] * lead + [1] + [0] * lead + prbs7(bits)
    stop = start + len(sequence) * bit + 2e-9
    time = uneven_grid(stop)
    rises = [start + k * bit for k, value in enumerate(sequence) if value]
    vout = np.zeros_like(time)
    for rise in rises:
        vout += pulse_burst(time, rise + EDGE / 2 + delay, 0.1, phase=phase)

    # residue in the last zero that comes right before a one
    index = max(k for k in range(2 * lead + 1, len(sequence) - 1) if not sequence[k] and sequence[k + 1])
    reference = dense_pp(lambda t: pulse_burst(t, 0.0, 0.1, phase=phase), -0.1e-9, 3e-9)
    tone_start = start + index * bit + 1e-9
    tone = np.where((time > tone_start) & (time < tone_start + 1.5e-9), 1.0, 0.0)
    vout += tone * residue * reference / 2 * np.sin(2 * np.pi * CARRIER * time)
    record = {"time": time, "vout": vout, "vin": din(time, rises, bit / 2), "isup": np.zeros_like(time)}
    return record, sequence


@pytest.mark.parametrize("phase", np.arange(8) * 2 * np.pi / 8)
def test_pattern_zero_residue_at_every_phase(tmp_path, phase):
    record, _ = pattern_record(phase=phase)
    values = through_file(tmp_path, measure.measure_pattern, record, 1.8, bits=16)
    assert values["zeros_max_rel"] == pytest.approx(0.05, abs=0.005)
    assert values["ones_min_rel"] == pytest.approx(1.0, abs=0.01)
    assert values["lone_delay_ns"] == pytest.approx(0.6, abs=0.05)
    assert values["zeros_max_mv"] == pytest.approx(values["zeros_max_rel"] * values["lone_mvpp"], rel=1e-6)


def test_pattern_weak_one(tmp_path):
    record, sequence = pattern_record(residue=0.0)
    time = record["time"]
    index = max(k for k, value in enumerate(sequence) if value)
    late = time > 10e-9 + index * 4e-9
    record["vout"] = np.where(late, 0.5 * record["vout"], record["vout"])
    values = through_file(tmp_path, measure.measure_pattern, record, 1.8, bits=16)
    assert values["ones_min_rel"] == pytest.approx(0.5, abs=0.01)
    assert values["zeros_max_rel"] < 0.01


def test_pattern_command_line(tmp_path):
    record, _ = pattern_record(bit=2e-9)
    write_record(tmp_path / "pattern500.txt", **record)
    result = run_command("pattern500", "--bits", 16,
                         env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["ones_min_rel", "zeros_max_rel", "ones_min_mv", "zeros_max_mv",
                            "lone_mvpp", "lone_delay_ns"]


def test_pattern_cut_inside_last_window_refused(tmp_path):
    record, sequence = pattern_record()
    keep = record["time"] < 10e-9 + len(sequence) * 4e-9 + 0.3e-9
    record = {name: values[keep] for name, values in record.items()}
    with pytest.raises(measure.RecordError, match="last bit window"):
        through_file(tmp_path, measure.measure_pattern, record, 1.8, bits=16)


def test_pattern_off_grid_edge_refused(tmp_path):
    record, sequence = pattern_record()
    index = max(k for k, value in enumerate(sequence) if not value)
    record["vin"] += din(record["time"], [10e-9 + index * 4e-9 + 1.5e-9], 1e-9)
    with pytest.raises(measure.RecordError, match="off the bit grid"):
        through_file(tmp_path, measure.measure_pattern, record, 1.8, bits=16)


# burst

def burst_shape(time, tau_growth, tau_decay, peak=6.3e-9):
    return 2 / (np.exp(-(time - peak) / tau_growth) + np.exp((time - peak) / tau_decay))


def burst_vout(time, tau_growth=0.2e-9, tau_decay=0.3e-9, carrier=CARRIER):
    return 0.15 * burst_shape(time, tau_growth, tau_decay) * np.sin(2 * np.pi * carrier * time)


def tail_current(time):
    # 0.5 mA crossings at 5.25 and 6.45 ns, flat top of 2 mA wider than a carrier period
    return np.interp(time, [5.1e-9, 5.7e-9, 6.0e-9, 6.6e-9], [0.0, 2e-3, 2e-3, 0.0])


def burst_record(tau_growth=0.2e-9, tau_decay=0.3e-9, stop=15e-9, carrier=CARRIER, ripple=0.0):
    time = uneven_grid(stop)
    itail = tail_current(time) + ripple * (np.sin(4 * np.pi * carrier * time + 0.4) + 0.5 * np.sin(2 * np.pi * carrier * time))
    vin = din(time, [5e-9], 5e-9)
    return {"time": time, "vout": burst_vout(time, tau_growth, tau_decay, carrier), "vin": vin, "itail": itail}


def growth_between(tau_growth, tau_decay, rise=5.25e-9, fall=6.45e-9):
    return math.log(burst_shape(fall, tau_growth, tau_decay) / burst_shape(rise, tau_growth, tau_decay))


def test_burst_figures(tmp_path):
    values = through_file(tmp_path, measure.measure_burst, burst_record(), 1.8)
    edge = 5.05e-9
    dense = np.arange(5e-9, 10e-9, 0.01e-12)
    shape = burst_shape(dense, 0.2e-9, 0.3e-9)
    peak = int(np.argmax(shape))
    decay = dense[peak + np.argmax(shape[peak:] < 0.1 * shape[peak])]
    top, late = averaged_top(lambda moment: burst_shape(moment, 0.2e-9, 0.3e-9), 4e-9, 10e-9)

    assert values["growth_efolds"] == pytest.approx(growth_between(0.2e-9, 0.3e-9), rel=0.02)
    assert values["tail_peak_ma"] == pytest.approx(2.0, rel=0.005)
    assert values["decay10_ns"] == pytest.approx((decay - edge) * 1e9, abs=0.01)
    assert values["peak_delay_ns"] == pytest.approx((top - edge) * 1e9, abs=0.005)
    assert values["peak_late_ns"] == pytest.approx((late - edge) * 1e9, abs=0.003)
    assert values["amp_mvpp"] == pytest.approx(dense_pp(burst_vout, 5e-9, 8e-9) * 1e3, rel=0.01)


def test_burst_growth_scales(tmp_path):
    slow = through_file(tmp_path, measure.measure_burst, burst_record(tau_growth=0.4e-9), 1.8)
    growth = growth_between(0.4e-9, 0.3e-9)
    assert slow["growth_efolds"] == pytest.approx(growth, rel=0.02)
    assert growth < 0.6 * growth_between(0.2e-9, 0.3e-9)


@pytest.mark.parametrize("carrier", [4e9, 3.5e9])
def test_burst_ripple_is_averaged_out(tmp_path, carrier):
    # the coil tap carries the pair's current at twice the carrier and, from the unequal halves, at the carrier
    clean = through_file(tmp_path, measure.measure_burst, burst_record(carrier=carrier), 1.8)
    rippled = through_file(tmp_path, measure.measure_burst, burst_record(carrier=carrier, ripple=1e-3), 1.8)
    assert rippled["tail_peak_ma"] == pytest.approx(2.0, rel=0.01)
    assert rippled["growth_efolds"] == pytest.approx(clean["growth_efolds"], abs=0.05)


@pytest.mark.parametrize("carrier", [4e9, 3.5e9])
def test_carrier_period(carrier):
    time = np.arange(0, 15e-9, 1e-12)
    vout = burst_vout(time, carrier=carrier)
    shape = measure.envelope(vout)
    period = measure.carrier_period(time, vout, shape, int(np.argmax(shape)))
    assert period == pytest.approx(1 / carrier, rel=0.005)


def test_moving_average_keeps_ramps_and_levels():
    ramp = np.arange(20.0)
    averaged = measure.moving_average(ramp, 5)
    assert np.allclose(averaged[2:-2], ramp[2:-2])
    assert np.allclose(measure.moving_average(np.full(10, 3.0), 4), 3.0)
    with pytest.raises(measure.RecordError, match="window"):
        measure.moving_average(ramp, 21)


def test_burst_without_carrier_refused(tmp_path):
    record = burst_record()
    record["vout"] = np.zeros_like(record["time"])
    with pytest.raises(measure.RecordError, match="carrier cycles"):
        through_file(tmp_path, measure.measure_burst, record, 1.8)


def test_burst_without_decay_refused(tmp_path):
    with pytest.raises(measure.RecordError, match="10%"):
        through_file(tmp_path, measure.measure_burst, burst_record(tau_decay=3e-9, stop=9e-9), 1.8)


def test_burst_tail_stuck_on_refused(tmp_path):
    record = burst_record()
    record["itail"] = np.where(record["time"] > 5.4e-9, 2e-3, record["itail"])
    with pytest.raises(measure.RecordError, match="falls back"):
        through_file(tmp_path, measure.measure_burst, record, 1.8)


# flat top

def flat_top_record(delay=1.0e-9, phase=0.0, carrier=CARRIER, rise=5e-9, stop=12e-9):
    time = uneven_grid(stop)
    start = rise + delay
    itail = np.interp(time, [start, start + 0.3e-9, start + 0.9e-9, start + 1.2e-9], [0.0, 2e-3, 2e-3, 0.0])
    vout = flat_top_burst(time, start, phase=phase, carrier=carrier)
    return {"time": time, "vout": vout, "vin": din(time, [rise], 5e-9), "itail": itail}


@pytest.mark.parametrize("carrier", [4e9, 3.5e9])
def test_flat_top_burst(tmp_path, carrier):
    top, late = averaged_top(flat_top_shape, -1.5e-9, 2.7e-9, carrier)
    assert top == pytest.approx(0.6e-9, abs=0.1e-12)

    crests = []
    for phase in np.arange(8) * np.pi / 4:
        record = flat_top_record(phase=phase, carrier=carrier)
        values = through_file(tmp_path, measure.measure_burst, record, 1.8)
        assert values["peak_delay_ns"] == pytest.approx(1.55, abs=0.002)
        assert values["peak_late_ns"] == pytest.approx((1.0e-9 + late - EDGE / 2) * 1e9, abs=0.004)

        data = measure.resample(record)
        crests.append(data["time"][np.argmax(measure.envelope(data["vout"]))])

    # the raw envelope's crest wanders over most of a carrier period with the harmonics' phase
    assert np.ptp(crests) > 0.7 / carrier


def test_flat_top_train(tmp_path):
    _, late = averaged_top(flat_top_shape, -1.5e-9, 2.7e-9)
    record = train(amplitudes=[0.0] * 8)
    for k in range(8):
        record["vout"] += flat_top_burst(record["time"], 5e-9 + k * 10e-9 + 1.0e-9, phase=k * np.pi / 4)
    values = through_file(tmp_path, measure.measure_train, record, 1.8)
    assert values["peak_delay_ns"] == pytest.approx(1.55, abs=0.002)
    assert values["peak_late_ns"] == pytest.approx((1.0e-9 + late - EDGE / 2) * 1e9, abs=0.004)
    assert values["wrong_periods"] == 0


def test_delayed_burst_moves_both_figures(tmp_path):
    early = through_file(tmp_path, measure.measure_burst, flat_top_record(delay=1.0e-9, phase=0.7), 1.8)
    late = through_file(tmp_path, measure.measure_burst, flat_top_record(delay=1.37e-9, phase=0.7), 1.8)
    assert late["peak_delay_ns"] - early["peak_delay_ns"] == pytest.approx(0.37, abs=0.002)
    assert late["peak_late_ns"] - early["peak_late_ns"] == pytest.approx(0.37, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_latest_top_in_either_order(tmp_path, order):
    # one burst peaks later and the other has the longer top, so each figure comes from its own period
    starts = [0.8e-9, 0.4e-9][::order]
    flats = [0.4e-9, 1.0e-9][::order]
    record = train(periods=2, amplitudes=[0.0, 0.0])
    expected = []
    for k, (start, flat) in enumerate(zip(starts, flats)):
        record["vout"] += flat_top_burst(record["time"], 5e-9 + k * 10e-9 + start, flat=flat)
        top, late = averaged_top(lambda after: flat_top_shape(after, flat), -1.5e-9, 3e-9)
        expected.append((start + top - EDGE / 2, start + late - EDGE / 2))
    values = through_file(tmp_path, measure.measure_train, record, 1.8, periods=2, energy_from=1)
    assert values["peak_delay_ns"] == pytest.approx(max(top for top, _ in expected) * 1e9, abs=0.002)
    assert values["peak_late_ns"] == pytest.approx(max(late for _, late in expected) * 1e9, abs=0.004)


def test_command_line_burst(tmp_path):
    write_record(tmp_path / "burst.txt", **flat_top_record())
    result = run_command("burst", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["amp_mvpp", "peak_delay_ns", "peak_late_ns", "tail_peak_ma", "growth_efolds",
                            "decay10_ns"]
    assert values["peak_delay_ns"] == pytest.approx(1.55, abs=0.002)


def test_train_of_feedthrough_has_no_timing(tmp_path):
    figures = through_file(tmp_path, measure.measure_train, train(amplitudes=[0.01] * 8), 1.8)
    assert figures["wrong_periods"] == 8
    assert "peak_delay_ns" not in figures
    assert "peak_late_ns" not in figures


@pytest.mark.parametrize("cut", [6.5e-9, 6.8e-9, 7.1e-9])
def test_cut_burst_refused(tmp_path, cut):
    record = flat_top_record()
    keep = record["time"] < cut
    record = {name: values[keep] for name, values in record.items()}
    with pytest.raises(measure.RecordError):
        through_file(tmp_path, measure.measure_burst, record, 1.8)


# package

def package_sequence(lead, bits):
    # a fixed pol pattern stands in for the testbench's PRBS9 so that 16 pattern bits hold ones of both pols
    data = [0] * lead + [1] + [0] * lead + [1] + [0] * lead + prbs7(bits)
    pol = [0] * (lead + 1) + [1] * (2 * lead + 1) + ([0, 1, 1, 0, 1, 0, 0, 1] * bits)[:bits]
    return data, pol


def package_record(delays=None, rail=None, lead=3, bits=16, bit=4e-9, start=10e-9, gains=None, flip=(),
                   high_gain=1.0, extra=()):
    # pol changes a quarter bit before a din edge, as in the testbench, and a pol-high burst is the
    # pol-low one inverted
    sequence, pol = package_sequence(lead, bits)
    stop = start + len(sequence) * bit + 2e-9
    time = uneven_grid(stop)
    ones = [k for k, value in enumerate(sequence) if value]
    rises = [start + k * bit for k in ones]
    delays = delays or [0.6e-9] * len(rises)
    gains = gains or [1.0] * len(rises)

    vout = np.zeros_like(time)
    for number, (index, rise, delay, gain) in enumerate(zip(ones, rises, delays, gains)):
        sign = -high_gain if pol[index] else 1.0
        if number in flip:
            sign = -sign
        vout += sign * gain * flat_top_burst(time, rise + EDGE / 2 + delay, amplitude=0.1, phase=0.3)
    for center, amplitude in extra:
        vout += gauss_burst(time, center, 0.2e-9, amplitude)

    vpol = np.zeros_like(time)
    for k in range(1, len(pol)):
        if pol[k] != pol[k - 1]:
            change = start + (k - 0.25) * bit
            vpol += (1 if pol[k] else -1) * np.interp(time, [change, change + EDGE], [0.0, 1.8])

    level = np.full_like(time, 1.8) if rail is None else rail(time)
    record = {"time": time, "vout": vout, "vin": din(time, rises, bit / 2), "rail": level, "vpol": vpol}
    return record, rises, [pol[k] for k in ones]


def package_figures(tmp_path, record):
    return through_file(tmp_path, measure.measure_package, record, 1.8, bits=16)


def test_package_figures(tmp_path):
    _, late = averaged_top(flat_top_shape, -1.5e-9, 2.7e-9)
    record, _, _ = package_record(rail=lambda time: 1.8 - 0.05 * np.sin(2 * np.pi * 125e6 * time))
    values = package_figures(tmp_path, record)
    assert values["peak_delay_ns"] == pytest.approx(1.2, abs=0.002)
    assert values["peak_late_ns"] == pytest.approx((0.6e-9 + late) * 1e9, abs=0.004)
    assert values["rail_min_v"] == pytest.approx(1.75, abs=0.001)
    assert values["rail_max_v"] == pytest.approx(1.85, abs=0.001)
    assert values["rail_droop_mv"] == pytest.approx(50, abs=1)
    assert values["rail_rise_mv"] == pytest.approx(50, abs=1)
    assert values["ones_min_rel"] == pytest.approx(1.0, abs=0.01)
    assert values["zeros_max_rel"] < 0.01
    assert values["burst_min_mvpp"] == pytest.approx(values["lone_mvpp"], rel=0.01)
    assert values["lone_high_mvpp"] == pytest.approx(values["lone_mvpp"], rel=0.01)


def test_package_pol_counts(tmp_path):
    record, _, pols = package_record()
    pattern = pols[2:]
    values = package_figures(tmp_path, record)
    assert values["wrong_polarity"] == 0
    assert values["polarity_correlation_min"] == pytest.approx(1.0, abs=1e-3)
    assert values["ones_high"] == sum(pattern)
    assert values["ones_low"] == len(pattern) - sum(pattern)
    assert values["ones_high"] > 0 and values["ones_low"] > 0


@pytest.mark.parametrize("flipped", [(4,), (9,), (4, 9)])
def test_package_flipped_bursts(tmp_path, flipped):
    # burst 4 is a pattern one with pol high and burst 9 one with pol low
    record, _, pols = package_record(flip=flipped)
    assert pols[4] == 1 and pols[9] == 0
    values = package_figures(tmp_path, record)
    assert values["wrong_polarity"] == len(flipped)
    assert values["polarity_correlation_min"] == pytest.approx(-1.0, abs=1e-3)
    assert values["ones_min_rel"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_package_unequal_ones_in_either_order(tmp_path, order):
    # pol-high bursts are 0.8 of the pol-low ones, and each one counts against the lone burst of its own pol
    _, rises, pols = package_record()
    assert pols[3] != pols[9]
    gains = [1.0] * len(rises)
    weaker, weak = [3, 9][::order]
    gains[weaker], gains[weak] = 0.4, 0.6
    record, _, _ = package_record(gains=gains, high_gain=0.8)
    values = package_figures(tmp_path, record)
    smallest = min(gain * (0.8 if pols[k] else 1.0) for k, gain in enumerate(gains))
    assert values["ones_min_rel"] == pytest.approx(0.4, abs=0.01)
    assert values["lone_high_mvpp"] == pytest.approx(0.8 * values["lone_mvpp"], rel=0.01)
    assert values["burst_min_mvpp"] == pytest.approx(smallest * values["lone_mvpp"], rel=0.02)
    assert values["ones_min_mv"] == pytest.approx(smallest * values["lone_mvpp"], rel=0.02)
    assert values["wrong_polarity"] == 0


@pytest.mark.parametrize("zero", [4, 8])
def test_package_zeros_after_both_lone_ones(tmp_path, zero):
    # bit 4 follows the pol-low lone one and bit 8 the pol-high one, and both read against the pol-low lone one
    record, _, _ = package_record(extra=[(10e-9 + zero * 4e-9 + 2e-9, 0.01)])
    values = package_figures(tmp_path, record)
    tone = dense_pp(lambda t: gauss_burst(t, 0.0, 0.2e-9, 0.01), -1e-9, 1e-9)
    assert values["zeros_max_mv"] == pytest.approx(tone * 1e3, rel=0.01)
    assert values["zeros_max_rel"] == pytest.approx(values["zeros_max_mv"] / values["lone_mvpp"], rel=1e-6)
    assert values["zeros_max_rel"] == pytest.approx(tone * 1e3 / values["lone_mvpp"], rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_package_latest_burst_in_either_order(tmp_path, order):
    _, rises, _ = package_record()
    delays = [0.6e-9] * len(rises)
    delays[[2, -1][::order][0]] = 0.9e-9
    record, _, _ = package_record(delays=delays)
    values = package_figures(tmp_path, record)
    assert values["peak_delay_ns"] == pytest.approx(1.5, abs=0.002)


def test_package_smallest_burst_and_rail_dip(tmp_path):
    record, rises, _ = package_record(rail=lambda time: 1.8 - 0.2 * ((time > 50e-9) & (time < 51e-9)))
    weak = (record["time"] > rises[4]) & (record["time"] < rises[4] + 4e-9)
    record["vout"] = np.where(weak, 0.4 * record["vout"], record["vout"])
    values = package_figures(tmp_path, record)
    assert values["ones_min_rel"] == pytest.approx(0.4, abs=0.01)
    assert values["burst_min_mvpp"] == pytest.approx(0.4 * values["lone_mvpp"], rel=0.02)
    assert values["rail_min_v"] == pytest.approx(1.6, abs=0.001)
    assert values["rail_droop_mv"] == pytest.approx(200, abs=1)
    assert values["rail_rise_mv"] == pytest.approx(0, abs=1)


def test_package_command_line(tmp_path):
    record, _, _ = package_record()
    write_record(tmp_path / "package.txt", **record)
    result = run_command("package", "--bit-ns", 4, "--lead", 3, "--bits", 16,
                         env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == [
        "ones_min_rel", "zeros_max_rel", "ones_min_mv", "zeros_max_mv", "lone_mvpp", "lone_high_mvpp",
        "lone_delay_ns", "burst_min_mvpp", "peak_delay_ns", "peak_late_ns", "rail_min_v", "rail_max_v",
        "rail_droop_mv", "rail_rise_mv", "polarity_correlation_min", "wrong_polarity", "ones_high", "ones_low"]
    assert "wrong_polarity = 0" in result.stdout.splitlines()


def test_package_truncated_refused(tmp_path):
    record, rises, _ = package_record()
    keep = record["time"] < rises[-1] + 1e-9
    record = {name: values[keep] for name, values in record.items()}
    with pytest.raises(measure.RecordError):
        package_figures(tmp_path, record)


def test_package_without_final_newline_refused(tmp_path):
    record, _, _ = package_record()
    path = write_record(tmp_path / "package.txt", **record)
    path.write_text(path.read_text().rstrip("\n"))
    result = run_command("package", "--file", path, "--vdd", 1.8, "--lead", 3, "--bits", 16)
    assert result.returncode != 0
    assert "truncated" in result.stderr


@pytest.mark.parametrize("column", ["rail", "vpol"])
def test_package_without_column_refused(tmp_path, column):
    record, _, _ = package_record()
    del record[column]
    write_record(tmp_path / "package.txt", **record)
    result = run_command("package", "--lead", 3, "--bits", 16,
                         env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0
    assert f"missing column {column}" in result.stderr


@pytest.mark.parametrize("level, message", [
    (0.0, "pol is not high at the second lone one"),
    (1.8, "pol is not low at the first lone one"),
])
def test_package_lone_one_with_wrong_pol_refused(tmp_path, level, message):
    record, _, _ = package_record()
    record["vpol"] = np.full_like(record["time"], level)
    with pytest.raises(measure.RecordError, match=message):
        package_figures(tmp_path, record)


def test_package_without_lone_high_refused(tmp_path):
    record, rises, _ = package_record()
    record["vin"] -= din(record["time"], [rises[1]], 2e-9)
    with pytest.raises(measure.RecordError, match="no lone one with pol high"):
        package_figures(tmp_path, record)


def test_package_edge_after_lone_high_refused(tmp_path):
    record, _, _ = package_record()
    record["vin"] += din(record["time"], [10e-9 + 9 * 4e-9], 2e-9)
    with pytest.raises(measure.RecordError, match="zeros after a lone one"):
        package_figures(tmp_path, record)


# inversion

INVERSION_RISES = (2e-9, 10e-9, 18e-9)


def carrier_burst(after, center=1.2e-9, sigma=0.2e-9, amplitude=0.1, phase=0.0):
    # the carrier keeps its phase to the din crossing wherever the envelope sits
    shape = np.exp(-((after - center) ** 2) / (2 * sigma**2))
    return amplitude * shape * np.cos(2 * np.pi * CARRIER * after + phase)


def inversion_record(low=carrier_burst, high=lambda after: -carrier_burst(after), rises=INVERSION_RISES,
                     pol_edge=14e-9, stop=22e-9):
    # every burst is a function of the time after its own din crossing, half an edge after the rise
    time = uneven_grid(stop)
    vout = np.zeros_like(time)
    for rise, burst in zip(rises, (low, low, high)):
        vout += burst(time - rise - EDGE / 2)
    vpol = np.interp(time, [pol_edge, pol_edge + EDGE], [0.0, 1.8])
    return {"time": time, "vout": vout, "vin": din(time, rises, 2e-9), "vpol": vpol}


def inversion_figures(tmp_path, record):
    return through_file(tmp_path, measure.measure_inversion, record, 1.8)


def test_inversion_identical_bursts(tmp_path):
    values = inversion_figures(tmp_path, inversion_record(high=carrier_burst))
    assert values["correlation"] == pytest.approx(1.0, abs=1e-4)
    assert values["phase_deg"] == pytest.approx(0.0, abs=0.1)
    assert values["amplitude_ratio"] == pytest.approx(1.0, rel=1e-3)


def test_inversion_inverted_bursts(tmp_path):
    values = inversion_figures(tmp_path, inversion_record())
    assert values["correlation"] == pytest.approx(-1.0, abs=1e-4)
    assert abs(values["phase_deg"]) == pytest.approx(180.0, abs=0.1)
    assert values["phase_error_deg"] == pytest.approx(0.0, abs=0.1)
    assert values["delay_difference_ps"] == pytest.approx(0.0, abs=1.5)
    assert values["amplitude_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert values["low_peak_delay_ns"] == pytest.approx(1.2, abs=0.002)
    assert values["high_peak_delay_ns"] == pytest.approx(1.2, abs=0.002)
    assert values["low_mvpp"] == pytest.approx(dense_pp(carrier_burst, 0.0, 3e-9) * 1e3, rel=1e-3)


@pytest.mark.parametrize("late", ["low", "high"])
def test_inversion_late_envelope_in_either_burst(tmp_path, late):
    centers = {"low": 1.2e-9, "high": 1.2e-9}
    centers[late] = 1.26e-9
    record = inversion_record(low=lambda after: carrier_burst(after, center=centers["low"]),
                              high=lambda after: -carrier_burst(after, center=centers["high"]))
    values = inversion_figures(tmp_path, record)
    assert abs(values["phase_deg"]) == pytest.approx(180.0, abs=0.5)
    assert values["delay_difference_ps"] == pytest.approx(60.0, abs=2)
    assert values[f"{late}_peak_delay_ns"] == pytest.approx(1.26, abs=0.002)


@pytest.mark.parametrize("turn", [20.0, -20.0])
def test_inversion_rotated_carrier(tmp_path, turn):
    # z_high = z_low * exp(j turn)
    record = inversion_record(high=lambda after: carrier_burst(after, phase=math.radians(turn)))
    values = inversion_figures(tmp_path, record)
    assert values["phase_deg"] == pytest.approx(turn, abs=0.1)
    assert values["phase_error_deg"] == pytest.approx(180.0 - abs(turn), abs=0.1)
    assert values["correlation"] == pytest.approx(math.cos(math.radians(turn)), abs=1e-3)


@pytest.mark.parametrize("low_gain, high_gain, ratio", [(1.0, 0.5, 0.5), (0.5, 1.0, 2.0)])
def test_inversion_amplitude_ratio(tmp_path, low_gain, high_gain, ratio):
    record = inversion_record(low=lambda after: low_gain * carrier_burst(after),
                              high=lambda after: -high_gain * carrier_burst(after))
    values = inversion_figures(tmp_path, record)
    assert values["amplitude_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert values["high_mvpp"] == pytest.approx(dense_pp(carrier_burst, 0.0, 3e-9) * 1e3 * high_gain, rel=1e-3)
    assert values["correlation"] == pytest.approx(-1.0, abs=1e-4)


def test_inversion_flat_top_delay(tmp_path):
    # the harmonics' phase moves the raw crest of a flat top by most of a carrier period, but not the top
    # of the averaged envelope
    record = inversion_record(low=lambda after: flat_top_burst(after, 1.0e-9 - EDGE / 2),
                              high=lambda after: -flat_top_burst(after, 1.0e-9 - EDGE / 2, phase=np.pi))
    values = inversion_figures(tmp_path, record)
    burst = through_file(tmp_path, measure.measure_burst, flat_top_record(delay=1.0e-9), 1.8)
    assert values["low_peak_delay_ns"] == pytest.approx(burst["peak_delay_ns"], abs=0.002)
    assert values["high_peak_delay_ns"] == pytest.approx(burst["peak_delay_ns"], abs=0.002)
    assert values["delay_difference_ps"] < 3


@pytest.mark.parametrize("sign", [1, -1])
def test_inversion_bandwidth_matches_train(tmp_path, sign):
    # a lone burst of either pol has the 10-dB band of a train of the same bursts and of the gaussian
    sigma = 0.2e-9
    record = inversion_record(high=lambda after: sign * carrier_burst(after, sigma=sigma))
    values = inversion_figures(tmp_path, record)
    lines = through_file(tmp_path, measure.measure_train, train(sigma=sigma), 1.8)
    half = math.sqrt(math.log(10)) / (2 * math.pi * sigma)
    assert values["high_bandwidth_ghz"] == pytest.approx(2 * half / 1e9, rel=0.02)
    assert values["high_bandwidth_ghz"] == pytest.approx(lines["bw10_ghz"], rel=0.02)
    assert values["high_f_low_ghz"] == pytest.approx(lines["f_low_ghz"], abs=0.011)
    assert values["high_f_high_ghz"] == pytest.approx(lines["f_high_ghz"], abs=0.011)


def test_inversion_bandwidth_follows_width(tmp_path):
    narrow = inversion_figures(tmp_path, inversion_record(high=lambda after: carrier_burst(after, sigma=0.15e-9)))
    wide = inversion_figures(tmp_path, inversion_record(high=lambda after: carrier_burst(after, sigma=0.3e-9)))
    assert narrow["high_bandwidth_ghz"] / wide["high_bandwidth_ghz"] == pytest.approx(2.0, rel=0.02)


def test_inversion_command_line(tmp_path):
    write_record(tmp_path / "inversion.txt", **inversion_record())
    result = run_command("inversion", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["correlation", "phase_deg", "phase_error_deg", "delay_difference_ps",
                            "amplitude_ratio", "low_mvpp", "high_mvpp", "low_peak_delay_ns",
                            "high_peak_delay_ns", "high_bandwidth_ghz", "high_f_low_ghz", "high_f_high_ghz"]
    assert values["correlation"] == pytest.approx(-1.0, abs=1e-4)


@pytest.mark.parametrize("record, message", [
    (inversion_record(pol_edge=8e-9), "pol is not low at the second"),
    (inversion_record(pol_edge=30e-9), "pol is not high at the third"),
    (inversion_record(rises=INVERSION_RISES[:2]), "2 rising din edges, expected 3"),
    (inversion_record(rises=INVERSION_RISES + (20.5e-9,), stop=25e-9), "4 rising din edges"),
    (inversion_record(stop=21e-9), "covers"),
])
def test_inversion_refusals(tmp_path, record, message):
    with pytest.raises(measure.RecordError, match=message):
        inversion_figures(tmp_path, record)


def test_inversion_refusals_on_command_line(tmp_path):
    record = inversion_record()
    cut = write_record(tmp_path / "cut.txt", **record)
    cut.write_text(cut.read_text().rstrip("\n"))
    del record["vpol"]
    bare = write_record(tmp_path / "bare.txt", **record)
    for file, message in ((cut, "truncated"), (bare, "missing column vpol")):
        result = run_command("inversion", "--file", file, "--vdd", 1.8)
        assert result.returncode != 0
        assert message in result.stderr
        assert " = " not in result.stdout


# power-up

POWERUP_EDGE = 2.2e-6


def powerup_record(first=carrier_burst, edge=POWERUP_EDGE, rises=None, stop=None, extra=None, fine=None):
    # 1 ns steps over the ramp and fine ones from 1 ns before the edge, as the bench writes them
    stop = stop or edge + 10e-9
    fine = fine or edge - 1e-9
    ramp = np.arange(0.0, fine, 1e-9)
    time = np.concatenate((ramp, fine + uneven_grid(stop - fine)))
    time = time[time <= stop]
    vout = first(time - edge - EDGE / 2)
    if extra is not None:
        vout = vout + extra(time)
    return {
        "time": time,
        "vout": vout,
        "vin": din(time, rises or [edge], 2e-9),
        # slow lines with a known value at the edge
        "rail": 1.3 * time / stop,
        "tap": 0.4 - 0.1 * time / stop,
        "feed": 0.2 * time / stop,
    }


def lone_record(burst=carrier_burst, edge=5e-9, stop=15e-9):
    time = uneven_grid(stop)
    return {"time": time, "vout": burst(time - edge - EDGE / 2), "vin": din(time, [edge], 2e-9)}


def powerup_figures(tmp_path, record, lone=None):
    first = measure.read_record(str(write_record(tmp_path / "powerup.txt", **record)))
    reference = measure.read_record(str(write_record(tmp_path / "lone.txt", **(lone or lone_record()))))
    return measure.measure_powerup(first, reference, 1.8)


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_powerup_first_against_lone(tmp_path, gain):
    values = powerup_figures(tmp_path, powerup_record(first=lambda after: gain * carrier_burst(after)))
    lone = dense_pp(carrier_burst, 0.0, 3e-9) * 1e3
    assert values["lone_mvpp"] == pytest.approx(lone, rel=1e-3)
    assert values["first_mvpp"] == pytest.approx(gain * lone, rel=1e-3)
    assert values["first_rel"] == pytest.approx(gain, rel=1e-3)


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_powerup_lone_sets_the_scale(tmp_path, gain):
    values = powerup_figures(tmp_path, powerup_record(), lone_record(lambda after: gain * carrier_burst(after)))
    assert values["first_rel"] == pytest.approx(1.0 / gain, rel=1e-3)


@pytest.mark.parametrize("first, lone, shift", [(4.2e9, 4.0e9, 5.0), (4.0e9, 4.2e9, -4.762)])
def test_powerup_carrier_shift(tmp_path, first, lone, shift):
    def burst(carrier):
        shape = lambda after: 0.1 * np.exp(-((after - 1.2e-9) ** 2) / (2 * 0.2e-9**2))  # noqa: E731
        return lambda after: shape(after) * np.cos(2 * np.pi * carrier * after)

    values = powerup_figures(tmp_path, powerup_record(first=burst(first)), lone_record(burst(lone)))
    assert values["carrier_shift_pct"] == pytest.approx(shift, abs=0.1)
    assert powerup_figures(tmp_path, powerup_record())["carrier_shift_pct"] == pytest.approx(0.0, abs=0.05)


def test_powerup_lines_at_the_edge(tmp_path):
    values = powerup_figures(tmp_path, powerup_record())
    at = (POWERUP_EDGE + EDGE / 2) / (POWERUP_EDGE + 10e-9)
    assert values["rail_v"] == pytest.approx(1.3 * at, abs=1e-3)
    assert values["tap_v"] == pytest.approx(0.4 - 0.1 * at, abs=1e-3)
    assert values["feed_v"] == pytest.approx(0.2 * at, abs=1e-3)


def test_powerup_burst_before_the_edge(tmp_path):
    # a burst in the ramp is no first burst, and shows before the edge
    early = POWERUP_EDGE - 0.1e-6
    record = powerup_record(first=lambda after: 0.1 * carrier_burst(after),
                            extra=lambda time: carrier_burst(time - early), fine=early - 1e-9)
    values = powerup_figures(tmp_path, record)
    assert values["first_rel"] == pytest.approx(0.1, rel=1e-3)
    assert values["before_edge_mvpp"] > 0.5 * values["lone_mvpp"]
    assert powerup_figures(tmp_path, powerup_record())["before_edge_mvpp"] < 1e-3


@pytest.mark.parametrize("record, lone, message", [
    (powerup_record(rises=[1.0e-6, POWERUP_EDGE]), None, "2 rising din edges in the power-up record"),
    (powerup_record(rises=[POWERUP_EDGE + 20e-9]), None, "0 rising din edges in the power-up record"),
    (powerup_record(stop=POWERUP_EDGE + 5e-9), None, "the first burst needs"),
    (powerup_record(), lone_record(stop=10e-9), "the lone burst needs"),
    (powerup_record(), lone_record(burst=lambda after: 0.0 * after), "the lone burst has no swing"),
    (powerup_record(first=lambda after: 0.0 * after), None, "the first burst has no swing"),
])
def test_powerup_refusals(tmp_path, record, lone, message):
    with pytest.raises(measure.RecordError, match=message):
        powerup_figures(tmp_path, record, lone)


def test_powerup_command_line(tmp_path):
    write_record(tmp_path / "powerup.txt", **powerup_record(first=lambda after: 0.5 * carrier_burst(after)))
    write_record(tmp_path / "lone.txt", **lone_record())
    result = run_command("powerup", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["first_mvpp", "lone_mvpp", "first_rel", "carrier_shift_pct", "before_edge_mvpp",
                            "rail_v", "tap_v", "feed_v"]
    assert values["first_rel"] == pytest.approx(0.5, rel=1e-3)


def test_powerup_refusals_on_command_line(tmp_path):
    record = powerup_record()
    write_record(tmp_path / "powerup.txt", **record)
    result = run_command("powerup", "--file", tmp_path / "powerup.txt", "--vdd", 1.8)
    assert result.returncode != 0
    assert "no record at" in result.stderr and "lone.txt" in result.stderr

    del record["rail"]
    bare = tmp_path / "bare"
    bare.mkdir()
    write_record(bare / "powerup.txt", **record)
    write_record(bare / "lone.txt", **lone_record())
    cut = tmp_path / "cut"
    cut.mkdir()
    write_record(cut / "powerup.txt", **powerup_record())
    lone = write_record(cut / "lone.txt", **lone_record())
    lone.write_text(lone.read_text().rstrip("\n"))
    for folder, message in ((bare, "missing column rail"), (cut, "truncated")):
        result = run_command("powerup", "--file", folder / "powerup.txt", "--vdd", 1.8)
        assert result.returncode != 0
        assert message in result.stderr
        assert " = " not in result.stdout
