import math
import re
import sys
from pathlib import Path

import numpy as np

from guiska.spice import Setup, SpiceError, run

OFFSET = 0.010
CHECK_OFFSET = 0.020
SWEEP_STEP = 1e-3
LEAST_GAIN = 0.05
EDGE = 100e-12
HIGH_FRACTION = 0.9
POINTS_PER_DECADE = 50
SPECTRUM_LOW = 1e3

# input-referred band of 1 MHz to 100 GHz, whose top lies far above the trigger's bandwidth and leaves the
# limit to its response. Noise below 1 MHz moves many bits alike and is left out as wander.
BAND_LOW = 1e6
BAND_HIGH = 100e9

SWEEP_FILE = "jitter_sweep.txt"
# the trigger's nets inside the extracted macro, which is flat (xschmitt/t is xschmitt_t)
MACRO = "xdut.xmacro"
NODES = {"sb": "sb", "t": "xschmitt_t", "u": "xschmitt_u", "x": "xschmitt_x", "y": "xschmitt_y"}
POINT_FILE = "jitter_point_{label}.txt"
NOISE_FILE = "jitter_noise_{label}.txt"
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
SPARSE_SOLVER = re.compile(r"using sparse\b", re.IGNORECASE)

CIRCUIT = """\
.include cells/guiska.spice
.include models/guiska_coil.spice
.include benches/feed.spice
"""


class JitterError(ValueError):
    pass


# output files

def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"no output file at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise JitterError(f"{path} cannot be read: {error}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise JitterError(f"{path} is empty")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise JitterError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise JitterError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise JitterError(f"{path} line {number}: not a number in {line.strip()[:60]!r}") from None
    if not rows:
        raise JitterError(f"{path} has a header and no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: non-finite value")
    return {name: table[:, header.index(name)] for name in names}


# arithmetic

def upper_threshold(din, sb, vdd):
    din = np.asarray(din, dtype=float)
    sb = np.asarray(sb, dtype=float)
    if len(din) != len(sb) or len(din) < 2:
        raise JitterError("the sweep needs at least two points of din and sb")
    if np.any(np.diff(din) <= 0):
        raise JitterError("din does not rise through the sweep")

    level = vdd / 2
    if sb[0] < level:
        raise JitterError(f"sb starts low ({sb[0]:.3f} V) at din = {din[0]:.3f} V")
    falls = np.nonzero((sb[:-1] >= level) & (sb[1:] < level))[0]
    if len(falls) == 0:
        raise JitterError(f"sb never falls through {level:.3f} V in the sweep")

    # past the upper threshold only the low branch remains, and a return to high shows a sweep that jumped
    index = falls[0]
    if np.any(sb[index + 1:] >= level):
        again = din[index + 1 + np.argmax(sb[index + 1:] >= level)]
        raise JitterError(f"sb falls at din = {din[index]:.4f} V and is high again at {again:.4f} V, "
                          "so the sweep left the upper branch before the threshold")
    fraction = (level - sb[index]) / (sb[index + 1] - sb[index])
    return float(din[index] + fraction * (din[index + 1] - din[index]))


def check_point(sb, vdd):
    if not math.isfinite(sb) or sb <= HIGH_FRACTION * vdd:
        raise JitterError(f"sb is {sb:.3f} V at the noise point, not above {HIGH_FRACTION * vdd:.3f} V")


