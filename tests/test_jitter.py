import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guiska import jitter  # noqa: E402
from guiska.spice import Setup, SpiceError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "jitter"
VDD = 1.8
SOLVER_LINE = "Using SPARSE 1.3 as Direct Linear Solver\n"


def log_grid(low=1e3, high=100e9, per_decade=50):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments=" ")
    return path


def falling_sweep(fall_start=0.80, fall_stop=0.81, step=1e-3, vdd=VDD):
    din = np.arange(0, VDD + step / 2, step)
    sb = np.interp(din, [fall_start, fall_stop], [vdd, 0.0])
    return din, sb


def make_setup(folder, vdd=VDD, vdata=VDD):
    return Setup(folder, folder / "header.spice", folder / "cells.spice", vdd, vdata, "tt")


class FakeSpice:
    # stands in for guiska.spice.run and writes what each deck would write
    def __init__(self, sb=VDD, density=1e-8, gain=0.5, skip=(), text=SOLVER_LINE, error=None):
        self.sb = sb
        self.density = density
        self.gain = gain
        self.skip = set(skip)
        self.text = text
        self.error = error
        self.names = []
        self.bodies = []

    def __call__(self, setup, name, title, body):
        self.names.append(name)
        self.bodies.append(body)
        if self.error:
            raise self.error
        folder = setup.folder
        if name.startswith("jitter_sweep"):
            din, sb = falling_sweep(vdd=setup.vdd)
            self.write(folder / jitter.SWEEP_FILE, {"v-sweep": din, "input": din, "output": sb,
                                                   "inner_t": sb, "inner_u": setup.vdd - sb,
                                                   "inner_x": 0.1 * sb, "inner_y": setup.vdd - 0.1 * sb})
        else:
            label = name.removeprefix("jitter_")
            self.write(folder / jitter.POINT_FILE.format(label=label),
                       {"vdd": setup.vdd, "input": 0.79, "output": self.sb})
            frequency = log_grid()
            onoise = np.full_like(frequency, self.density)
            self.write(folder / jitter.NOISE_FILE.format(label=label),
                       {"frequency": frequency, "onoise_spectrum": onoise, "inoise_spectrum": onoise / self.gain})
        return self.text

    def write(self, path, columns):
        if path.name not in self.skip:
            write_table(path, columns)


# threshold from a sweep

def test_threshold_at_known_crossing():
    din, sb = falling_sweep(0.80, 0.81)
    assert jitter.upper_threshold(din, sb, VDD) == pytest.approx(0.805, abs=1e-9)


def test_threshold_refuses_a_return_to_high():
    # a step that restarts from gmin stepping can drop to the low branch early and come back
    din = np.arange(0, 1.0, 1e-3)
    sb = np.where((din < 0.80) | ((din > 0.83) & (din < 0.85)), VDD, 0.0)
    with pytest.raises(jitter.JitterError, match="high again"):
        jitter.upper_threshold(din, sb, VDD)


def test_threshold_refuses_a_rising_output():
    din, sb = falling_sweep()
    with pytest.raises(jitter.JitterError, match="starts low"):
        jitter.upper_threshold(din, VDD - sb, VDD)


def test_threshold_refuses_a_falling_sweep():
    din, sb = falling_sweep()
    with pytest.raises(jitter.JitterError, match="does not rise"):
        jitter.upper_threshold(din[::-1], sb[::-1], VDD)


def test_threshold_needs_a_fall():
    din = np.arange(0, VDD, 1e-3)
    with pytest.raises(jitter.JitterError, match="never falls"):
        jitter.upper_threshold(din, np.full_like(din, VDD), VDD)


# operating point

@pytest.mark.parametrize("sb", [0.5 * VDD, 0.9 * VDD, float("nan")])
def test_point_with_sb_low_fails(sb):
    with pytest.raises(jitter.JitterError, match="not above"):
        jitter.check_point(sb, VDD)


def test_point_with_sb_high_passes():
    jitter.check_point(0.95 * VDD, VDD)


