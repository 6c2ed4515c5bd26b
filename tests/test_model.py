import math

import numpy as np
import pytest

from guiska import measure, model, model_bench, spice
from guiska.model import Burst, FitError

VDD = 1.8
EDGE_AT = 5e-9


def lone_record(burst, stop=15e-9, step=2e-12, vdd=VDD, noise=0.0, seed=3):
    time = np.arange(0.0, stop, step)
    vin = vdd * np.clip((time - EDGE_AT) / 100e-12 + 0.5, 0, 1)
    vout = burst.wave(time - EDGE_AT)
    if noise:
        vout = vout + np.random.default_rng(seed).normal(0.0, noise, len(time))
    return {"time": time, "vin": vin, "vout": vout}


def known(rise=0.1e-9, decay=0.5e-9, carrier=4.0e9, amplitude=0.15, onset=0.4e-9, phase=0.7):
    return Burst(amplitude, onset, rise, decay, carrier, phase)


# the burst itself

def test_envelope_peaks_at_amplitude():
    for burst in (known(), known(rise=0.3e-9, decay=0.3e-9)):
        time = np.arange(0.0, 5e-9, 0.1e-12)
        shape = burst.envelope(time)
        assert shape.max() == pytest.approx(burst.amplitude, rel=1e-4)
        assert time[np.argmax(shape)] == pytest.approx(burst.onset + burst.peak_age(), abs=0.2e-12)


def test_nothing_before_onset():
    burst = known()
    time = np.linspace(0, burst.onset, 50)
    assert np.all(burst.wave(time) == 0)


@pytest.mark.parametrize("rise, decay", [(0.1e-9, 0.5e-9), (0.4e-9, 0.4e-9), (0.2e-9, 0.25e-9)])
def test_spectrum_matches_the_wave(rise, decay):
    burst = known(rise=rise, decay=decay)
    step = 0.5e-12
    time = np.arange(0.0, 20e-9, step)
    numeric = np.fft.rfft(burst.wave(time)) * step
    frequency = np.fft.rfftfreq(len(time), step)
    keep = (frequency > 2e9) & (frequency < 6e9)
    analytic = burst.spectrum(frequency[keep])
    assert np.max(np.abs(analytic - numeric[keep])) < 0.01 * np.max(np.abs(numeric))


def test_single_pole_bandwidth():
    # a decaying sine has a Lorentzian spectrum, 10 dB down 3/td either side of the carrier
    decay = 0.5e-9
    figures = model.train_figures(known(rise=0.002e-9, decay=decay))
    assert figures["bw10_ghz"] == pytest.approx(3 / (math.pi * decay) / 1e9, rel=0.02)
    assert figures["f_low_ghz"] < 4.0 < figures["f_high_ghz"]


def test_bandwidth_against_the_measurement():
    burst = known(rise=0.3e-9, decay=0.45e-9)
    time = np.arange(0.0, 10e-9, 1e-12)
    band = measure.spectrum_band(time, burst.wave(time), 0.0, 10e-9)
    figures = model.train_figures(burst)
    assert figures["bw10_ghz"] == pytest.approx(band["bw10"] / 1e9, rel=0.01)
    assert figures["f_high_ghz"] == pytest.approx(band["f_high"] / 1e9, abs=0.011)


def test_amplitude_and_delay():
    burst = known(rise=1e-9, decay=2e-9, amplitude=0.1, onset=0.5e-9)
    figures = model.train_figures(burst)
    assert figures["amp_mvpp"] == pytest.approx(200, rel=0.01)
    assert figures["peak_delay_ns"] == pytest.approx(0.5 + burst.peak_age() * 1e9, rel=1e-6)


# fit

@pytest.mark.parametrize("rise, decay", [(0.1e-9, 0.5e-9), (0.2e-9, 0.4e-9), (0.05e-9, 0.8e-9)])
def test_fit_recovers_known_burst(rise, decay):
    truth = known(rise=rise, decay=decay, carrier=3.8e9)
    found, misfit = model.fit(lone_record(truth, noise=2e-3), VDD)
    assert found.carrier == pytest.approx(3.8e9, rel=0.01)
    assert found.rise == pytest.approx(rise, rel=0.15)
    assert found.decay == pytest.approx(decay, rel=0.15)
    assert found.amplitude == pytest.approx(truth.amplitude, rel=0.05)
    assert found.onset == pytest.approx(truth.onset, abs=0.05e-9)
    assert misfit < 0.15


