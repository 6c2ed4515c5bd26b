import json
import shutil
from pathlib import Path

import pytest

from guiska import crossings, datasheet, spread
from guiska.datasheet import DatasheetError

HEADER = "row,where,value,unit,netlist\n"
CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "fs_cross")


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_a_lower_bound(order):
    measured = [("tt", 338.8), ("ss_hot", 154.6), ("ff_hot", 424.9)][::order]
    assert datasheet.worst({"min": 100}, measured) == ("ss_hot", 154.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_an_upper_bound(order):
    measured = [("tt", 0.93), ("ss_hot", 1.06), ("ff_hot", 0.72)][::order]
    assert datasheet.worst({"max": 1.2}, measured) == ("ss_hot", 1.06)


def test_status():
    assert datasheet.status({"min": 100}, 99.9) == "missed"
    assert datasheet.status({"max": 1.98}, 2.24) == "missed"
    assert datasheet.status({"max": 15}, 1.8) == "met"
    assert datasheet.status({"min": 1.5, "stretch": True}, 0.96) == "missed (stretch)"
    assert datasheet.status({"min": 1.5}, None) == "not measured"


def test_values_are_read(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "amplitude,tt,338.8,mV,schematic\namplitude,ss_hot,154.6,mV,schematic\n")
    assert datasheet.read_values(path) == {"amplitude": [("tt", 338.8), ("ss_hot", 154.6)]}


@pytest.mark.parametrize("text, message", [
    (HEADER + "amplitude,tt,33a,mV,schematic\n", "not a number"),
    (HEADER + "amplitude,tt,338.8\n", "3 fields"),
    ("row,value\namplitude,338.8\n", "unexpected header"),
    ("", "unexpected header"),
])
def test_garbled_values_refused(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_refused(tmp_path):
    with pytest.raises(DatasheetError, match="run the sign-off first"):
        datasheet.read_values(tmp_path / "values.csv")


def test_table_row_shows_worst_and_source():
    rows = [{"name": "amplitude", "figure": "train.amp_mvpp", "min": 100, "unit": "mV"},
            {"name": "model_band_high", "figure": "model.f_high_ghz", "max": 5.0, "unit": "GHz"}]
    values = {"amplitude": [("tt", 338.8), ("ss_hot", 154.6)], "model_band_high": [("ff_hot", 4.63)]}
    table = datasheet.electrical_table("guiska", rows, values)
    lines = {line.split("  ")[0]: line for line in table.splitlines()}
    amplitude = lines["feed amplitude, smallest burst"]
    assert " 155 " in amplitude and "ss_hot" in amplitude and "extracted layout" in amplitude
    band = lines["upper 10-dB band edge of the model"]
    assert " 4.63 " in band and " model " in band and band.endswith("met")


def test_peak_to_peak_only_on_amplitudes():
    rows = [{"name": "amplitude", "figure": "train.amp_mvpp", "min": 100, "unit": "mV"},
            {"name": "schmitt_hysteresis", "figure": "schmitt.hysteresis_mv", "min": 50, "unit": "mV"}]
    values = {"amplitude": [("ss_hot", 219.5)], "schmitt_hysteresis": [("ff_hot", 68.1)]}
    lines = {line.split("  ")[0]: line for line in datasheet.electrical_table("guiska", rows, values).splitlines()}
    assert " mV pp " in lines["feed amplitude, smallest burst"]
    assert " mV pp " not in lines["trigger hysteresis"] and " mV " in lines["trigger hysteresis"]


def test_model_result_needs_figures(tmp_path):
    path = write(tmp_path / "model.json", json.dumps({"figures": {"bw10_ghz": "wide"}}))
    with pytest.raises(DatasheetError, match="no figures"):
        datasheet.read_model(path)


# emission table

def model_runs(tmp_path, change=None):
    for corner in CORNERS:
        folder = tmp_path / "guiska" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "model_polarity.json", folder / "model.json")
    if change:
        path = tmp_path / "guiska" / "spec" / "model" / "ss_hot" / "model.json"
        result = json.loads(path.read_text())
        change(result["figures"])
        path.write_text(json.dumps(result))
    return tmp_path


def emission_rows(text):
    caption, table = text.split("\n\n")
    rows = {}
    for line in table.splitlines()[3:-1]:
        words = line.split()
        rows[(words[0], words[1])] = words[2:]
    return caption, rows


def test_emission_table(tmp_path):
    caption, rows = emission_rows(datasheet.emission_table(model_runs(tmp_path), CORNERS))
    assert "closed form with no window" in caption and "antenna gain and the feed loss are left out" in caption
    assert "extracted layout" in caption and "independent PRBS" in caption
    assert list(rows) == [(corner, stream) for corner in CORNERS for stream in ("on-off", "scrambled")]
    assert rows[("ss_hot", "on-off")] == ["-31.0", "20.0", "-23.0", "24.0", "24.0", "30.1"]
    assert rows[("ss_hot", "scrambled")] == ["-44.0", "1.8", "-37.3", "5.8", "5.8", "147.3"]


def test_emission_table_marks_the_top_of_the_search(tmp_path):
    runs = model_runs(tmp_path, lambda figures: figures.update(scrambled_rate_mbps=250.0, emission_rate_mbps=250.0))
    _, rows = emission_rows(datasheet.emission_table(runs, CORNERS))
    assert rows[("ss_hot", "scrambled")][-4:] == ["5.8", "at", "least", "250"]
    assert rows[("tt", "scrambled")][-1] == "147.3"
    assert rows[("ss_hot", "on-off")][-1] == "250.0"


@pytest.mark.parametrize("name", ["emission_rate_mbps", "scrambled_rate_mbps", "scrambled_line_db",
                                  "scrambled_psd100_dbm_mhz"])
def test_emission_table_needs_the_closed_form(tmp_path, name):
    runs = model_runs(tmp_path, lambda figures: figures.pop(name))
    with pytest.raises(DatasheetError, match=f"ss_hot.*no {name}"):
        datasheet.emission_table(runs, CORNERS)


@pytest.mark.parametrize("name, stream", [("psd250_line_db", "on-off"), ("scrambled_psd250_line_db", "scrambled")])
def test_emission_table_refuses_infinity(tmp_path, name, stream):
    runs = model_runs(tmp_path, lambda figures: figures.update({name: float("-inf")}))
    with pytest.raises(DatasheetError, match=f"{stream} stream is not finite"):
        datasheet.emission_table(runs, CORNERS)


# spread runs

def spread_run(tmp_path, corner="tt", vdd=1.8, status_line=None):
    outputs = tmp_path / "out"
    outputs.mkdir()
    line = status_line or "model tt: f0_ghz=4.0385, bw10_ghz=1.152"
    (outputs / "model.out").write_text(line + "\n")
    folder = tmp_path / "runs" / "guiska_spread.sim.model" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"corner": corner, "vdd": vdd, "figures": {"bw10_ghz": 1.152}}))
    return tmp_path / "runs", outputs


