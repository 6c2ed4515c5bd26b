import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

from guiska.crossings import simple_table
from guiska.model import STREAM_TOP

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
LEF = ROOT / "build" / "lef" / "guiska_macro.lef"
TABLES = ROOT / "doc" / "tables"
CODES = ("00", "01", "10", "11")
CONFIGS = {
    "guiska": [ROOT / "signoff" / "guiska.limits.toml", ROOT / "signoff" / "guiska.toml"],
    "guiska_core": [ROOT / "signoff" / "guiska_core.limits.toml", ROOT / "signoff" / "guiska_core.toml"],
    "guiska_schmitt": [ROOT / "signoff" / "guiska_schmitt.limits.toml", ROOT / "signoff" / "guiska_schmitt.toml"],
    "guiska_tank": [ROOT / "signoff" / "guiska_tank.limits.toml", ROOT / "signoff" / "guiska_tank.toml"],
    "guiska_macro": [ROOT / "signoff" / "guiska_macro.limits.toml", ROOT / "signoff" / "guiska_macro.toml"],
}
DRAWN = ("guiska_schmitt", "guiska_core", "guiska_tank", "guiska_macro")

# short names for the datasheet; a row missing here is shown by its own description
PARAMETERS = {
    "bandwidth": "10-dB bandwidth, 100 MHz train",
    "bandwidth_stretch": "10-dB bandwidth, 100 MHz train (stretch)",
    "band_low": "lower 10-dB band edge",
    "band_high": "upper 10-dB band edge",
    "amplitude": "feed amplitude, smallest burst",
    "peak_delay": "din to envelope peak, latest burst",
    "pattern_ones": "smallest one at 250 Mb/s, relative",
    "pattern_zeros": "largest zero at 250 Mb/s, relative",
    "pattern500_ones": "smallest one at 500 Mb/s, relative (stretch)",
    "pattern500_zeros": "largest zero at 500 Mb/s, relative (stretch)",
    "energy": "supply energy per burst at 100 MHz",
    "idle_low": "idle supply current, din low",
    "idle_high": "idle supply current, din high",
    "mismatch_amplitude": "lone-burst amplitude, 20 mismatch samples",
    "function_typical": "periods without exactly one burst, tt",
    "function": "periods without exactly one burst",
    "model_agreement": "model against transistor 10-dB bandwidth",
    "startup_growth": "envelope growth at the slow corners",
    "burst_decay": "din to envelope below 10% of its peak",
    "bandwidth_fs_high_supply": "10-dB bandwidth at fs_cross and 1.98 V",
    "device_voltage": "largest Vgs, Vgd or Vds of a 1.8 V MOSFET",
    "device_voltage_held": "largest Vgs, Vgd or Vds of a 1.8 V MOSFET, held at its best",
    "device_voltage_held_cold": "the same at ff_hot moved to -20 C, held at its best",
    "device_voltage_thick": "largest Vgs, Vgd or Vds of a thick-oxide MOSFET",
    "package_ones": "smallest one at 250 Mb/s through the package, relative",
    "package_zeros": "largest zero at 250 Mb/s through the package, relative",
    "package_amplitude": "smallest burst at 250 Mb/s through the package",
    "package_peak_delay": "din to envelope peak through the package, latest burst",
    "package_rail_droop": "rail droop at the block through the package",
    "package_device_voltage": "largest Vgs, Vgd or Vds of a 1.8 V MOSFET through the package",
    "supply_impedance": "rail impedance at the block through the package, 1 MHz to 1 GHz",
    "schmitt_hysteresis": "trigger hysteresis",
    "model_band_low": "lower 10-dB band edge of the model",
    "model_band_high": "upper 10-dB band edge of the model",
    "model_amplitude": "model amplitude",
    "model_scrambled_line": "highest line over the continuum, scrambled stream to 250 Mb/s, model",
    "inversion_correlation": "correlation of the pol-high with the pol-low burst",
    "inversion_delay": "peak-delay difference, pol high against pol low",
    "inversion_amplitude": "amplitude ratio, pol high over pol low",
    "pol_high_bandwidth": "10-dB bandwidth, lone pol-high burst",
    "pol_high_band_low": "lower 10-dB band edge, lone pol-high burst",
    "pol_high_band_high": "upper 10-dB band edge, lone pol-high burst",
    "pol_high_amplitude": "feed amplitude, lone pol-high burst",
    "pol_high_peak_delay": "din to envelope peak, lone pol-high burst",
    "package_polarity": "ones of wrong polarity at 250 Mb/s through the package, pol scrambled",
    "pol_high_idle_low": "idle supply current, din low, pol high",
    "pol_high_idle_high": "idle supply current, din high, pol high",
    "powerup_first_burst": "first burst after power-up, relative to the lone burst",
    "powerup_amplitude": "feed amplitude, first burst after power-up",
}
UNITS = {"mV": "mV pp"}
PACKAGE = ("rail_min_v", "rail_max_v", "burst_min_mvpp", "peak_delay_ns", "ones_min_rel", "zeros_max_rel",
           "polarity_correlation_min", "wrong_polarity", "vmax")