def test_fit_tells_rise_from_decay():
    # a burst with the two constants swapped is the same shape turned over, so the fit must not confuse them
    slow_rise = model.fit(lone_record(known(rise=0.25e-9, decay=0.5e-9)), VDD)[0]
    fast_rise = model.fit(lone_record(known(rise=0.1e-9, decay=0.5e-9)), VDD)[0]
    assert slow_rise.rise > 1.5 * fast_rise.rise
    assert slow_rise.decay == pytest.approx(fast_rise.decay, rel=0.15)


def test_fit_with_inverted_sign():
    truth = known(phase=0.7 + math.pi)
    found, _ = model.fit(lone_record(truth), VDD)
    assert found.decay == pytest.approx(truth.decay, rel=0.1)
    assert math.cos(found.phase - truth.phase) > 0.9


def test_fit_origin_at_half_supply():
    truth = known(onset=0.6e-9)
    found, _ = model.fit(lone_record(truth, vdd=1.62), 1.62)
    assert found.onset == pytest.approx(0.6e-9, abs=0.03e-9)


def test_fit_refuses_no_burst():
    quiet = lone_record(known(amplitude=0.0), noise=1e-3)
    with pytest.raises(FitError, match="no burst"):
        model.fit(quiet, VDD)


def test_fit_refuses_two_edges():
    record = lone_record(known())
    record["vin"] = np.where(record["time"] > 10e-9, 0.0, record["vin"])
    record["vin"] = np.where(record["time"] > 12e-9, VDD, record["vin"])
    with pytest.raises(FitError, match="2 rising din edges"):
        model.fit(record, VDD)


def test_fit_refuses_a_shape_it_cannot_follow():
    # two bursts in one record leave half the signal unexplained
    first = known()
    second = known(onset=4e-9, phase=0.0)
    record = lone_record(first)
    record["vout"] = record["vout"] + second.wave(record["time"] - EDGE_AT)
    with pytest.raises(FitError, match="does not fit"):
        model.fit(record, VDD)


def test_fit_refuses_truncated_file(tmp_path):
    path = tmp_path / "burst.txt"
    path.write_text("time vout vin\n0 0 0\n1e-12 0 0\n2e-12 0 0.")
    with pytest.raises(measure.RecordError):
        measure.read_record(str(path), ("vout", "vin"))


# pattern and power spectral density

def test_prbs9():
    bits = model.prbs9(1022)
    assert bits[:511] == bits[511:]
    assert sum(bits[:511]) == 256
    assert bits[:9] == [1] * 9


def test_pattern_of_short_bursts():
    figures = model.pattern_figures(known(rise=0.1e-9, decay=0.3e-9), 4e-9, VDD, VDD, bits=model.prbs9(64))
    assert figures["ones_min_rel"] == pytest.approx(1.0, abs=0.02)
    assert figures["zeros_max_rel"] < 0.01


def test_pattern_of_long_bursts():
    # a 2 ns decay leaves more than a tenth of the burst in the next 4 ns bit
    figures = model.pattern_figures(known(rise=0.1e-9, decay=2e-9), 4e-9, VDD, VDD, bits=model.prbs9(64))
    assert figures["zeros_max_rel"] > 0.1


def test_pattern_record_edges_on_grid():
    record = model.pattern_record(known(), [1, 0, 1], 4e-9, VDD, VDD)
    edges = measure.rising_crossings(record["time"], record["vin"], VDD / 2)
    assert np.allclose(np.diff(edges), [24e-9, 8e-9], atol=2e-12)


