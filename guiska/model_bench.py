import argparse
import json
import re
import sys

from guiska import measure, model, spice
from guiska.measure import RecordError
from guiska.spice import ROOT, SpiceError

TRIM_CODES = ("00", "01", "10", "11")


def before_analysis(body, levels, what):
    # sources are altered at the top of .control, so the deck itself stays the bench's
    lines = body.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise SpiceError(f"the bench deck has no .control block to set {what} in") from None
    return "\n".join(lines[:start + 1] + levels + lines[start + 1:]) + "\n"


def with_trim(body, code, vdd):
    if code is None:
        return body
    levels = [f"alter vtrim{pin} dc = {vdd if bit == '1' else 0}" for pin, bit in enumerate(code)]
    return before_analysis(body, levels, "the trim code")


def with_pol_high(body, vdd):
    # the pol-high record gets its own file, so the pol-low one is kept beside it
    if not re.search(r"^\s*vpol\s", body, re.IGNORECASE | re.MULTILINE):
        raise SpiceError("the bench deck has no vpol source to hold pol high")
    if body.count("wrdata burst.txt") != 1:
        raise SpiceError("the bench deck does not write its record to burst.txt exactly once")
    body = body.replace("wrdata burst.txt", "wrdata burst_high.txt")
    return before_analysis(body, [f"alter vpol dc = {vdd}"], "pol")


def lone_burst(setup, code, pol_high=False):
    body = with_trim(spice.bench_body(ROOT / "benches" / "burst.sp"), code, setup.vdd)
    name, title, record = "lone", "guiska lone burst for the model fit", "burst.txt"
    if pol_high:
        body = with_pol_high(body, setup.vdd)
        name, title, record = "lone_high", "guiska lone burst with pol high for the model fit", "burst_high.txt"

    # a record left by an earlier run must not stand in for one that ngspice failed to write
    (setup.folder / record).unlink(missing_ok=True)
    spice.run(setup, name, title, body)
    return measure.read_record(setup.folder / record, ("vout", "vin"))


def transistor_train(setup, code):
    body = with_trim(spice.bench_body(ROOT / "benches" / "train.sp"), code, setup.vdd)
    spice.run(setup, "reference", "guiska burst train at 100 MHz, the model's reference", body)
    record = measure.read_record(setup.folder / "train.txt", ("vout", "vin", "isup"))
    return measure.measure_train(record, setup.vdd)


def run(setup, reference, code, jitter_estimate=True):
    burst, misfit = model.fit(lone_burst(setup, code), setup.vdd)
    high, high_misfit = model.fit(lone_burst(setup, code, pol_high=True), setup.vdd)
    figures = model.figures(burst, misfit, setup.vdd, setup.vdata)
    figures.update(model.polarity_figures(burst, high, high_misfit))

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
              "burst": model.parameters(burst), "burst_high": model.parameters(high),
              "figures": {name: float(value) for name, value in figures.items()}}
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