POWERUP = ("first_mvpp", "lone_mvpp", "first_rel", "carrier_shift_pct", "rail_v", "tap_v", "feed_v")
# a first burst counts as whole in the wake-up table with this share of the lone burst's amplitude and its
# carrier within this many per cent of the lone burst's
WHOLE = 0.9
WHOLE_CARRIER_PCT = 1.0
INVERSION = ("correlation", "phase_deg", "delay_difference_ps", "amplitude_ratio", "high_mvpp", "high_peak_delay_ns",
             "high_bandwidth_ghz", "high_f_low_ghz", "high_f_high_ghz")
# the same columns for each stream
EMISSION = {
    "on-off": ("psd100_dbm_mhz", "psd100_line_db", "psd250_dbm_mhz", "psd250_line_db", "emission_line_db",
               "emission_rate_mbps"),
    "scrambled": ("scrambled_psd100_dbm_mhz", "scrambled_psd100_line_db", "scrambled_psd250_dbm_mhz",
                  "scrambled_psd250_line_db", "scrambled_line_db", "scrambled_rate_mbps"),
}


class DatasheetError(ValueError):
    pass


# inputs

def read_rows(paths):
    rows = []
    for path in paths:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows.append(row)
    return rows


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"no {path}: run the sign-off first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for number, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise DatasheetError(f"{path} line {number}: {len(line)} fields")
            name, where, text, _, _ = line
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: {text!r} is not a number") from None
            values.setdefault(name, []).append((where, value))
    return values


def read_report(path):
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_model(path):
    try:
        result = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    figures = result.get("figures")
    if not isinstance(figures, dict) or not all(isinstance(value, (int, float)) for value in figures.values()):
        raise DatasheetError(f"{path}: no figures")
    return result


# formatting

def number(value):
    if value == 0:
        return "0"
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 0.1:
        return f"{value:.3g}"
    return f"{value:.2g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return " and ".join(parts)


def worst(row, measured):
    # the least value against a lower bound, the greatest against an upper one
    if not measured:
        return None
    if "min" in row:
        return min(measured, key=lambda item: item[1])
    return max(measured, key=lambda item: item[1])


def status(row, value):
    if value is None:
        return "not measured"
    missed = ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])
    text = "missed" if missed else "met"
    return f"{text} (stretch)" if row.get("stretch") else text


def source(row, config):
    # every block is drawn, so every transistor figure is from the extracted layout
    if row["figure"].startswith("model."):
        return "model"
    return "extracted layout"