TT = crossings.Corner("tt", "tt", 1.8, 27, locked=True)


def test_spread_result_read(tmp_path):
    runs, outputs = spread_run(tmp_path)
    assert spread.read_result(runs, "guiska_spread", "model", TT, outputs) == ({"bw10_ghz": 1.152}, None)


def test_spread_result_of_another_corner_refused(tmp_path):
    runs, outputs = spread_run(tmp_path, corner="ss_cold", vdd=1.62)
    figures, failure = spread.read_result(runs, "guiska_spread", "model", TT, outputs)
    assert figures is None and "another corner" in failure


def test_voided_spread_run_reported(tmp_path):
    runs, outputs = spread_run(tmp_path, status_line="model tt: the command of bench model exited with 1")
    figures, failure = spread.read_result(runs, "guiska_spread", "model", TT, outputs)
    assert figures is None and "exited with 1" in failure


def test_spread_run_not_made(tmp_path):
    figures, failure = spread.read_result(tmp_path, "guiska_spread", "model", TT, tmp_path)
    assert figures is None and failure == "signoff sim was not run"


POST = """ones_min_rel = 0.96164
zeros_max_rel = 0.00796885
burst_min_mvpp = 213.266
peak_delay_ns = 1.01202
rail_min_v = 1.58886
rail_max_v = 1.62033
polarity_correlation_min = 0.97312
wrong_polarity = 0
largest |vgs| 1.8434 V on xdut.xcore.xspike.xrech at 110.2190 ns
vmax = 1.8434
"""