# noise from spectra

def test_flat_density_over_the_band():
    frequency = log_grid()
    density = np.full_like(frequency, 2e-9)
    expected = (2e-9) ** 2 * (jitter.BAND_HIGH - jitter.BAND_LOW)
    assert jitter.band_power(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_single_pole_density():
    frequency = log_grid()
    corner = 1e8
    density = 1e-8 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 1e-16 * corner * (math.atan(jitter.BAND_HIGH / corner) - math.atan(jitter.BAND_LOW / corner))
    assert jitter.band_power(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_band_edges_between_grid_points():
    frequency = np.logspace(math.log10(1.3e3), math.log10(2.7e12), 400)
    density = np.full_like(frequency, 1e-9)
    expected = 1e-18 * (jitter.BAND_HIGH - jitter.BAND_LOW)
    assert jitter.band_power(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_spectrum_short_of_the_band_fails():
    frequency = log_grid(1e3, 10e9)
    with pytest.raises(jitter.JitterError, match="does not cover"):
        jitter.band_power(frequency, np.full_like(frequency, 1e-9))


def test_input_noise_divides_by_the_gain_at_the_band_bottom():
    frequency = log_grid()
    gain = 4.0 / np.sqrt(1 + (frequency / 1e9) ** 2)
    onoise = np.full_like(frequency, 1e-8)
    output = 1e-8 * math.sqrt(jitter.BAND_HIGH - jitter.BAND_LOW)
    low_gain = 4.0 / math.sqrt(1 + 1e-6)
    noise = jitter.input_noise(frequency, onoise, onoise / gain)
    assert noise == pytest.approx(output / low_gain, rel=1e-3)


def test_input_noise_without_gain_fails():
    frequency = log_grid()
    with pytest.raises(jitter.JitterError, match="no gain"):
        jitter.input_noise(frequency, np.full_like(frequency, 1e-8), np.zeros_like(frequency))


def test_input_noise_far_from_the_threshold_fails():
    # a point that left the upper branch early sits far below the threshold with almost no gain
    frequency = log_grid()
    onoise = np.full_like(frequency, 1e-8)
    with pytest.raises(jitter.JitterError, match="not near the threshold"):
        jitter.input_noise(frequency, onoise, onoise / 3e-4)


# jitter from noise and slew

def test_jitter_from_noise_and_slew():
    slew = jitter.edge_slew(1.8)
    assert slew == pytest.approx(18e9)
    assert jitter.jitter(180e-6, slew) == pytest.approx(10e-15, rel=1e-12)


@pytest.mark.parametrize("noise", [0.0, -1e-6, float("nan")])
def test_jitter_refuses_a_bad_noise(noise):
    with pytest.raises(jitter.JitterError):
        jitter.jitter(noise, 18e9)


# output files

@pytest.mark.parametrize("case", ["empty", "header_only", "garbled", "missing_column", "short_row", "not_finite"])
def test_bad_output_file_fails(case):
    with pytest.raises(jitter.JitterError):
        jitter.read_table(CASE / f"{case}.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(jitter.JitterError, match="no output file"):
        jitter.read_table(tmp_path / "absent.txt", ["frequency"])


def test_table_read_by_name(tmp_path):
    path = write_table(tmp_path / "point.txt", {"vdd": 1.8, "input": 0.79, "output": 1.799})
    assert jitter.read_table(path, ["output"])["output"].tolist() == [1.799]


# the whole estimate on canned outputs

def test_estimate_on_canned_outputs(tmp_path, monkeypatch):
    fake = FakeSpice(density=1e-8, gain=0.5)
    monkeypatch.setattr(jitter, "run", fake)
    figures = jitter.estimate(make_setup(tmp_path))

    noise = 1e-8 * math.sqrt(jitter.BAND_HIGH - jitter.BAND_LOW) / 0.5
    assert fake.names == ["jitter_sweep", "jitter_point", "jitter_check"]
    assert "dc vdata 0 1.8 0.001" in fake.bodies[0]
    # the point starts from the sweep's upper branch, 10 mV below the 0.805 V threshold
    assert (".nodeset v(xdut.xmacro.sb)=1.8 v(xdut.xmacro.xschmitt_t)=1.8 v(xdut.xmacro.xschmitt_u)=0 "
            "v(xdut.xmacro.xschmitt_x)=0.18 v(xdut.xmacro.xschmitt_y)=1.62") in fake.bodies[1]
    assert "noise v(xdut.xmacro.xschmitt_t) vdata" in fake.bodies[1]
    assert set(figures) == {"schmitt_vth_up", "sb_at_point", "noise_in_uv", "jitter_estimate_fs",
                            "jitter_estimate_20mv_fs"}
    assert figures["schmitt_vth_up"] == pytest.approx(0.805, abs=1e-9)
    assert figures["sb_at_point"] == pytest.approx(VDD)
    assert figures["noise_in_uv"] == pytest.approx(noise * 1e6, rel=1e-3)
    assert figures["jitter_estimate_fs"] == pytest.approx(noise / 18e9 * 1e15, rel=1e-3)
    assert figures["jitter_estimate_20mv_fs"] == pytest.approx(figures["jitter_estimate_fs"], rel=1e-9)


def test_decks_hold_sb_high(tmp_path):
    setup = make_setup(tmp_path, vdd=1.62)
    point = jitter.point_deck(setup, 0.805 - 0.010, "point")
    assert "vdata src 0 dc 0.795 ac 1" in point
    assert ".nodeset v(xdut.xmacro.sb)=1.62" in point
    assert ".nodeset v(sb)=1.62 v(xschmitt.t)=1.62 v(xschmitt.u)=0" in jitter.sweep_deck(setup)


def test_estimate_with_sb_low_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter, "run", FakeSpice(sb=0.2))
    with pytest.raises(jitter.JitterError, match="not above"):
        jitter.estimate(make_setup(tmp_path))


def test_stale_output_is_not_reused(tmp_path, monkeypatch):
    stale = jitter.NOISE_FILE.format(label="point")
    frequency = log_grid()
    density = np.full_like(frequency, 1e-8)
    write_table(tmp_path / stale, {"frequency": frequency, "onoise_spectrum": density, "inoise_spectrum": density})
    monkeypatch.setattr(jitter, "run", FakeSpice(skip=[stale]))
    with pytest.raises(jitter.JitterError, match="no output file"):
        jitter.estimate(make_setup(tmp_path))


def test_transient_op_fallback_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter, "run", FakeSpice(text=SOLVER_LINE + "Note: Transient op started\n"))
    with pytest.raises(jitter.JitterError, match="transient"):
        jitter.estimate(make_setup(tmp_path))


def test_other_solver_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter, "run", FakeSpice(text="Using KLU as Direct Linear Solver\n"))
    with pytest.raises(jitter.JitterError, match="sparse"):
        jitter.estimate(make_setup(tmp_path))


def test_spice_failure_becomes_a_jitter_error(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter, "run", FakeSpice(error=SpiceError("jitter_sweep: ngspice exited with 1")))
    with pytest.raises(jitter.JitterError, match="exited"):
        jitter.estimate(make_setup(tmp_path))


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(jitter.JitterError, match="jitter_sweep"):
        jitter.estimate(make_setup(tmp_path / "absent"))


def test_bad_offset_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter, "run", FakeSpice())
    with pytest.raises(jitter.JitterError, match="offset"):
        jitter.estimate(make_setup(tmp_path), offset=-0.01)


# command line

def test_main_prints_figures_only(tmp_path, monkeypatch, capsys):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__,
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_VDATA": "1.8"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(jitter, "run", FakeSpice())
    assert jitter.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["schmitt_vth_up", "sb_at_point", "noise_in_uv",
                                                         "jitter_estimate_fs", "jitter_estimate_20mv_fs"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_main_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "guiska.jitter"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not run by signoff" in result.stderr