def electrical_table(config, rows, values):
    lines = []
    for row in rows:
        if "min" not in row and "max" not in row:
            continue
        measured = values.get(row["name"], [])
        found = worst(row, measured)
        where, value = found if found else ("", None)
        if len(measured) > 1 and all(item[1] == value for item in measured):
            where = "every corner"
        unit = row.get("unit", "")
        if "amp" in row["figure"]:
            unit = UNITS.get(unit, unit)
        lines.append([PARAMETERS.get(row["name"], row.get("about", row["name"])), limit_text(row),
                      "" if value is None else number(value), unit, where, source(row, config),
                      status(row, value)])
    return simple_table(["Parameter", "Limit", "Worst", "Unit", "Corner", "Source", "Status"], lines)


def model_tables(runs, corners):
    fit_lines, stream_lines = [], []
    for corner in corners:
        figures = read_model(runs / "guiska" / "spec" / "model" / corner / "model.json")["figures"]

        def show(name, digits):
            return f"{figures[name]:.{digits}f}" if name in figures else ""

        fit_lines.append([corner, show("f0_ghz", 3), show("tr_ns", 3), show("td_ns", 3), show("a_mv", 1),
                          show("t0_ns", 3), f"{figures['f_low_ghz']:.2f} to {figures['f_high_ghz']:.2f}",
                          show("bw10_ghz", 3), show("amp_mvpp", 0), show("bw10_error_pct", 1)])
        stream_lines.append([corner, show("pattern_ones_min_rel", 2), show("pattern_zeros_max_rel", 4),
                             show("pattern500_ones_min_rel", 2), show("pattern500_zeros_max_rel", 3),
                             show("schmitt_vth_up", 3), show("jitter_estimate_fs", 1),
                             show("jitter_estimate_20mv_fs", 1)])
    fit = simple_table(["Corner", "f0 (GHz)", "tr (ns)", "td (ns)", "A (mV)", "t0 (ns)", "Band (GHz)", "bw10 (GHz)",
                        "Amplitude (mV pp)", "Agreement (%)"], fit_lines)
    stream = simple_table(["Corner", "250 ones", "250 zeros", "500 ones", "500 zeros", "Threshold (V)",
                           "Jitter (fs)", "Jitter, 20 mV (fs)"], stream_lines)
    return fit, stream


def emission_table(runs, corners):
    lines = []
    for corner in corners:
        path = runs / "guiska" / "spec" / "model" / corner / "model.json"
        figures = read_model(path)["figures"]
        for stream, names in EMISSION.items():
            missing = [name for name in names if name not in figures]
            if missing:
                raise DatasheetError(f"{path}: no {', '.join(missing)}, run the model bench again")
            if not all(math.isfinite(figures[name]) for name in names):
                raise DatasheetError(f"{path}: an emission figure of the {stream} stream is not finite")
            cells = [f"{figures[name]:.1f}" for name in names]
            if stream == "scrambled" and figures[names[-1]] >= STREAM_TOP / 1e6:
                cells[-1] = f"at least {STREAM_TOP / 1e6:.0f}"
            lines.append([corner, stream] + cells)
    caption = ("The figures of each corner come from the model fitted to the lone bursts of the extracted layout at "
               "that corner, with pol low and with pol high, for a PRBS into the 100 ohm feed in closed form with no "
               "window. The on-off stream keys din by the PRBS with pol held low. The scrambled stream takes pol from "
               "a second, independent PRBS, so each one is the pol-low or the pol-high burst at even odds. The peak "
               "is taken in 1 MHz over the 3.1 to 5.0 GHz band with the lines. A line column gives the line of "
               "highest power in the band, as its height over the continuous spectrum in the same 1 MHz, and the "
               "column to 250 Mb/s gives the highest of these over every rate from 2 to 250 Mb/s in 1 Mb/s steps. "
               "The compliant rate is the highest at which the peak stays under -41.3 dBm/MHz (47 CFR 15.517). It is "
               "searched up to 500 Mb/s for the on-off stream and up to 250 Mb/s for the scrambled stream, where "
               "\"at least 250\" means the search ended at its top and not at the limit. The antenna gain and the "
               "feed loss are left out.\n\n")
    table = simple_table(["Corner", "Stream", "Peak, 100 Mb/s (dBm/MHz)", "Line, 100 Mb/s (dB)",
                          "Peak, 250 Mb/s (dBm/MHz)", "Line, 250 Mb/s (dB)", "Line, to 250 Mb/s (dB)",
                          "Compliant rate (Mb/s)"], lines)
    return caption + table


