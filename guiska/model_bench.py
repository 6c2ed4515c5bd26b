import argparse
import json
import sys

from guiska import measure, model, spice
from guiska.measure import RecordError
from guiska.spice import ROOT, SpiceError

TRIM_CODES = ("00", "01", "10", "11")


def with_trim(body, code, vdd):
    # the trim sources of the feed are altered before the analysis, so the deck itself stays the bench's
    if code is None:
        return body
    lines = body.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise SpiceError("the bench deck has no .control block to set the trim code in") from None
    levels = [f"alter vtrim{pin} dc = {vdd if bit == '1' else 0}" for pin, bit in enumerate(code)]
    return "\n".join(lines[:start + 1] + levels + lines[start + 1:]) + "\n"


def lone_burst(setup, code):
    body = with_trim(spice.bench_body(ROOT / "benches" / "burst.sp"), code, setup.vdd)
    spice.run(setup, "lone", "guiska lone burst for the model fit", body)
    return measure.read_record(setup.folder / "burst.txt", ("vout", "vin"))


def transistor_train(setup, code):
    body = with_trim(spice.bench_body(ROOT / "benches" / "train.sp"), code, setup.vdd)
    spice.run(setup, "reference", "guiska burst train at 100 MHz, the model's reference", body)
    record = measure.read_record(setup.folder / "train.txt", ("vout", "vin", "isup"))
    return measure.measure_train(record, setup.vdd)


def run(setup, reference, code, jitter_estimate=True):
    burst, misfit = model.fit(lone_burst(setup, code), setup.vdd)
    figures = model.figures(burst, misfit, setup.vdd, setup.vdata)

    if code is None and jitter_estimate:
        from guiska import jitter
        figures.update(jitter.estimate(setup))

    # the 100 MHz train of the transistors is run apart from the fit, which never sees it
    if reference == "always" or (reference == "tt" and setup.corner == "tt"):
        train = transistor_train(setup, code)
        for name in ("bw10_ghz", "f_low_ghz", "f_high_ghz", "f_peak_ghz", "amp_mvpp"):
            figures[f"train_{name}"] = train[name]
        figures["bw10_error_pct"] = model.agreement(figures["bw10_ghz"], train["bw10_ghz"])

    result = {"corner": setup.corner, "vdd": setup.vdd, "vdata": setup.vdata, "trim": code or "10",
              "burst": model.parameters(burst), "figures": {name: float(value) for name, value in figures.items()}}
    (setup.folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guiska.model_bench")
    parser.add_argument("--reference", choices=["tt", "always", "never"], default="tt")
    parser.add_argument("--trim", choices=TRIM_CODES)
    parser.add_argument("--no-jitter", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        setup = spice.Setup.from_environment()
        figures = run(setup, arguments.reference, arguments.trim, not arguments.no_jitter)
        lines = [measure.format_figure(name, value) for name, value in figures.items()]
    except (SpiceError, RecordError, OSError, ValueError) as error:
        print(f"guiska.model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