def band_power(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) != len(density) or len(frequency) < 2:
        raise JitterError("the spectrum needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise JitterError("the spectrum holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise JitterError("the spectrum's frequencies do not rise from above zero")
    if np.any(density < 0):
        raise JitterError("negative noise density in the spectrum")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise JitterError(f"the spectrum ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz) does not cover "
                          f"{low:.3g} to {high:.3g} Hz")

    # trapezoids on a log axis, which suit the rising and falling slopes of a noise spectrum
    inside = (frequency > low) & (frequency < high)
    logs = np.concatenate(([math.log(low)], np.log(frequency[inside]), [math.log(high)]))
    power = np.interp(logs, np.log(frequency), density ** 2)
    integrand = power * np.exp(logs)
    return float(np.sum(np.diff(logs) * (integrand[1:] + integrand[:-1])) / 2)


def input_noise(frequency, onoise, inoise, low=BAND_LOW, high=BAND_HIGH):
    frequency = np.asarray(frequency, dtype=float)
    output = math.sqrt(band_power(frequency, onoise, low, high))
    onoise_low = float(np.interp(math.log(low), np.log(frequency), onoise))
    inoise_low = float(np.interp(math.log(low), np.log(frequency), inoise))
    if not (inoise_low > 0 and onoise_low > 0):
        raise JitterError(f"no gain from vdata to t at {low:.3g} Hz")

    # a point far below the threshold has almost no gain and would refer the noise to a huge input figure
    gain = onoise_low / inoise_low
    if gain < LEAST_GAIN:
        raise JitterError(f"gain from vdata to t is {gain:.3g} at {low:.3g} Hz, so the point is not near the threshold")
    return output / gain


def edge_slew(vdata, rise=EDGE):
    return vdata / rise


def jitter(noise, slew):
    if not (math.isfinite(noise) and noise > 0):
        raise JitterError(f"input-referred noise of {noise} V cannot give a jitter estimate")
    if not (math.isfinite(slew) and slew > 0):
        raise JitterError(f"slew of {slew} V/s cannot give a jitter estimate")
    return noise / slew


# decks

def sweep_deck(setup):
    # the trigger alone, with no DC load on sb, because the whole circuit needs gmin stepping at every
    # sweep point at -20 C and can leave the upper branch there. Its schematic serves, because the drawn
    # trigger is extracted only inside the macro, and extraction adds capacitance, which a DC sweep does not see.
    return f""".include cells/guiska_schmitt.spice
vsupply vdd 0 {setup.vdd:.6g}
vdata src 0 dc 0
rsource src din 50
xschmitt din sb vdd 0 guiska_schmitt

* the trigger and its buffer held on the upper branch (t and sb high), because a step that fails to converge
* restarts from gmin stepping, which without the nodeset can land on the low branch well before the threshold
.nodeset v(sb)={setup.vdd:.6g} v(xschmitt.t)={setup.vdd:.6g} v(xschmitt.u)=0

.control
set num_threads=1
save v(din) v(sb) v(xschmitt.t) v(xschmitt.u) v(xschmitt.x) v(xschmitt.y)
dc vdata 0 {setup.vdata:.6g} {SWEEP_STEP:.6g}
let input = v(din)
let output = v(sb)
let inner_t = v(xschmitt.t)
let inner_u = v(xschmitt.u)
let inner_x = v(xschmitt.x)
let inner_y = v(xschmitt.y)
set wr_singlescale
set wr_vecnames
wrdata {SWEEP_FILE} input output inner_t inner_u inner_x inner_y
.endc
"""


def point_deck(setup, source, label, start=None):
    return f"""{CIRCUIT}
* sparse solver named, because .noise goes wrong under KLU
.option sparse

vdata src 0 dc {source:.6g} ac 1
rsource src din 50
vpol pol 0 0

* sb held high, on the upper branch of the hysteresis
.nodeset {nodeset(setup, start)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let input = v(din)
let output = v({MACRO}.sb)
wrdata {POINT_FILE.format(label=label)} input output

* noise solves the operating point again from the same nodeset and lands on the point written above; it is
* taken at the trigger's output t, because the buffer after it sits at a rail this far from the threshold
noise v({MACRO}.{NODES['t']}) vdata dec {POINTS_PER_DECADE} {SPECTRUM_LOW:.6g} {BAND_HIGH:.6g}
setplot noise1
wrdata {NOISE_FILE.format(label=label)} onoise_spectrum inoise_spectrum
.endc
"""


def nodeset(setup, start):
    # the trigger's inner nodes as the sweep found them, because at -20 C Newton from sb alone fails this
    # close to the threshold and its gmin-stepping fallback lands on the low branch
    values = {"sb": setup.vdd, "t": setup.vdd, "u": 0.0} if start is None else start
    return " ".join(f"v({MACRO}.{NODES[name]})={value:.6g}" for name, value in values.items())


def branch_at(sweep, source):
    din = sweep["input"]
    return {name: float(np.interp(source, din, sweep[column])) for name, column in
            (("sb", "output"), ("t", "inner_t"), ("u", "inner_u"), ("x", "inner_x"), ("y", "inner_y"))}


# runs

def simulate(setup, name, title, body, outputs):
    # old outputs are removed first, because a run that writes nothing must not pass on the last run's figures
    for output in outputs:
        (setup.folder / output).unlink(missing_ok=True)
    try:
        text = run(setup, name, title, body)
    except SpiceError as error:
        raise JitterError(str(error)) from None
    except OSError as error:
        raise JitterError(f"{name}: {error}") from None
    if TRANSIENT_OP.search(text):
        raise JitterError(f"{name}: the operating point failed and ngspice fell back to a transient one")
    return text


def find_threshold(setup):
    simulate(setup, "jitter_sweep", "guiska jitter estimate, upper threshold sweep", sweep_deck(setup),
             [SWEEP_FILE])
    sweep = read_table(setup.folder / SWEEP_FILE, ["input", "output", "inner_t", "inner_u", "inner_x", "inner_y"])
    return upper_threshold(sweep["input"], sweep["output"], setup.vdd), sweep


def noise_point(setup, source, label, start=None):
    if source <= 0:
        raise JitterError(f"noise point at din = {source:.4f} V is not above ground")
    point_file = POINT_FILE.format(label=label)
    noise_file = NOISE_FILE.format(label=label)
    text = simulate(setup, f"jitter_{label}", f"guiska jitter estimate, noise at vdata = {source:.4f} V",
                    point_deck(setup, source, label, start), [point_file, noise_file])
    if not SPARSE_SOLVER.search(text):
        raise JitterError(f"jitter_{label}: the log does not show the sparse solver")

    point = read_table(setup.folder / point_file, ["output"])
    if len(point["output"]) != 1:
        raise JitterError(f"{point_file}: {len(point['output'])} rows, expected one operating point")
    sb = float(point["output"][0])
    check_point(sb, setup.vdd)

    spectrum = read_table(setup.folder / noise_file, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    noise = input_noise(spectrum["frequency"], spectrum["onoise_spectrum"], spectrum["inoise_spectrum"])
    return sb, noise


def estimate(setup, offset=OFFSET):
    if not (math.isfinite(offset) and offset > 0):
        raise JitterError(f"offset must be a positive voltage, got {offset}")
    slew = edge_slew(setup.vdata)
    threshold, sweep = find_threshold(setup)

    point = threshold - offset
    check = threshold - CHECK_OFFSET
    sb, noise = noise_point(setup, point, "point", branch_at(sweep, point))
    _, check_noise = noise_point(setup, check, "check", branch_at(sweep, check))

    return {
        "schmitt_vth_up": threshold,
        "sb_at_point": sb,
        "noise_in_uv": noise * 1e6,
        "jitter_estimate_fs": jitter(noise, slew) * 1e15,
        "jitter_estimate_20mv_fs": jitter(check_noise, slew) * 1e15,
    }


def main():
    try:
        setup = Setup.from_environment()
        figures = estimate(setup)
    except (JitterError, SpiceError) as error:
        print(f"guiska.jitter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