def printed_figures(path, names):
    figures = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for line in lines:
        name, equals, text = line.partition(" = ")
        if equals and name in names:
            try:
                figures[name] = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: {line!r} holds no number") from None
            if not math.isfinite(figures[name]):
                raise DatasheetError(f"{path}: {line!r} is not finite")
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def bench_table(runs, corners, bench, names, headers, cells):
    # one line a corner from the bench's printed figures in the sign-off run, of which only some are rows
    lines = []
    for corner in corners:
        figures = printed_figures(runs / "guiska" / "spec" / bench / corner / "post.log", names)
        lines.append([corner, *cells(figures)])
    return simple_table(["Corner", *headers], lines)


def package_table(runs, corners):
    return bench_table(runs, corners, "package", PACKAGE,
                       ["Rail at the block (V)", "Smallest burst (mV pp)", "Latest peak (ns)", "Smallest one",
                        "Largest zero", "Least correlation", "Wrong polarity", "Largest 1.8 V device voltage (V)"],
                       lambda figures: [f"{figures['rail_min_v']:.3f} to {figures['rail_max_v']:.3f}",
                                        f"{figures['burst_min_mvpp']:.0f}", f"{figures['peak_delay_ns']:.3f}",
                                        f"{figures['ones_min_rel']:.3f}", f"{figures['zeros_max_rel']:.4f}",
                                        f"{figures['polarity_correlation_min']:.3f}",
                                        f"{figures['wrong_polarity']:.0f}", f"{figures['vmax']:.3f}"])


def inversion_table(runs, corners):
    return bench_table(runs, corners, "inversion", INVERSION,
                       ["Correlation", "Phase (deg)", "Peak-delay difference (ps)", "Amplitude ratio",
                        "Pol-high amplitude (mV pp)", "Pol-high peak delay (ns)", "Pol-high 10-dB bandwidth (GHz)",
                        "Pol-high band (GHz)"],
                       lambda figures: [f"{figures['correlation']:.4f}", f"{figures['phase_deg']:.1f}",
                                        f"{figures['delay_difference_ps']:.1f}", f"{figures['amplitude_ratio']:.3f}",
                                        f"{figures['high_mvpp']:.0f}", f"{figures['high_peak_delay_ns']:.3f}",
                                        f"{figures['high_bandwidth_ghz']:.3f}",
                                        f"{figures['high_f_low_ghz']:.2f} to {figures['high_f_high_ghz']:.2f}"])


def powerup_table(runs, corners):
    return bench_table(runs, corners, "powerup", POWERUP,
                       ["First burst (mV pp)", "Lone burst (mV pp)", "Relative", "Carrier shift (%)", "Gate rail (V)",
                        "Tap nodes (mV)", "Feed common mode (mV)"],
                       lambda figures: [f"{figures['first_mvpp']:.0f}", f"{figures['lone_mvpp']:.0f}",
                                        f"{figures['first_rel']:.3f}", f"{figures['carrier_shift_pct']:+.2f}",
                                        f"{figures['rail_v']:.2f}", f"{figures['tap_v'] * 1e3:.1f}",
                                        f"{figures['feed_v'] * 1e3:.1f}"])


