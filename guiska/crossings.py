import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT = ROOT / "signoff" / "guiska.toml"
LIMITS = ROOT / "signoff" / "guiska.limits.toml"
NAME = "guiska_crossings"
OUTPUTS = ROOT / "build" / "crossings"
RUNS = ROOT / "build" / "signoff"
DOCUMENT = ROOT / "doc" / "crossings.rst"
PARAMS = {"vdata": 1.8}


class CrossingError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typical"
    locked: bool = False


CROSSINGS = [
    Corner("cross1", "fs", 1.62, 85, "high"),
    Corner("cross2", "fs", 1.98, 85, "high"),
    Corner("cross3", "ff", 1.62, 85, "high"),
    Corner("cross4", "ff", 1.98, 85, "high"),
    Corner("cross5", "tt", 1.62, 85, "high"),
    Corner("cross6", "tt", 1.98, 85, "high"),
    Corner("cross7", "ff", 1.98, -20, "low"),
    Corner("cross8", "ff", 1.62, -20, "high"),
    Corner("cross9", "ss", 1.98, -20, "low"),
    Corner("cross10", "ss", 1.62, 85, "low"),
    Corner("cross11", "sf", 1.62, -20, "typical"),
    # the rest of every supply, temperature and passives combination at ff and fs
    Corner("cross12", "ff", 1.62, -20, "low"),
    Corner("cross13", "ff", 1.62, 85, "low"),
    Corner("cross14", "ff", 1.98, -20, "high"),
    Corner("cross15", "fs", 1.62, -20, "low"),
    Corner("cross16", "fs", 1.62, -20, "high"),
    Corner("cross17", "fs", 1.62, 85, "low"),
    Corner("cross18", "fs", 1.98, -20, "low"),
    Corner("cross19", "fs", 1.98, -20, "high"),
    Corner("cross20", "fs", 1.98, 85, "low"),
    # idle current at 85 C at the process corners and supplies not met above
    Corner("cross21", "ss", 1.98, 85, "high"),
    Corner("cross22", "sf", 1.62, 85, "typical"),
    Corner("cross23", "sf", 1.98, 85, "typical"),
]

# bench, what it holds, figures in table order
BENCHES = {
    "train": ("whole circuit, eight bursts at 100 MHz",
              ["amp_mvpp", "peak_delay_ns", "bw10_ghz", "f_low_ghz", "f_high_ghz", "wrong_periods", "energy_pj"]),
    "burst": ("core, one lone burst",
              ["amp_mvpp", "peak_delay_ns", "growth_efolds", "decay10_ns", "tail_peak_ma"]),
    "schmitt": ("Schmitt trigger block with its load",
                ["tpd_rise_ps", "tpd_fall_ps", "sb_peak", "vth_up", "vth_down", "idle_low_ua", "idle_high_ua"]),
    "tank_ac": ("tank block at mid code (trim10)",
                ["f0_ghz_trim10", "q_loaded_trim10"]),
    "idle": ("whole circuit, din held low, then high",
             ["low_ua", "high_ua"]),
    "idle_pol": ("whole circuit with pol high, din held low, then high",
                 ["low_ua", "high_ua"]),
    "inversion": ("whole circuit, a lone burst with pol low and one with pol high",
                  ["correlation", "delay_difference_ps", "amplitude_ratio", "high_mvpp", "high_peak_delay_ns",
                   "high_bandwidth_ghz", "high_f_low_ghz", "high_f_high_ghz"]),
}

FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=\S+(, [A-Za-z_]\w*=\S+)*( and \d+ more)?$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
RUN_HEADER = re.compile(r"^\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C(?:, res (\w+), cap (\w+))?\s*$")
AGREEMENT = 1e-4


# corners

def locked_corners(limits):
    corners = []
    for entry in limits.get("corner", []):
        res = entry.get("res", "typical")
        if entry.get("cap", "typical") != res:
            raise CrossingError(f"locked corner {entry['name']} splits resistors and capacitors")
        corners.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], res, locked=True))
    if not corners:
        raise CrossingError("the limits file holds no corners")
    return corners


