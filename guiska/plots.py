import argparse
import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from guiska import measure, model, stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "guiska.limits.toml"


class PlotError(ValueError):
    pass


# inputs from one signoff run

def corner_supplies():
    return {entry["name"]: entry["vdd"] for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def record(spec, bench, corner, columns):
    return measure.resample(measure.read_record(str(spec / bench / corner / f"{bench}.txt"), columns))


def fitted_burst(spec, corner, key="burst"):
    path = spec / "model" / corner / "model.json"
    try:
        result = json.loads(path.read_text())
        return model.Burst(**result[key]), result
    except KeyError:
        raise PlotError(f"{path}: no {key}, run the model bench again") from None
    except (OSError, json.JSONDecodeError, TypeError) as error:
        raise PlotError(f"{path}: {error}") from None


def last_period(data, vdd):
    edges = measure.rising_crossings(data["time"], data["vin"], vdd / 2)
    if len(edges) < 2:
        raise PlotError("the record holds fewer than two rising din edges")
    return edges[-1], edges[-1] - edges[-2]


def spectrum_db(time, values, start, period, reference=None):
    # last whole period, zero-padded to 10 MHz bins as in the bandwidth figure
    judged = measure.span(time, start, start + period)
    segment = values[judged] - np.mean(values[judged])
    length = int(round(1 / (measure.BIN * measure.STEP)))
    power = np.abs(np.fft.rfft(segment, length)) ** 2
    frequency = np.fft.rfftfreq(length, measure.STEP)
    reference = power.max() if reference is None else reference
    return frequency, 10 * np.log10(power / reference + 1e-30), power.max()


def band_axes(axes, floor=-40, drop=True):
    if drop:
        axes.axhline(-10, color="grey", lw=0.6, ls="--")
    for edge in (3.1, 5.0):
        axes.axvline(edge, color="grey", lw=0.6)
    axes.set_xlim(0, 10)
    axes.set_ylim(floor, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.grid(alpha=0.3)


def finish(figure, title, label, png):
    figure.suptitle(f"{title}\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)
    print(f"wrote {png}")


# plots

def burst_plot(spec, png, label):
    data = record(spec, "train", "tt", ("vout", "vin"))
    time = data["time"]
    start, period = last_period(data, corner_supplies()["tt"])
    window = measure.span(time, start - 0.5e-9, start + 4e-9)
    frequency, level, _ = spectrum_db(time, data["vout"], start, period)

    figure, (wave, spectrum) = plt.subplots(1, 2, figsize=(9, 3.2))
    wave.plot((time[window] - start) * 1e9, data["vout"][window] * 1e3, lw=0.8)
    wave.set_xlabel("time after din at vdd/2 (ns)")
    wave.set_ylabel("feed voltage (mV, differential)")
    wave.grid(alpha=0.3)
    spectrum.plot(frequency / 1e9, level, lw=0.8)
    band_axes(spectrum)
    spectrum.set_ylabel("power (dB, last period)")
    finish(figure, "Guiska burst at 100 MHz, tt", label, png)


def corners_plot(spec, png, label):
    supplies = corner_supplies()
    figure, axes = plt.subplots(figsize=(6, 3.4))
    reference = None
    for corner, vdd in supplies.items():
        data = record(spec, "train", corner, ("vout", "vin"))
        start, period = last_period(data, vdd)
        frequency, level, peak = spectrum_db(data["time"], data["vout"], start, period, reference)
        reference = peak if reference is None else reference
        axes.plot(frequency / 1e9, level, lw=0.8, label=corner)
    band_axes(axes, floor=-45, drop=False)
    axes.set_ylim(-45, 12)
    axes.set_ylabel("power (dB re tt peak)")
    axes.legend(fontsize=8, ncol=2)
    finish(figure, "Train spectrum at the five corners", label, png)


def pattern_plot(spec, png, label, shown=30):
    vdd = corner_supplies()["tt"]
    data = record(spec, "pattern", "tt", ("vout", "vin"))
    burst, result = fitted_burst(spec, "tt")
    bit = 4e-9
    edges = measure.rising_crossings(data["time"], data["vin"], vdd / 2)
    if len(edges) == 0:
        raise PlotError("the pattern record holds no rising din edge")
    lone = edges[0]
    synthetic = model.pattern_record(burst, stimulus.sequence()[2 * stimulus.LEAD + 1:], bit, vdd, result["vdata"],
                                     lead=stimulus.LEAD)
    model_lone = measure.rising_crossings(synthetic["time"], synthetic["vin"], vdd / 2)[0]

    figure, axes = plt.subplots(2, 1, figsize=(9, 4.2), sharex=True)
    for panel, (time, vout, origin, title) in zip(axes, [
            (data["time"], data["vout"], lone, "transistors, signoff pattern bench"),
            (synthetic["time"], synthetic["vout"], model_lone, "model, bursts superposed")]):
        window = measure.span(time, origin - bit, origin + shown * bit)
        panel.plot((time[window] - origin) * 1e9, vout[window] * 1e3, lw=0.5)
        panel.set_ylabel("feed (mV)")
        panel.set_title(title, fontsize=9)
        panel.grid(alpha=0.3)
    axes[-1].set_xlabel("time after the lone one's din edge (ns)")
    finish(figure, "250 Mb/s return-to-zero PRBS7 pattern, tt", label, png)


def psd_plot(spec, png, label):
    low, _ = fitted_burst(spec, "tt")
    high, _ = fitted_burst(spec, "tt", "burst_high")
    streams = (("on-off, pol low", model.on_off(low)), ("scrambled, pol from its own PRBS", model.scrambled(low, high)))
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axes, (title, symbols) in zip(panels, streams):
        for rate, colour in zip(model.RATES, ("C0", "C1")):
            spectrum = model.emission_spectrum(symbols, rate, 0.0, 10e9, step=5e6)
            axes.plot(spectrum["frequency"] / 1e9, spectrum["continuous"], lw=0.8, color=colour,
                      label=f"{rate / 1e6:.0f} Mb/s")
            # lines that lift their 1 MHz by less than 0.1 dB are left unmarked
            shown = spectrum["line_total"] - spectrum["line_under"] > 0.1
            axes.vlines(spectrum["line_frequency"][shown] / 1e9, spectrum["line_under"][shown],
                        spectrum["line_total"][shown], lw=0.6, color=colour)
            axes.plot(spectrum["line_frequency"][shown] / 1e9, spectrum["line_total"][shown], ".", ms=3, color=colour)
        axes.axhline(model.LIMIT_DBM_MHZ, color="C3", lw=0.8, ls="--", label="-41.3 dBm/MHz")
        for edge in model.BAND:
            axes.axvline(edge / 1e9, color="grey", lw=0.6)
        axes.set_xlim(0, 10)
        axes.set_ylim(-90, -10)
        axes.set_xlabel("frequency (GHz)")
        axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("PSD at the feed (dBm/MHz)")
    panels[0].legend(fontsize=8)
    finish(figure, "PRBS into 100 ohm, closed form from the model at tt, antenna gain and feed loss left out",
           label, png)


PLOTS = {"burst": burst_plot, "corners": corners_plot, "pattern": pattern_plot, "psd": psd_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guiska.plots")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("png")
    parser.add_argument("--spec", type=Path, default=ROOT / "build" / "signoff" / "guiska" / "spec")
    parser.add_argument("--label", required=True)
    arguments = parser.parse_args(argv)
    try:
        PLOTS[arguments.plot](arguments.spec, arguments.png, arguments.label)
    except (PlotError, measure.RecordError, model.EmissionError, OSError, KeyError) as error:
        print(f"guiska.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