def wakeup_table(folder, corners, ramps, waits):
    # one run a corner, ramp and wait, in the folders that signoff sim names after its --at values
    lines = []
    for corner in corners:
        for ramp in ramps:
            cells, whole = [], []
            for wait in waits:
                post = folder / "spec" / "powerup" / f"{corner}_ramp_{ramp}_wait_{wait}" / "post.log"
                figures = printed_figures(post, ("first_rel", "carrier_shift_pct"))
                # adding 0.0 turns a rounded -0.0 into 0.0
                shift = round(figures["carrier_shift_pct"], 1) + 0.0
                cells.append(f"{figures['first_rel']:.3f}, {shift:+.1f}%")
                whole.append(figures["first_rel"] >= WHOLE and abs(figures["carrier_shift_pct"]) <= WHOLE_CARRIER_PCT)
            # the shortest wait from which every longer one tried gives a whole burst
            first = next((index for index in range(len(waits)) if all(whole[index:])), None)
            lines.append([corner, ramp, *cells, "none" if first is None else waits[first]])
    caption = (f"First burst over the lone burst, and the shift of its carrier from the lone burst's, against the wait "
               f"from the end of the supply ramp to the first din edge. The last column gives the shortest wait "
               f"from which every longer wait tried gives at least {WHOLE} of the lone burst with its carrier within "
               f"{WHOLE_CARRIER_PCT:g}%.\n\n")
    return caption + simple_table(["Corner", "Ramp", *waits, "Whole from"], lines)


def read_lef(path):
    # size and pins of the macro's abstract, in um from its lower-left corner
    try:
        words = path.read_text().split()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    origin = size = None
    pins, pin, layer = {}, None, None
    for index, word in enumerate(words):
        following = words[index + 1:index + 6]
        if word == "ORIGIN":
            origin = tuple(float(value) for value in following[:2])
        elif word == "SIZE":
            size = (float(following[0]), float(following[2]))
        elif word == "PIN":
            pin = following[0]
            pins[pin] = {"direction": "", "use": "SIGNAL", "shapes": []}
        elif pin and word == "DIRECTION":
            pins[pin]["direction"] = following[0].lower()
        elif pin and word == "USE":
            pins[pin]["use"] = following[0]
        elif pin and word == "LAYER":
            layer = following[0]
        elif pin and word == "RECT":
            pins[pin]["shapes"].append((layer, [float(value) for value in following[:4]]))
        elif word == "END" and following[:1] == [pin]:
            pin = None
    if origin is None or size is None:
        raise DatasheetError(f"{path}: no ORIGIN or SIZE")
    if not pins or any(not pin["shapes"] for pin in pins.values()):
        raise DatasheetError(f"{path}: a pin without a shape, or no pin")
    for pin in pins.values():
        pin["shapes"] = [(layer, [box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1]])
                         for layer, box in pin["shapes"]]
    return size, pins


def pin_table(path):
    (width, height), pins = read_lef(path)
    lines = []
    for name, pin in pins.items():
        for layer, (x0, y0, x1, y1) in pin["shapes"]:
            edges = [edge for edge, touches in (("west", x0 <= 0.001), ("east", x1 >= width - 0.001),
                                                ("south", y0 <= 0.001), ("north", y1 >= height - 0.001)) if touches]
            if not edges:
                raise DatasheetError(f"{path}: pin {name} does not reach the block's edge")
            if edges[0] in ("west", "east"):
                place = f"y {y0:.2f} to {y1:.2f}"
            else:
                place = f"x {x0:.2f} to {x1:.2f}"
            lines.append([name, pin["direction"], layer, edges[0], place])
    caption = (f"The block is {width:.2f} by {height:.2f} um ({width * height:,.0f} um2). Positions are in um from its "
               "lower-left corner, along the edge that each pin reaches.\n\n")
    return caption + simple_table(["Pin", "Direction", "Layer", "Edge", "Position (um)"], lines)


