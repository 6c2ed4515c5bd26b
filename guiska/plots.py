import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from guiska import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guiska.plots")
    parser.add_argument("record")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", default="schematic, tt")
    arguments = parser.parse_args(argv)

    try:
        data = measure.resample(measure.read_record(arguments.record, ("vout", "vin")))
    except measure.RecordError as error:
        print(f"guiska.plots: {error}", file=sys.stderr)
        return 1
    time = data["time"]
    edges = measure.rising_crossings(time, data["vin"], arguments.vdd / 2)
    if len(edges) < 2:
        print("guiska.plots: the record holds fewer than two rising din edges", file=sys.stderr)
        return 1
    start = edges[-1]
    period = edges[-1] - edges[-2]
    window = measure.span(time, start - 0.5e-9, start + 4e-9)

    # last whole period, zero-padded to 10 MHz bins as in the bandwidth figure
    judged = measure.span(time, start, start + period)
    values = data["vout"][judged] - np.mean(data["vout"][judged])
    length = int(round(1 / (measure.BIN * measure.STEP)))
    power = np.abs(np.fft.rfft(values, length)) ** 2
    frequency = np.fft.rfftfreq(length, measure.STEP)
    level = 10 * np.log10(power / power.max() + 1e-30)

    figure, (wave, spectrum) = plt.subplots(1, 2, figsize=(9, 3.2))
    wave.plot((time[window] - start) * 1e9, data["vout"][window] * 1e3, lw=0.8)
    wave.set_xlabel("time after din at vdd/2 (ns)")
    wave.set_ylabel("feed voltage (mV, differential)")
    wave.grid(alpha=0.3)
    spectrum.plot(frequency / 1e9, level, lw=0.8)
    spectrum.axhline(-10, color="grey", lw=0.6, ls="--")
    for edge in (3.1, 5.0):
        spectrum.axvline(edge, color="grey", lw=0.6)
    spectrum.set_xlim(0, 10)
    spectrum.set_ylim(-40, 2)
    spectrum.set_xlabel("frequency (GHz)")
    spectrum.set_ylabel("power (dB, last period)")
    spectrum.grid(alpha=0.3)
    figure.suptitle(f"Guiska burst at 100 MHz ({arguments.label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=90)
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
