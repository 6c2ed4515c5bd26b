import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from guiska import crossings
from guiska.crossings import CrossingError, simple_table

ROOT = crossings.ROOT
RUNS = ROOT / "build" / "signoff"
CODES = ("00", "01", "10", "11")

# configuration name, output folder, document
SETS = {
    "spread": ("guiska_spread", ROOT / "build" / "spread", ROOT / "doc" / "spread.rst"),
    "trim": ("guiska_trim", ROOT / "build" / "trim", None),
}


def bench_names(kind):
    if kind == "spread":
        return ["model"]
    return [f"model_trim{code}" for code in CODES]


def model_benches(project, kind):
    matches = [bench for bench in project.get("bench", []) if bench.get("name") == "model"]
    if len(matches) != 1:
        raise CrossingError("the project configuration has no single model bench")
    benches = []
    for name in bench_names(kind):
        bench = dict(matches[0])
        bench["name"] = name
        # the jitter estimate stays with the locked corners, because at three cold crossings the noise
        # point's operating point falls to sb low
        options = "--reference always --no-jitter"
        if kind == "trim":
            options = f"--reference always --trim {name[-2:]}"
        bench["command"] = f"python3 -m guiska.model_bench {options}"
        benches.append(bench)
    return benches


def config(kind, project, limits):
    name, _, _ = SETS[kind]
    changed = dict(project)
    changed["bench"] = model_benches(project, kind)
    extra = crossings.CROSSINGS if kind == "spread" else []
    return crossings.crossing_config(changed, limits, extra, name, f"guiska/spread.py for make {kind}")


def corners(kind, limits):
    if kind == "trim":
        return [corner for corner in crossings.locked_corners(limits) if corner.name == "tt"]
    return crossings.CROSSINGS + crossings.locked_corners(limits)


# results

def read_result(runs, config_name, bench, corner, outputs):
    output = outputs / f"{bench}.out"
    if not output.is_file():
        return None, "signoff sim was not run"
    status = crossings.sim_status(output.read_text(errors="replace"), bench)
    if corner.name not in status:
        return None, "signoff sim printed nothing for this corner"
    if status[corner.name] is not None:
        return None, status[corner.name]
    path = runs / f"{config_name}.sim.{bench}" / "spec" / bench / corner.name / "model.json"
    try:
        result = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        return None, f"model.json unreadable: {error}"
    if result.get("corner") != corner.name or not math.isclose(result.get("vdd", 0), corner.vdd):
        return None, "model.json belongs to another corner"
    figures = result.get("figures", {})
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in figures.values()):
        return None, "model.json holds a figure that is not a number"
    return figures, None


def value(figures, name, digits=3):
    if figures is None or name not in figures:
        return "failed"
    return f"{figures[name]:.{digits}f}"


def band(figures):
    if figures is None or "f_low_ghz" not in figures:
        return "failed"
    return f"{figures['f_low_ghz']:.2f} to {figures['f_high_ghz']:.2f}"


def failure_table(failures):
    if not failures:
        return "Every run finished and printed every figure.\n"
    rows = [[name, reason] for name, reason in failures]
    return "A run that failed shows as failed in the tables.\n\n" + simple_table(["Run", "Reason"], rows) + "\n"


