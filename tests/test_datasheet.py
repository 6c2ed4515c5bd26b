import json

import pytest

from guiska import crossings, datasheet, spread
from guiska.datasheet import DatasheetError

HEADER = "row,where,value,unit,netlist\n"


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