def bench_runs(tmp_path, bench, text):
    for corner in CORNERS:
        folder = tmp_path / "guiska" / "spec" / bench / corner
        folder.mkdir(parents=True)
        write(folder / "post.log", text)
    return tmp_path


def package_runs(tmp_path, text=POST):
    return bench_runs(tmp_path, "package", text)


def test_package_table(tmp_path):
    table = datasheet.package_table(package_runs(tmp_path), CORNERS)
    row = next(line for line in table.splitlines() if line.startswith("ss_hot"))
    assert "1.589 to 1.620" in row and "213" in row and "1.012" in row and "1.843" in row and "0.973" in row


INVERSION = """correlation = -0.99874
phase_deg = 178.31
phase_error_deg = 1.69
delay_difference_ps = 3
amplitude_ratio = 0.9912
low_mvpp = 231.2
high_mvpp = 229.17
low_peak_delay_ns = 1.004
high_peak_delay_ns = 1.007
high_bandwidth_ghz = 1.0213
high_f_low_ghz = 3.351
high_f_high_ghz = 4.372
"""


def inversion_runs(tmp_path, text=INVERSION):
    return bench_runs(tmp_path, "inversion", text)


def test_inversion_table(tmp_path):
    table = datasheet.inversion_table(inversion_runs(tmp_path), CORNERS)
    row = next(line for line in table.splitlines() if line.startswith("ss_hot"))
    assert "-0.9987" in row and "178.3" in row and "0.991" in row and "229" in row and "3.35 to 4.37" in row