def corner_entry(corner):
    entry = {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    if corner.passives != "typical":
        entry["res"] = corner.passives
        entry["cap"] = corner.passives
    entry["params"] = dict(PARAMS)
    return entry


def locked_match(crossing, locked):
    # a locked corner that differs in supply or temperature alone can carry the crossing as an at = {...} row
    candidates = []
    for corner in locked:
        if (corner.process, corner.passives) != (crossing.process, crossing.passives):
            continue
        changes = []
        if corner.vdd != crossing.vdd:
            changes.append(f"{crossing.vdd:.2f} V")
        if corner.temp != crossing.temp:
            changes.append(f"{number(crossing.temp)} C")
        candidates.append((len(changes), corner.name, changes))
    if not candidates:
        return "none"
    _, name, changes = min(candidates, key=lambda candidate: candidate[0])
    if not changes:
        return f"same as {name}"
    return f"{name} at " + " and ".join(changes)


# configuration

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"')
        return f'"{escaped}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} to TOML")


def toml_table(header, table):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines)


def is_table_array(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def crossing_config(project, limits, crossings, name=NAME, generator="guiska/crossings.py for make crossings"):
    # the locked file's corners cannot be overridden, so its settings and corners are copied and it is not included
    merged = {key: value for key, value in limits.items() if key not in ("corner", "spec")}
    merged.update({key: value for key, value in project.items() if key not in ("include", "name", "spec", "fault")})
    merged["name"] = name
    merged["corner"] = [corner_entry(corner) for corner in crossings] + list(limits.get("corner", []))
    if "bench" not in merged or "library" not in merged:
        raise CrossingError("the project configuration has no [library] or no [[bench]]")

    scalars = {key: value for key, value in merged.items()
               if not isinstance(value, dict) and not is_table_array(value)}
    blocks = [toml_table(f"# generated by {generator}; do not edit", scalars)]
    for key, value in merged.items():
        if isinstance(value, dict):
            blocks.append(toml_table(f"[{key}]", value))
    for key, value in merged.items():
        if is_table_array(value):
            blocks += [toml_table(f"[[{key}]]", item) for item in value]
    return "\n\n".join(blocks) + "\n"


# limits

@dataclass
class Limit:
    row: str
    figure: str
    least: float | None
    greatest: float | None
    corners: list = field(default_factory=list)


def read_limits(documents):
    limits = []
    for document in documents:
        for row in document.get("spec", []):
            if row.get("stretch") or ("min" not in row and "max" not in row):
                continue
            limits.append(Limit(row["name"], row["figure"], row.get("min"), row.get("max"), row.get("corners", [])))
    return limits


def misses(figure, value, limits):
    found = []
    for limit in limits:
        if limit.figure != figure:
            continue
        if limit.least is not None and value < limit.least:
            found.append(f"below {limit.least:g}")
        if limit.greatest is not None and value > limit.greatest:
            found.append(f"above {limit.greatest:g}")
    return sorted(set(found))


# run results

def sim_status(text, bench):
    # signoff sim prints one line a corner: its figures, or why the run was voided
    pattern = re.compile(rf"^{re.escape(bench)} (\S+): (.*)$")
    status = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            corner, rest = match.groups()
            status[corner] = None if FIGURE_LIST.match(rest) else rest
    return status


def read_printed(paths):
    printed = {}
    for path in paths:
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            printed.setdefault(name, []).append(value)
    return printed


def pick(name, values):
    # a name printed twice (meas, then echo) must agree to the echo's rounding
    if any(not math.isfinite(value) for value in values):
        raise CrossingError(f"{name} is not a number")
    low, high = min(values), max(values)
    if high - low > AGREEMENT * max(abs(low), abs(high)):
        raise CrossingError(f"{name} printed as both {low:g} and {high:g}")
    return values[-1]


def check_header(run_deck, corner):
    if not run_deck.is_file():
        raise CrossingError("the run left no run.sp")
    lines = run_deck.read_text(errors="replace").splitlines()
    match = RUN_HEADER.match(lines[0] if lines else "")
    if not match:
        raise CrossingError("the run deck does not state its corner")
    process, vdd, temp, res, cap = match.groups()
    seen = (process, float(vdd), float(temp), res or "typical", cap or "typical")
    wanted = (corner.process, float(corner.vdd), float(corner.temp), corner.passives, corner.passives)
    if seen != wanted:
        raise CrossingError(f"ran at {seen} instead of {wanted}")


@dataclass
class Result:
    values: dict
    failure: str | None = None


def bench_results(bench, corners, outputs, runs):
    figures = BENCHES[bench][1]
    output = outputs / f"{bench}.out"
    folder = runs / f"{NAME}.sim.{bench}" / "spec"
    if not output.is_file():
        return {corner.name: Result({}, "signoff sim was not run") for corner in corners}
    if not (folder / "values.csv").is_file():
        return {corner.name: Result({}, "signoff sim left no spec/values.csv") for corner in corners}
    with open(folder / "values.csv", newline="") as handle:
        header = next(csv.reader(handle), None)
    if not header or header[:3] != ["row", "where", "value"]:
        return {corner.name: Result({}, "spec/values.csv is garbled") for corner in corners}

    status = sim_status(output.read_text(errors="replace"), bench)
    results = {}
    for corner in corners:
        if corner.name not in status:
            results[corner.name] = Result({}, "signoff sim printed nothing for this corner")
            continue
        if status[corner.name] is not None:
            results[corner.name] = Result({}, status[corner.name])
            continue
        run = folder / bench / corner.name
        try:
            check_header(run / "run.sp", corner)
        except CrossingError as error:
            results[corner.name] = Result({}, str(error))
            continue
        printed = read_printed([run / "run.log", run / "post.log"])
        values, problems = {}, []
        for name in figures:
            if name not in printed:
                problems.append(f"{name} was not printed")
                continue
            try:
                values[name] = pick(name, printed[name])
            except CrossingError as error:
                problems.append(str(error))
        results[corner.name] = Result(values, "; ".join(problems) or None)
    return results


# document

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:#.3g}".rstrip(".")


def cell(result, bench, figure, limits):
    if figure not in result.values:
        return "failed"
    value = result.values[figure]
    marks = misses(f"{bench}.{figure}", value, limits)
    if marks:
        return f"**{number(value)}** " + ", ".join(marks)
    return number(value)


def simple_table(header, rows):
    widths = [max(len(str(line[index])) for line in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    head = "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip()
    return "\n".join([rule, head, rule, *body, rule])


def corner_table(corners):
    locked = [corner for corner in corners if corner.locked]
    rows = []
    for corner in corners:
        match = "" if corner.locked else locked_match(corner, locked)
        rows.append([corner.name, "locked" if corner.locked else "crossing", corner.process,
                     f"{corner.vdd:.2f}", number(corner.temp), corner.passives, match])
    return simple_table(["Corner", "Set", "Process", "Supply (V)", "Temperature (C)", "Passives",
                         "Locked corner"], rows)


def limit_table(limits):
    shown = {figure for bench, (_, figures) in BENCHES.items() for figure in (f"{bench}.{name}" for name in figures)}
    rows = []
    for limit in limits:
        if limit.figure not in shown:
            continue
        bounds = []
        if limit.least is not None:
            bounds.append(f"at least {limit.least:g}")
        if limit.greatest is not None:
            bounds.append(f"at most {limit.greatest:g}")
        held = ", ".join(limit.corners) if limit.corners else "every corner"
        rows.append([limit.figure, limit.row, " and ".join(bounds), held])
    return simple_table(["Figure", "Row", "Limit", "Held at"], rows)


def bench_section(bench, corners, results, limits):
    text, figures = BENCHES[bench]
    rows = []
    for corner in corners:
        result = results[corner.name]
        rows.append([corner.name] + [cell(result, bench, figure, limits) for figure in figures])
    table = simple_table(["Corner", *figures], rows)
    return f"{bench}\n{'-' * len(bench)}\n\nThe {bench} bench holds the {text}.\n\n{table}\n"


def document(corners, results, limits, drawn=(), cells=()):
    crossings = [corner for corner in corners if not corner.locked]
    locked = [corner for corner in corners if corner.locked]
    failures = [(bench, corner.name, results[bench][corner.name].failure)
                for bench in BENCHES for corner in corners if results[bench][corner.name].failure]

    if "guiska_macro" in drawn:
        source = ("the whole macro (guiska_macro) extracted from its layout (capacitance only), and the block "
                  "benches on their own blocks extracted")
    elif drawn and cells and set(cells) <= set(drawn):
        source = (f"every block ({', '.join(sorted(drawn))}) extracted from its layout (capacitance only) "
                  "and the wires between the blocks estimated in the top level")
    elif drawn:
        source = (f"{', '.join(sorted(drawn))} extracted from its layout (capacitance only) and the other blocks "
                  "from the schematic with estimated wire loads")
    else:
        source = "the schematic, with estimated wire loads"
    parts = [
        ".. Generated by guiska/crossings.py (make crossings). Do not edit; run make crossings again.\n"
        f".. Every figure below is from {source}.\n",
        "Crossings\n=========\n",
        f"The locked corners ({', '.join(corner.name for corner in locked)}) leave out most crossings of the "
        "specified supply (1.62 to 1.98 V), temperature (-20 to 85 C), process corner and resistor and capacitor "
        f"corner. The {len(crossings)} crossings below were run once with the shortest bench of each block and "
        f"the 100 MHz train. Every figure is from {source}, with no mismatch and din "
        f"at 1.8 V at every supply. The {len(locked)} locked corners were run with the same benches for comparison.\n",
        "Each bench was simulated with ``signoff sim build/crossings/guiska_crossings.toml BENCH --corner ... "
        "--samples 0`` on a configuration written from the project's library and benches with these corners "
        "in place of the locked ones. The sign-off itself was not run on it.\n",
        "Corners\n-------\n",
        "Passives is the corner of the resistors and capacitors together. The last column names a locked corner "
        "with the same process and passives that differs from the crossing in supply or temperature alone, so that "
        "a row missed at the crossing can be held at that corner with ``at = {vdd = ...}`` or ``at = {temp = ...}``. "
        "Where it says none, a miss belongs in signoff/pending with its figure.\n",
        corner_table(corners) + "\n",
        "Limits\n------\n",
        "A figure in bold misses a row of the specification's limits, with the bound that it misses. Every row "
        "that is not a stretch row is applied at every corner, including rows that the sign-off holds at named "
        "corners only.\n",
        limit_table(limits) + "\n",
    ]
    parts += [bench_section(bench, corners, results[bench], limits) for bench in BENCHES]

    parts.append("Failed runs\n-----------\n")
    if failures:
        parts.append("A run that failed shows as failed in its table.\n")
        parts.append(simple_table(["Bench", "Corner", "Reason"],
                                  [[bench, name, reason] for bench, name, reason in failures]) + "\n")
    else:
        parts.append("Every run finished and printed every figure of its table.\n")
    return "\n".join(parts), failures


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guiska.crossings")
    parser.add_argument("step", choices=["config", "corners", "benches", "table"])
    parser.add_argument("--outputs", type=Path, default=OUTPUTS)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    arguments = parser.parse_args(argv)

    try:
        limits_file = tomllib.loads(LIMITS.read_text())
        project_file = tomllib.loads(PROJECT.read_text())
        corners = CROSSINGS + locked_corners(limits_file)
        if arguments.step == "config":
            arguments.outputs.mkdir(parents=True, exist_ok=True)
            (arguments.outputs / f"{NAME}.toml").write_text(crossing_config(project_file, limits_file, CROSSINGS))
        elif arguments.step == "corners":
            print(",".join(corner.name for corner in corners))
        elif arguments.step == "benches":
            print(" ".join(BENCHES))
        else:
            limits = read_limits([limits_file, project_file])
            results = {bench: bench_results(bench, corners, arguments.outputs, arguments.runs) for bench in BENCHES}
            drawn = [entry["name"] for entry in project_file.get("cell", []) if entry.get("layout")]
            cells = project_file.get("library", {}).get("cells", [])
            text, failures = document(corners, results, limits, drawn, cells)
            arguments.document.write_text(text)
            for bench, name, reason in failures:
                print(f"guiska.crossings: {bench} at {name} failed: {reason}", file=sys.stderr)
            if failures:
                return 1
    except (CrossingError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"guiska.crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
