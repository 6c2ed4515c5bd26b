import argparse
import glob
import re
import sys
from pathlib import Path

import numpy as np

from guiska.measure import RecordError, read_record, rising_crossings, run_inputs

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ("cells/*.spice", "models/*.spice")
FIXTURE = "benches/feed.spice"
DUT = "xdut"
GROUND = "0"
# each MOSFET is judged against its own oxide's rating: the 1.8 V devices by the device_voltage row,
# the thick-oxide 5 V devices by a figure of their own
OXIDES = (
    ("thin", re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")),
    ("thick", re.compile(r"^sky130_fd_pr__[np]fet_g5v0d10v5$")),
)
KIT = "sky130_fd_pr__"
PAIRS = (("vgs", "gate", "source"), ("vgd", "gate", "drain"), ("vds", "drain", "source"))


class NetlistError(ValueError):
    pass


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a line: {raw.strip()[:60]!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def instance(line):
    tokens = line.split()
    nodes = [token for token in tokens[1:] if "=" not in token]
    if len(nodes) < 2:
        raise NetlistError(f"instance without nodes and a cell: {line[:60]!r}")
    return tokens[0], nodes[:-1], nodes[-1]


def read_subcircuits(texts):
    cells = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            keyword = line.split()[0]
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"nested .subckt {line.split()[1]} inside {current}")
                tokens = line.split()
                if len(tokens) < 2:
                    raise NetlistError("unnamed .subckt")
                current = tokens[1]
                if current in cells:
                    raise NetlistError(f"subcircuit {current} defined twice")
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                cells[current] = {"ports": ports, "calls": []}
            elif keyword.startswith(".ends"):
                if current is None:
                    raise NetlistError(".ends without .subckt")
                current = None
            elif current is not None and keyword.startswith("x"):
                cells[current]["calls"].append(instance(line))
            elif current is not None and keyword.startswith("m"):
                raise NetlistError(f"bare MOSFET {keyword} in {current}: kit devices are subcircuit calls")
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return cells


def oxide(target):
    for name, pattern in OXIDES:
        if pattern.match(target):
            return name
    return None


def flatten(cells, cell, path, nets):
    # every net of the subcircuit takes its port's net outside or its own hierarchical name inside
    definition = cells[cell]
    if len(nets) != len(definition["ports"]):
        raise NetlistError(f"{path} calls {cell} with {len(nets)} nets for {len(definition['ports'])} ports")
    outside = dict(zip(definition["ports"], nets))

    def net(name):
        if name == GROUND:
            return GROUND
        return outside.get(name, f"{path}.{name}")

    devices = []
    for name, nodes, target in definition["calls"]:
        here = f"{path}.{name}"
        mapped = [net(node) for node in nodes]
        if target in cells:
            devices += flatten(cells, target, here, mapped)
        elif oxide(target):
            if len(mapped) != 4:
                raise NetlistError(f"{here}: a MOSFET takes four nets, got {len(mapped)}")
            drain, gate, source, _ = mapped
            devices.append({"device": here, "drain": drain, "gate": gate, "source": source, "oxide": oxide(target)})
        elif target.startswith(KIT) and "fet" in target:
            raise NetlistError(f"{here}: {target} is a MOSFET without a rating here")
        elif not target.startswith(KIT):
            raise NetlistError(f"{here}: subcircuit {target} is not defined")
    return devices


def dut_call(text, name=DUT):
    for line in logical_lines(text):
        if line.split()[0] == name:
            return instance(line)
    raise NetlistError(f"no instance {name} in the fixture")


def circuit_devices(root=ROOT, fixture=FIXTURE):
    paths = sorted(path for pattern in NETLISTS for path in glob.glob(str(Path(root) / pattern)))
    if not paths:
        raise NetlistError(f"no netlists under {root}")
    cells = read_subcircuits(Path(path).read_text() for path in paths)
    name, nets, cell = dut_call((Path(root) / fixture).read_text())
    if cell not in cells:
        raise NetlistError(f"the fixture calls {cell}, which no netlist defines")
    devices = flatten(cells, cell, name, nets)
    if not any(device["oxide"] == "thin" for device in devices):
        raise NetlistError(f"{cell} holds no 1.8 V MOSFET")
    return devices


def instance_paths(cells, cell, path):
    # hierarchical path of every subcircuit instance below path, with its cell
    found = []
    for name, _, target in cells[cell]["calls"]:
        if target in cells:
            here = f"{path}.{name}"
            found.append((here, target))
            found += instance_paths(cells, target, here)
    return found


def drawn_paths(drawn, root=ROOT, fixture=FIXTURE):
    paths = sorted(path for pattern in NETLISTS for path in glob.glob(str(Path(root) / pattern)))
    cells = read_subcircuits(Path(path).read_text() for path in paths)
    name, _, cell = dut_call((Path(root) / fixture).read_text())
    if cell in drawn:
        return [name]
    return [here for here, target in instance_paths(cells, cell, name) if target in drawn]


def probe(net, drawn):
    # an extracted cell is flat, so its inner nets carry the rest of the path joined by underscores (x1/n is x1_n);
    # the outermost drawn cell is the one extracted, because a drawn cell inside it is flattened into it
    for path in sorted(drawn, key=lambda path: path.count(".")):
        if net.startswith(path + "."):
            return path + "." + net[len(path) + 1:].replace(".", "_")
    return net


def terminal_nets(devices):
    nets = {device[terminal] for device in devices for terminal in ("drain", "gate", "source")}
    return sorted(nets - {GROUND})


def column(net):
    # the deck copies each net into a vector of this name, so the record does not carry
    # the simulator's node names, which differ once a block is extracted
    return "v_" + net.replace(".", "_")


def recorded_nets(devices):
    # din counts the edges, so it is recorded even when no MOSFET gate sits on it
    return sorted(set(terminal_nets(devices)) | {"din"})


def columns(nets):
    names = {net: column(net) for net in nets}
    if len(set(names.values())) != len(names):
        raise NetlistError("two nets share one record column")
    return names


# measurement

def worst_terminal_voltages(record, devices):
    if not devices:
        raise RecordError("empty device list")
    names = columns(terminal_nets(devices))
    missing = sorted(net for net, name in names.items() if name not in record)
    if missing:
        raise RecordError(f"record lacks net {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    time = record["time"]
    zero = np.zeros_like(time)

    def voltage(net):
        return zero if net == GROUND else record[names[net]]

    result = {}
    for name, first, second in PAIRS:
        worst = None
        for device in devices:
            difference = np.abs(voltage(device[first]) - voltage(device[second]))
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst[0]:
                worst = (float(difference[index]), device["device"], float(time[index]))
        result[name] = worst
    return result


def measure_stress(record, devices, vdd, edges=None):
    if edges is not None:
        if column("din") not in record:
            raise RecordError("record lacks net din")
        found = len(rising_crossings(record["time"], record[column("din")], vdd / 2))
        if found != edges:
            raise RecordError(f"{found} rising din edges, expected {edges}")
    thin = [device for device in devices if device.get("oxide", "thin") == "thin"]
    thick = [device for device in devices if device.get("oxide") == "thick"]
    worst = worst_terminal_voltages(record, thin)
    figures = {f"{name}_max": value for name, (value, _, _) in worst.items()}
    figures["vmax"] = max(figures.values())
    notes = [f"largest |{name}| {value:.4f} V on {device} at {moment * 1e9:.4f} ns"
             for name, (value, device, moment) in worst.items()]

    # thick-oxide devices, against their own 5 V rating
    if thick:
        worst = worst_terminal_voltages(record, thick)
        figures["thick_vmax"] = max(value for value, _, _ in worst.values())
        notes += [f"thick oxide, largest |{name}| {value:.4f} V on {device} at {moment * 1e9:.4f} ns"
                  for name, (value, device, moment) in worst.items()]
    return figures, notes


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guiska.stress")
    parser.add_argument("--file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--edges", type=int, default=8)
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--fixture", default=FIXTURE)
    parser.add_argument("--record", default="stress.txt")
    arguments = parser.parse_args(argv)
    try:
        path, vdd = run_inputs(arguments.file, arguments.vdd, arguments.record)
        devices = circuit_devices(arguments.root, arguments.fixture)
        record = read_record(path, columns(recorded_nets(devices)).values())
        figures, notes = measure_stress(record, devices, vdd, arguments.edges)
    except (RecordError, NetlistError, OSError) as error:
        print(f"guiska.stress: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