def trim_table(runs):
    lines = []
    for code in CODES:
        bench = f"model_trim{code}"
        figures = read_model(runs / f"guiska_trim.sim.{bench}" / "spec" / bench / "tt" / "model.json")["figures"]
        lines.append([code[0], code[1], f"{figures['train_f_peak_ghz']:.2f}",
                      f"{figures['train_f_low_ghz']:.2f} to {figures['train_f_high_ghz']:.2f}",
                      f"{figures['train_bw10_ghz']:.3f}", f"{figures['train_amp_mvpp']:.0f}",
                      f"{figures['f0_ghz']:.3f}", f"{figures['bw10_ghz']:.3f}"])
    return simple_table(["trim0", "trim1", "Carrier (GHz)", "10-dB band (GHz)", "bw10 (GHz)", "Amplitude (mV pp)",
                         "Model f0 (GHz)", "Model bw10 (GHz)"], lines)


def generated(command, run):
    return (f".. Generated by guiska/datasheet.py ({command}) from {run}. Do not edit; "
            "run the command again.\n\n")


def write_tables(runs, run, tables, lef=LEF):
    tables.mkdir(parents=True, exist_ok=True)
    command = "make datasheet"
    for config in CONFIGS:
        rows = read_rows(CONFIGS[config])
        values = read_values(runs / config / "spec" / "values.csv")
        text = generated(command, run) + electrical_table(config, rows, values) + "\n"
        (tables / f"{config}.rst").write_text(text)

    areas = []
    for cell in DRAWN:
        area = read_report(runs / cell / "report.json").get("figures", {}).get(f"{cell}.area_um2")
        if not isinstance(area, (int, float)) or not math.isfinite(area):
            raise DatasheetError(f"the {cell} report holds no area")
        areas.append([f"{cell}.area_um2", f"{area:,.0f} um2"])
    corners = [row["name"] for row in tomllib.loads(CONFIGS["guiska"][0].read_text()).get("corner", [])]
    fit, stream = model_tables(runs, corners)
    (tables / "model.rst").write_text(generated(command, run) + fit + "\n")
    (tables / "stream.rst").write_text(generated(command, run) + stream + "\n")
    (tables / "emission.rst").write_text(generated(command, run) + emission_table(runs, corners) + "\n")
    (tables / "package.rst").write_text(generated(command, run) + package_table(runs, corners) + "\n")
    (tables / "polarity.rst").write_text(generated(command, run) + inversion_table(runs, corners) + "\n")
    (tables / "powerup.rst").write_text(generated(command, run) + powerup_table(runs, corners) + "\n")
    (tables / "pins.rst").write_text(generated(command, run) + pin_table(lef) + "\n")
    lines = [[f"signoff/{config}.toml", read_report(runs / config / "report.json").get("verdict", "none")]
             for config in CONFIGS]
    lines += areas
    text = generated(command, run) + simple_table(["Configuration or figure", "Result"], lines) + "\n"
    (tables / "summary.rst").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guiska.datasheet")
    parser.add_argument("part", choices=["tables", "trim", "wakeup"])
    parser.add_argument("--run", required=True, help="the run that made the figures, as the tables name it")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--lef", type=Path, default=LEF)
    parser.add_argument("--corners", help="wakeup: the corners swept, with commas between them")
    parser.add_argument("--ramps", help="wakeup: the ramp times swept, as signoff sim was given them")
    parser.add_argument("--waits", help="wakeup: the waits swept, as signoff sim was given them")
    arguments = parser.parse_args(argv)
    try:
        if arguments.part == "tables":
            write_tables(arguments.runs, arguments.run, arguments.tables, arguments.lef)
        elif arguments.part == "trim":
            arguments.tables.mkdir(parents=True, exist_ok=True)
            text = generated("make trim", arguments.run) + trim_table(arguments.runs) + "\n"
            (arguments.tables / "trim.rst").write_text(text)
        else:
            lists = [arguments.corners, arguments.ramps, arguments.waits]
            if not all(lists):
                raise DatasheetError("wakeup needs --corners, --ramps and --waits")
            table = wakeup_table(arguments.runs, *(text.split(",") for text in lists))
            arguments.tables.mkdir(parents=True, exist_ok=True)
            (arguments.tables / "wakeup.rst").write_text(generated("make wakeup", arguments.run) + table + "\n")
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"guiska.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