def spread_document(corner_list, results, drawn, run):
    if "guiska_macro" in drawn:
        source = "the whole macro (guiska_macro) extracted from its layout (capacitance only)"
    else:
        source = (f"{', '.join(drawn)} extracted from its layout (capacitance only), the Schmitt trigger and tank "
                  "from the schematic")
    fit_rows, figure_rows, failures = [], [], []
    for corner in corner_list:
        figures, failure = results[corner.name]
        if failure:
            failures.append((corner.name, failure))
        set_name = "locked" if corner.locked else "crossing"
        fit_rows.append([corner.name, set_name, value(figures, "f0_ghz"), value(figures, "tr_ns"),
                         value(figures, "td_ns"), value(figures, "a_mv", 1), value(figures, "t0_ns"),
                         value(figures, "fit_rms_pct", 1)])
        figure_rows.append([corner.name, band(figures), value(figures, "bw10_ghz"), value(figures, "train_bw10_ghz"),
                            value(figures, "bw10_error_pct", 1), value(figures, "amp_mvpp", 0),
                            value(figures, "train_amp_mvpp", 0), value(figures, "pattern_ones_min_rel", 2),
                            value(figures, "pattern_zeros_max_rel", 3), value(figures, "pattern500_ones_min_rel", 2),
                            value(figures, "pattern500_zeros_max_rel", 3)])
    parts = [
        f".. Generated by guiska/spread.py (make spread) from {run}. Do not edit; run make spread again.\n",
        "Spread over corners\n===================\n",
        f"The tables come from {run}. The burst model was fitted to the lone burst at each locked corner and "
        "at each crossing of the crossings table, and the 100 MHz train of the transistors was run at the same "
        "corner as its reference. "
        f"The simulations hold {source}, with no mismatch. They were run with "
        "``signoff sim build/spread/guiska_spread.toml model --corner ... --samples 0``, on a configuration "
        "written from the project's library and model bench with these corners in place of the locked ones. "
        "The sign-off itself was not run on it. The jitter estimate is left out here, because at the cold "
        "crossings cross8, cross9 and cross11 the operating point of its noise deck falls to sb low, which the "
        "bench refuses. It is printed at the locked corners by the sign-off's own model bench.\n",
        "Fit\n---\n",
        "The model is v(t) = A (exp(-t/td) - exp(-t/tr)) sin(2 pi f0 t + phi) from the onset t0 after din "
        "crosses half the supply, with A the envelope peak. The residual is the rms of the fit error over the "
        "record after the edge, relative to the record's own rms.\n",
        simple_table(["Corner", "Set", "f0 (GHz)", "tr (ns)", "td (ns)", "A (mV)", "t0 (ns)", "Residual (%)"],
                     fit_rows) + "\n",
        "Figures\n-------\n",
        "The band and bandwidths are those of the 100 MHz train, 10 dB below the spectral peak. Model figures "
        "come from the fitted burst (the band from its own Fourier transform, the patterns from PRBS9 bursts "
        "superposed at 250 and 500 Mb/s), transistor figures from the train. The agreement is the difference "
        "of the two 10-dB bandwidths relative to the transistors'.\n",
        simple_table(["Corner", "Model band (GHz)", "Model bw10 (GHz)", "Train bw10 (GHz)", "Agreement (%)",
                      "Model (mV pp)", "Train (mV pp)", "250 ones", "250 zeros", "500 ones", "500 zeros"],
                     figure_rows) + "\n",
        "Failed runs\n-----------\n",
        failure_table(failures),
    ]
    return "\n".join(parts), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guiska.spread")
    parser.add_argument("kind", choices=sorted(SETS))
    parser.add_argument("step", choices=["config", "corners", "benches", "table"])
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--run", default="make spread", help="the run that made the figures, as the document names it")
    arguments = parser.parse_args(argv)
    name, outputs, document = SETS[arguments.kind]

    try:
        limits = tomllib.loads(crossings.LIMITS.read_text())
        project = tomllib.loads(crossings.PROJECT.read_text())
        corner_list = corners(arguments.kind, limits)
        drawn = sorted(entry["name"] for entry in project.get("cell", []) if entry.get("layout"))
        if arguments.step == "config":
            outputs.mkdir(parents=True, exist_ok=True)
            (outputs / f"{name}.toml").write_text(config(arguments.kind, project, limits))
        elif arguments.step == "corners":
            print(",".join(corner.name for corner in corner_list))
        elif arguments.step == "benches":
            print(" ".join(bench_names(arguments.kind)))
        else:
            if arguments.kind == "spread":
                results = {corner.name: read_result(arguments.runs, name, "model", corner, outputs)
                           for corner in corner_list}
                text, failures = spread_document(corner_list, results, drawn, arguments.run)
                document.write_text(text)
            else:
                # the trim table itself is written by guiska.datasheet; here the runs are only checked
                failures = []
                for code in CODES:
                    _, failure = read_result(arguments.runs, name, f"model_trim{code}", corner_list[0], outputs)
                    if failure:
                        failures.append((f"trim{code}", failure))
            for run, reason in failures:
                print(f"guiska.spread: {run} failed: {reason}", file=sys.stderr)
            if failures:
                return 1
    except (CrossingError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"guiska.spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