@pytest.mark.parametrize("text, message", [
    (INVERSION.replace("amplitude_ratio = 0.9912\n", ""), "no amplitude_ratio"),
    (INVERSION.replace("correlation = -0.99874", "correlation = nan-ish"), "holds no number"),
    (INVERSION.replace("correlation = -0.99874", "correlation = nan"), "not finite"),
])
def test_inversion_table_refuses_a_garbled_log(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.inversion_table(inversion_runs(tmp_path, text), CORNERS)


@pytest.mark.parametrize("text, message", [
    (POST.replace("rail_max_v = 1.62033\n", ""), "no rail_max_v"),
    (POST.replace("vmax = 1.8434", "vmax = garbled"), "holds no number"),
])
def test_package_table_refuses_a_garbled_log(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.package_table(package_runs(tmp_path, text), CORNERS)


def test_package_table_needs_every_corner(tmp_path):
    runs = package_runs(tmp_path)
    (runs / "guiska" / "spec" / "package" / "fs_cross" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="fs_cross"):
        datasheet.package_table(runs, CORNERS)



POWERUP = """first_mvpp = 189.585
lone_mvpp = 201.353
first_rel = 0.941557
carrier_shift_pct = -0.0423
before_edge_mvpp = 0.00969207
rail_v = 1.02867
tap_v = 0.000136182
feed_v = 0.000117589
"""


def test_powerup_table(tmp_path):
    table = datasheet.powerup_table(bench_runs(tmp_path, "powerup", POWERUP), CORNERS)
    row = next(line for line in table.splitlines() if line.startswith("ss_cold"))
    assert "190" in row and "201" in row and "0.942" in row and "-0.04" in row and "1.03" in row and "0.1" in row


@pytest.mark.parametrize("text, message", [
    (POWERUP.replace("rail_v = 1.02867\n", ""), "no rail_v"),
    (POWERUP.replace("first_rel = 0.941557", "first_rel = garbled"), "holds no number"),
])
def test_powerup_table_refuses_a_garbled_log(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.powerup_table(bench_runs(tmp_path, "powerup", text), CORNERS)


def wakeup_runs(tmp_path, runs):
    for (corner, ramp, wait), (share, shift) in runs.items():
        folder = tmp_path / "spec" / "powerup" / f"{corner}_ramp_{ramp}_wait_{wait}"
        folder.mkdir(parents=True)
        write(folder / "post.log", f"first_mvpp = 100\nfirst_rel = {share}\ncarrier_shift_pct = {shift}\n")
    return tmp_path


@pytest.mark.parametrize("figures, whole", [
    (((0.5, 0.0), (0.95, 0.0), (0.92, 0.5)), "20n"),
    (((0.95, 0.0), (0.5, 0.0), (0.92, 0.0)), "50n"),
    (((0.95, 0.0), (0.95, 0.0), (0.899, 0.0)), "none"),
    (((0.95, 2.0), (0.95, -1.5), (0.95, 0.2)), "50n"),
    (((0.95, 0.0), (0.95, 0.0), (0.95, 0.0)), "10n"),
])
def test_wakeup_table_whole_from(tmp_path, figures, whole):
    waits = ["10n", "20n", "50n"]
    runs = wakeup_runs(tmp_path, {("ss_cold", "1n", wait): pair for wait, pair in zip(waits, figures)})
    table = datasheet.wakeup_table(runs, ["ss_cold"], ["1n"], waits)
    row = next(line for line in table.splitlines() if line.startswith("ss_cold"))
    assert row.split()[-1] == whole
    assert f"{figures[0][0]:.3f}, {figures[0][1]:+.1f}%" in row


def test_wakeup_table_needs_every_run(tmp_path):
    runs = wakeup_runs(tmp_path, {("ss_cold", "1n", "10n"): (0.95, 0.0)})
    with pytest.raises(DatasheetError, match="ss_cold_ramp_1n_wait_20n"):
        datasheet.wakeup_table(runs, ["ss_cold"], ["1n"], ["10n", "20n"])

def test_pin_table_from_the_abstract():
    table = datasheet.pin_table(CASES / "macro.lef")
    assert "200.00 by 150.00 um (30,000 um2)" in table
    rows = {line.split()[0]: line.split() for line in table.splitlines() if line[:1].isalpha() and "=" not in line}
    assert rows["vdd"][1:4] == ["inout", "met4", "east"] and "y 40.00 to 60.00" in " ".join(rows["vdd"])
    assert rows["lp"][1:4] == ["inout", "met3", "west"] and "y 110.00 to 117.00" in " ".join(rows["lp"])
    assert rows["outp"][1:4] == ["output", "met5", "north"] and "x 70.00 to 72.00" in " ".join(rows["outp"])


def test_pin_off_the_edge_refused(tmp_path):
    text = (CASES / "macro.lef").read_text().replace("RECT 70.000 30.000 72.000 50.000", "RECT 70.000 30.000 72.000 40.000")
    with pytest.raises(DatasheetError, match="outp does not reach"):
        datasheet.pin_table(write(tmp_path / "macro.lef", text))


@pytest.mark.parametrize("change", [("SIZE 200.000 BY 150.000 ;", ""), ("RECT 0.000 10.000 5.000 17.000 ;", "")])
def test_garbled_abstract_refused(tmp_path, change):
    text = (CASES / "macro.lef").read_text().replace(*change)
    with pytest.raises(DatasheetError):
        datasheet.pin_table(write(tmp_path / "macro.lef", text))


def test_missing_abstract_refused(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.pin_table(tmp_path / "absent.lef")
