import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guiska import stimulus, stress  # noqa: E402
from guiska.measure import RecordError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "stress"
NETS = ["din", "out", "vdd", "xdut.mid"]


def copy_case(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(CASE, target)
    return target


def record(time, **nets):
    columns = {"time": time}
    columns.update({stress.column(net): values for net, values in nets.items()})
    return columns


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")
    return path


def din_edges(time, count, period=10e-9, high=1.8):
    values = np.zeros_like(time)
    for index in range(count):
        rise = 2e-9 + index * period
        values += np.interp(time, [rise, rise + 0.1e-9, rise + 5e-9, rise + 5.1e-9],
                            [0.0, high, high, 0.0], left=0.0, right=0.0)
    return values


def case_record(time, mid=None, out=None, vdd=1.98):
    flat = np.zeros_like(time)
    return record(time, **{
        "din": din_edges(time, 2),
        "out": flat if out is None else out,
        "vdd": np.full_like(time, vdd),
        "xdut.mid": flat if mid is None else mid,
    })


def run_command(*arguments, env=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "guiska.stress", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=environment, timeout=60)


# netlist

def test_flattened_devices():
    devices = stress.circuit_devices(CASE)
    assert devices == [
        {"device": "xdut.xinv.xn", "drain": "xdut.mid", "gate": "din", "source": "0", "oxide": "thin"},
        {"device": "xdut.xinv.xp", "drain": "xdut.mid", "gate": "din", "source": "vdd", "oxide": "thin"},
        {"device": "xdut.xload.xsw", "drain": "xdut.mid", "gate": "0", "source": "out", "oxide": "thin"},
    ]
    assert stress.terminal_nets(devices) == NETS


def test_added_device_is_listed(tmp_path):
    case = copy_case(tmp_path)
    path = case / "cells" / "stage.spice"
    text = path.read_text().replace(".ends", "xextra b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    path.write_text(text)
    devices = stress.circuit_devices(case)
    assert {"device": "xdut.xload.xextra", "drain": "out", "gate": "xdut.mid", "source": "0", "oxide": "thin"} in devices


@pytest.mark.parametrize("old, new, message", [
    ("xinv din mid vdd vss inverter", "xinv din mid vdd vss nokit_inverter", "not defined"),
    ("xinv din mid vdd vss inverter", "xinv din mid vdd inverter", "ports"),
    ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt", "without a rating"),
    ("xinv din mid vdd vss inverter", "mbare mid din vss vss nmos", "bare MOSFET"),
    (".ends", "", "no .ends|nested"),
])
def test_bad_netlist_refused(tmp_path, old, new, message):
    case = copy_case(tmp_path)
    for path in (case / "cells").glob("*.spice"):
        path.write_text(path.read_text().replace(old, new, 1) if old in path.read_text() else path.read_text())
    with pytest.raises(stress.NetlistError, match=message):
        stress.circuit_devices(case)


def test_fixture_without_dut_refused(tmp_path):
    case = copy_case(tmp_path)
    fixture = case / "benches" / "feed.spice"
    fixture.write_text(fixture.read_text().replace("xdut", "xother"))
    with pytest.raises(stress.NetlistError, match="no instance xdut"):
        stress.circuit_devices(case)


# measurement

def test_known_answer():
    time = np.linspace(0, 30e-9, 3001)
    mid = 1.0 + 1.1 * np.sin(2 * np.pi * 1e9 * time)
    out = np.full_like(time, 0.3)
    figures, notes = stress.measure_stress(case_record(time, mid, out), stress.circuit_devices(CASE), 1.98, 2)

    # xp: gate din, source vdd at 1.98; xn and xp drain mid; xsw drain mid, gate 0, source out
    assert figures["vgs_max"] == pytest.approx(1.98)
    assert figures["vgd_max"] == pytest.approx(2.1, abs=1e-3)
    assert figures["vds_max"] == pytest.approx(2.1, abs=1e-3)
    assert figures["vmax"] == pytest.approx(2.1, abs=1e-3)
    assert "largest |vgs| 1.9800 V on xdut.xinv.xp" in notes[0]
    assert not any(" = " in note for note in notes)


def test_thick_oxide_has_its_own_figure(tmp_path):
    case = copy_case(tmp_path)
    path = case / "cells" / "stage.spice"
    path.write_text(path.read_text().replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_g5v0d10v5"))
    devices = stress.circuit_devices(case)
    assert {"device": "xdut.xload.xsw", "drain": "xdut.mid", "gate": "0", "source": "out", "oxide": "thick"} in devices
    time = np.linspace(0, 30e-9, 3001)
    mid = np.where((time > 10e-9) & (time < 10.05e-9), 3.0, 1.0)
    figures, notes = stress.measure_stress(case_record(time, mid=mid, out=np.full_like(time, -0.5)), devices, 1.98, 2)

    # mid at 3.0 V puts 3.0 V on the thin inverter and 3.5 V across the thick switch (mid to out)
    assert figures["vmax"] == pytest.approx(3.0, abs=1e-3)
    assert figures["thick_vmax"] == pytest.approx(3.5, abs=1e-3)
    assert any(note.startswith("thick oxide, largest |vds| 3.5000 V on xdut.xload.xsw") for note in notes)


def test_thin_oxide_only_has_no_thick_figure():
    time = np.linspace(0, 30e-9, 3001)
    figures, _ = stress.measure_stress(case_record(time), stress.circuit_devices(CASE), 1.98, 2)
    assert "thick_vmax" not in figures


def test_thick_oxide_alone_refused(tmp_path):
    case = copy_case(tmp_path)
    for path in (case / "cells").glob("*.spice"):
        path.write_text(re.sub(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?\b", "sky130_fd_pr__nfet_g5v0d10v5", path.read_text()))
    with pytest.raises(stress.NetlistError, match="no 1.8 V MOSFET"):
        stress.circuit_devices(case)


def test_negative_excursion_counts():
    time = np.linspace(0, 30e-9, 3001)
    below = np.where((time > 10e-9) & (time < 10.05e-9), -0.4, 0.0)
    figures, _ = stress.measure_stress(case_record(time, mid=below), stress.circuit_devices(CASE), 1.98, 2)
    assert figures["vds_max"] == pytest.approx(1.98 + 0.4)


def pair_record(drain, gate, source, count=101):
    time = np.linspace(0, 1e-9, count)
    return record(time, d=np.full_like(time, drain), g=np.full_like(time, gate), s=np.full_like(time, source))


def test_swapped_terminals_move_the_figure():
    device = {"device": "x1", "drain": "d", "gate": "g", "source": "s"}
    swapped = {"device": "x1", "drain": "s", "gate": "g", "source": "d"}
    data = pair_record(drain=2.1, gate=1.0, source=0.0)
    upright = stress.worst_terminal_voltages(data, [device])
    reverse = stress.worst_terminal_voltages(data, [swapped])
    assert upright["vgs"][0] == pytest.approx(1.0)
    assert upright["vgd"][0] == pytest.approx(1.1)
    assert reverse["vgs"][0] == pytest.approx(1.1)
    assert reverse["vgd"][0] == pytest.approx(1.0)
    assert upright["vds"][0] == pytest.approx(reverse["vds"][0]) == pytest.approx(2.1)


def test_sign_is_ignored():
    device = {"device": "x1", "drain": "d", "gate": "g", "source": "s"}
    positive = stress.worst_terminal_voltages(pair_record(1.5, 2.0, 0.0), [device])
    negative = stress.worst_terminal_voltages(pair_record(-1.5, -2.0, 0.0), [device])
    for name in ("vgs", "vgd", "vds"):
        assert negative[name][0] == pytest.approx(positive[name][0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    time = np.linspace(0, 1e-9, 101)
    data = record(time, a=np.full_like(time, 1.7), b=np.full_like(time, 2.05), c=np.zeros_like(time),
                  g=np.where(time > 0.5e-9, 1.9, 1.2))
    devices = [
        {"device": "xlow", "drain": "a", "gate": "g", "source": "c"},
        {"device": "xhigh", "drain": "b", "gate": "g", "source": "c"},
    ][::order]
    worst = stress.worst_terminal_voltages(data, devices)
    assert worst["vds"][:2] == (pytest.approx(2.05), "xhigh")
    assert worst["vgd"][:2] == (pytest.approx(0.85), "xhigh")
    assert worst["vgs"][:2] == (pytest.approx(1.9), worst["vgs"][1])
    assert worst["vgs"][2] == pytest.approx(0.51e-9, abs=0.02e-9)


def test_ground_needs_no_column():
    device = {"device": "x1", "drain": "d", "gate": "0", "source": "0"}
    time = np.linspace(0, 1e-9, 11)
    worst = stress.worst_terminal_voltages(record(time, d=np.full_like(time, 1.2)), [device])
    assert worst["vds"][0] == pytest.approx(1.2)
    assert worst["vgs"][0] == 0.0


def test_missing_net_refused():
    time = np.linspace(0, 30e-9, 301)
    data = case_record(time)
    del data[stress.column("xdut.mid")]
    with pytest.raises(RecordError, match="lacks net xdut.mid"):
        stress.measure_stress(data, stress.circuit_devices(CASE), 1.98, 2)


def test_empty_device_list_refused():
    time = np.linspace(0, 30e-9, 301)
    with pytest.raises(RecordError, match="empty device list"):
        stress.measure_stress(case_record(time), [], 1.98)


def test_short_train_refused():
    time = np.linspace(0, 30e-9, 301)
    with pytest.raises(RecordError, match="2 rising din edges, expected 8"):
        stress.measure_stress(case_record(time), stress.circuit_devices(CASE), 1.98, 8)


def test_colliding_columns_refused():
    with pytest.raises(stress.NetlistError, match="share"):
        stress.columns(["x.a", "x_a"])


# command line

def test_command_line(tmp_path):
    time = np.linspace(0, 30e-9, 3001)
    write_record(tmp_path / "stress.txt", case_record(time, mid=np.full_like(time, 2.2)))
    result = run_command("--root", CASE, "--edges", 2, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.98"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert list(figures) == ["vgs_max", "vgd_max", "vds_max", "vmax"]
    assert float(figures["vmax"]) == pytest.approx(2.2)
    assert sum("largest" in line for line in result.stdout.splitlines()) == 3


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:-40], "truncated"),
    (lambda text: text.replace("0.0000000000e+00", "0.00x", 3), "not a number"),
    (lambda text: text.replace(stress.column("xdut.mid"), "v_other"), "missing column v_xdut_mid"),
    (lambda text: "", "empty"),
])
def test_bad_record_refused_on_command_line(tmp_path, damage, message):
    time = np.linspace(0, 30e-9, 3001)
    path = write_record(tmp_path / "stress.txt", case_record(time))
    path.write_text(damage(path.read_text()))
    result = run_command("--root", CASE, "--edges", 2, "--file", path, "--vdd", 1.98)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_command_line_needs_vdd(tmp_path):
    time = np.linspace(0, 30e-9, 3001)
    path = write_record(tmp_path / "stress.txt", case_record(time))
    result = run_command("--root", CASE, "--edges", 2, "--file", path)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


# deck

def test_committed_deck_is_generated_from_the_netlists():
    assert (ROOT / "benches" / "stress.sp").read_text() == stimulus.stress_deck(*stimulus.STRESS)


def test_deck_writes_every_terminal_net():
    deck = (ROOT / "benches" / "stress.sp").read_text()
    written = re.search(r"^wrdata stress\.txt (.*)$", deck, re.MULTILINE).group(1).split()
    nets = stress.recorded_nets(stress.circuit_devices(ROOT))
    assert sorted(written) == sorted(stress.columns(nets).values())
    assert "din" in nets
    assert set(stress.terminal_nets(stress.circuit_devices(ROOT))) <= set(nets)
    drawn = stress.drawn_paths(stimulus.drawn_cells())
    for net in nets:
        assert f"save v({stress.probe(net, drawn)})" in deck
        assert f"let {stress.column(net)} = v({stress.probe(net, drawn)})" in deck


def test_probe_flattens_nets_inside_a_drawn_cell():
    drawn = ["xdut.xcore"]
    assert stress.probe("xdut.xcore.xspike.dm", drawn) == "xdut.xcore.xspike_dm"
    assert stress.probe("xdut.xcore.tail", drawn) == "xdut.xcore.tail"
    assert stress.probe("xdut.xcorex.dm", drawn) == "xdut.xcorex.dm"
    assert stress.probe("xdut.xschmitt.x", drawn) == "xdut.xschmitt.x"
    assert stress.probe("xdut.xcore.xspike.dm", []) == "xdut.xcore.xspike.dm"


@pytest.mark.parametrize("order", [1, -1])
def test_probe_flattens_into_the_outermost_drawn_cell(order):
    drawn = ["xdut.xmacro", "xdut.xmacro.xcore"][::order]
    assert stress.probe("xdut.xmacro.xcore.xspike.dm", drawn) == "xdut.xmacro.xcore_xspike_dm"
    assert stress.probe("xdut.xmacro.sb", drawn) == "xdut.xmacro.sb"


def test_drawn_paths_follow_the_fixture():
    assert stress.drawn_paths({"guiska_macro"}) == ["xdut.xmacro"]
    assert stress.drawn_paths({"guiska_core"}) == ["xdut.xmacro.xcore"]
    assert stress.drawn_paths({"guiska_spike"}) == ["xdut.xmacro.xcore.xspike"]
    assert stress.drawn_paths(set()) == []


def test_package_deck_writes_every_terminal_net():
    deck = (ROOT / "benches" / "package.sp").read_text()
    written = re.search(r"^wrdata package\.txt (.*)$", deck, re.MULTILINE).group(1).split()
    nets = stress.recorded_nets(stress.circuit_devices(ROOT, "benches/package.spice"))
    assert sorted(written) == sorted(["vout", "vin", "rail", "vpol", *stress.columns(nets).values()])
    assert "vsspin" in nets and "0" not in nets


def test_din_is_recorded_without_a_gate_on_it():
    devices = [{"device": "xdut.xinv.xn", "drain": "xdut.mid", "gate": "xdut.inner", "source": "0"}]
    assert "din" not in stress.terminal_nets(devices)
    assert stress.recorded_nets(devices) == ["din", "xdut.inner", "xdut.mid"]