def test_welch_estimate_holds_the_burst_power():
    burst = known(rise=0.1e-9, decay=0.4e-9, amplitude=0.2)
    time = np.arange(0.0, 10e-9, 0.5e-12)
    energy = np.sum(burst.wave(time) ** 2) * 0.5e-12 / 100.0
    for rate in (100e6, 250e6):
        frequency, dbm_per_mhz = model.welch_estimate(burst, rate)
        watts_per_hz = 10 ** (dbm_per_mhz / 10) * 1e-3 / 1e6
        total = np.sum(watts_per_hz) * (frequency[1] - frequency[0])
        assert total == pytest.approx(energy * rate * 256 / 511, rel=0.05)


def test_psd_peaks_at_the_carrier():
    spectrum = model.emission_spectrum(model.on_off(known(carrier=4.2e9)), 100e6, 0.0, 10e9)
    assert spectrum["frequency"][np.argmax(spectrum["continuous"])] == pytest.approx(4.2e9, rel=0.01)
    assert spectrum["line_frequency"][np.argmax(spectrum["line_total"])] == pytest.approx(4.2e9)


# agreement and bench plumbing

@pytest.mark.parametrize("model_bw10, transistor_bw10", [(1.15, 1.0), (0.85, 1.0)])
def test_agreement_either_side(model_bw10, transistor_bw10):
    assert model.agreement(model_bw10, transistor_bw10) == pytest.approx(15.0)


def test_agreement_needs_a_transistor_figure():
    with pytest.raises(measure.RecordError):
        model.agreement(1.0, 0.0)


def test_trim_code_is_set_before_the_analysis():
    body = ".include benches/feed.spice\n.control\nset num_threads=1\ntran 2p 15n\n.endc\n"
    altered = model_bench.with_trim(body, "01", 1.62).splitlines()
    assert altered[2:4] == ["alter vtrim0 dc = 0", "alter vtrim1 dc = 1.62"]
    assert model_bench.with_trim(body, None, 1.62) == body


def test_trim_code_needs_a_control_block():
    with pytest.raises(spice.SpiceError):
        model_bench.with_trim("tran 2p 15n\n", "11", 1.8)


def test_pol_is_held_high_before_the_analysis():
    body = ".include benches/feed.spice\nvpol pol 0 0\n.control\ntran 2p 15n\nwrdata burst.txt vout vin\n.endc\n"
    altered = model_bench.with_pol_high(body, 1.62).splitlines()
    assert altered[2:4] == [".control", "alter vpol dc = 1.62"]
    assert altered[-2] == "wrdata burst_high.txt vout vin"


def test_pol_high_on_the_burst_bench():
    body = model_bench.with_pol_high(spice.bench_body(spice.ROOT / "benches" / "burst.sp"), 1.8)
    lines = [line.strip() for line in body.splitlines()]
    assert lines.index("alter vpol dc = 1.8") < next(index for index, line in enumerate(lines)
                                                      if line.startswith("tran "))
    assert "burst.txt" not in body.replace("burst_high.txt", "")


@pytest.mark.parametrize("body, message", [
    (".control\ntran 2p 15n\nwrdata burst.txt vout vin\n.endc\n", "no vpol"),
    ("vpol pol 0 0\n.control\ntran 2p 15n\nwrdata lone.txt vout vin\n.endc\n", "burst.txt exactly once"),
    ("vpol pol 0 0\ntran 2p 15n\nwrdata burst.txt vout vin\n", "no .control"),
])
def test_pol_high_needs_its_source_and_record(body, message):
    with pytest.raises(spice.SpiceError, match=message):
        model_bench.with_pol_high(body, 1.8)


def test_stale_pol_high_record_is_not_read(tmp_path, monkeypatch):
    # a run that writes nothing must fail, though an earlier run's record lies in the folder
    record = lone_record(known())
    lines = ["time vout vin"] + [f"{t:.6e} {v:.6e} {d:.6e}" for t, v, d in
                                 zip(record["time"], record["vout"], record["vin"])]
    (tmp_path / "burst_high.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(spice, "run", lambda *arguments: "")
    setup = spice.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, VDD, "tt")
    with pytest.raises(measure.RecordError, match="no record"):
        model_bench.lone_burst(setup, None, pol_high=True)


def test_bench_needs_signoff_environment(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDATA"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_bench_refuses_missing_header(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_VDATA": "1.8"}
    with pytest.raises(spice.SpiceError, match="names no file"):
        spice.Setup.from_environment(environment)
