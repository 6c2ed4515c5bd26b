import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guiska import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
BY_NAME = {corner.name: corner for corner in crossings.CROSSINGS}


def limits():
    rows = {"spec": [
        {"name": "amplitude", "figure": "train.amp_mvpp", "min": 100},
        {"name": "peak_delay", "figure": "train.peak_delay_ns", "max": 1.2},
        {"name": "bandwidth", "figure": "train.bw10_ghz", "min": 0.8},
        {"name": "bandwidth_stretch", "figure": "train.bw10_ghz", "min": 1.5, "stretch": True},
    ]}
    return crossings.read_limits([rows])


def burst_results(outputs=CASES / "outputs", runs=CASES / "runs"):
    corners = [BY_NAME[name] for name in ("cross1", "cross3", "cross7", "cross2")]
    return crossings.bench_results("burst", corners, outputs, runs)


# limits

def test_misses_below_min_and_above_max():
    table = limits()
    assert crossings.misses("train.amp_mvpp", 99.4, table) == ["below 100"]
    assert crossings.misses("train.amp_mvpp", 100.5, table) == []
    assert crossings.misses("train.peak_delay_ns", 1.29, table) == ["above 1.2"]
    assert crossings.misses("train.peak_delay_ns", 1.19, table) == []
    assert crossings.misses("train.f_low_ghz", 0.1, table) == []


def test_stretch_rows_mark_nothing():
    assert crossings.misses("train.bw10_ghz", 0.9, limits()) == []
    assert crossings.misses("train.bw10_ghz", 0.77, limits()) == ["below 0.8"]


def test_cell_shows_miss_in_bold():
    result = crossings.Result({"amp_mvpp": 99.393, "bw10_ghz": 0.8866})
    assert crossings.cell(result, "train", "amp_mvpp", limits()) == "**99.4** below 100"
    assert crossings.cell(result, "train", "bw10_ghz", limits()) == "0.887"
    assert crossings.cell(result, "train", "peak_delay_ns", limits()) == "failed"


# printed figures

@pytest.mark.parametrize("values", [[0.831349, 0.8313492], [0.8313492, 0.831349]])
def test_pick_accepts_rounded_repeat(values):
    assert crossings.pick("vth_up", values) == pytest.approx(0.83135, rel=1e-5)


@pytest.mark.parametrize("values", [[0.83, 0.72], [0.72, 0.83]])
def test_pick_refuses_disagreement(values):
    with pytest.raises(crossings.CrossingError, match="both 0.72 and 0.83"):
        crossings.pick("vth_up", values)


def test_pick_refuses_nan():
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.pick("sb_peak", [float("nan")])


def test_sim_status_tells_figures_from_failures():
    status = crossings.sim_status((CASES / "outputs" / "burst.out").read_text(), "burst")
    assert status["cross1"] is None
    assert status["cross3"] is None
    assert "exited with 1" in status["cross7"]
    assert "cross2" not in status


# results

def test_results_read_from_logs():
    results = burst_results()
    assert results["cross1"].failure is None
    assert results["cross1"].values["amp_mvpp"] == pytest.approx(103.256)
    assert results["cross1"].values["decay10_ns"] == pytest.approx(3.23725)


def test_missing_figure_fails():
    assert burst_results()["cross3"].failure == "decay10_ns was not printed"


def test_voided_and_absent_runs_fail():
    results = burst_results()
    assert "exited with 1" in results["cross7"].failure
    assert "printed nothing" in results["cross2"].failure


def test_missing_values_file_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    (tmp_path / "runs" / "guiska_crossings.sim.burst" / "spec" / "values.csv").unlink()
    results = burst_results(tmp_path / "outputs", tmp_path / "runs")
    assert all("no spec/values.csv" in result.failure for result in results.values())


def test_garbled_values_file_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    (tmp_path / "runs" / "guiska_crossings.sim.burst" / "spec" / "values.csv").write_text("amp 103\n")
    results = burst_results(tmp_path / "outputs", tmp_path / "runs")
    assert all("garbled" in result.failure for result in results.values())


def test_missing_sim_output_fails(tmp_path):
    results = burst_results(tmp_path, CASES / "runs")
    assert all(result.failure == "signoff sim was not run" for result in results.values())


def test_run_at_wrong_corner_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    deck = tmp_path / "runs" / "guiska_crossings.sim.burst" / "spec" / "burst" / "cross1" / "run.sp"
    deck.write_text("* run at fs, 1.62 V, 85 C\n")
    results = burst_results(tmp_path / "outputs", tmp_path / "runs")
    assert "instead of" in results["cross1"].failure
    deck.write_text("")
    results = burst_results(tmp_path / "outputs", tmp_path / "runs")
    assert "does not state its corner" in results["cross1"].failure


def test_failed_run_is_never_blank():
    corners = [BY_NAME["cross7"]]
    results = {bench: {"cross7": crossings.Result({}, "voided")} for bench in crossings.BENCHES}
    text, failures = crossings.document(corners, results, limits())
    assert len(failures) == len(crossings.BENCHES)
    rows = [line for line in text.splitlines() if line.startswith("cross7 ") and "failed" in line]
    assert len(rows) == len(crossings.BENCHES)
    assert "Every run finished" not in text


def test_source_names_the_drawn_cell():
    corners = [BY_NAME["cross7"]]
    results = {bench: {"cross7": crossings.Result({}, "voided")} for bench in crossings.BENCHES}
    drawn, _ = crossings.document(corners, results, limits(), ["guiska_core"])
    plain, _ = crossings.document(corners, results, limits())
    assert "guiska_core extracted from its layout" in drawn.splitlines()[1]
    assert "extracted" not in plain
    assert "from the schematic" in plain.splitlines()[1]
    cells = ["guiska_schmitt", "guiska_core", "guiska_tank"]
    every, _ = crossings.document(corners, results, limits(), cells, cells)
    assert "every block (guiska_core, guiska_schmitt, guiska_tank) extracted" in every.splitlines()[1]
    assert "from the schematic" not in every.splitlines()[1]
    partly, _ = crossings.document(corners, results, limits(), ["guiska_core"], cells)
    assert "the other blocks from the schematic" in partly.splitlines()[1]
    whole, _ = crossings.document(corners, results, limits(), ["guiska_macro", "guiska_schmitt"], ["guiska_macro"])
    assert "the whole macro (guiska_macro) extracted from its layout" in whole.splitlines()[1]
    assert "estimated" not in whole.splitlines()[1]


# corners and configuration

def test_locked_match():
    locked = crossings.locked_corners(tomllib.loads(crossings.LIMITS.read_text()))
    assert crossings.locked_match(BY_NAME["cross1"], locked) == "same as fs_cross"
    assert crossings.locked_match(BY_NAME["cross2"], locked) == "fs_cross at 1.98 V"
    assert crossings.locked_match(BY_NAME["cross7"], locked) == "ff_hot at -20 C"
    assert crossings.locked_match(BY_NAME["cross4"], locked) == "none"
    assert crossings.locked_match(BY_NAME["cross11"], locked) == "none"


def test_locked_match_prefers_fewest_changes():
    hot = crossings.Corner("hot", "ss", 1.62, 85, "high", locked=True)
    cold = crossings.Corner("cold", "ss", 1.62, -20, "high", locked=True)
    crossing = crossings.Corner("probe", "ss", 1.62, 85, "high")
    assert crossings.locked_match(crossing, [cold, hot]) == "same as hot"
    assert crossings.locked_match(crossing, [hot, cold]) == "same as hot"
    moved = crossings.Corner("probe", "ss", 1.98, 27, "high")
    assert crossings.locked_match(moved, [hot]) == "hot at 1.98 V and 27 C"


def test_config_replaces_locked_corners():
    project = tomllib.loads(crossings.PROJECT.read_text())
    limits_file = tomllib.loads(crossings.LIMITS.read_text())
    config = tomllib.loads(crossings.crossing_config(project, limits_file, crossings.CROSSINGS))
    assert "include" not in config and "spec" not in config and "fault" not in config
    names = [corner["name"] for corner in config["corner"]]
    count = len(crossings.CROSSINGS)
    assert names[:count] == [f"cross{index}" for index in range(1, count + 1)]
    assert names[count:] == [corner["name"] for corner in limits_file["corner"]]
    assert all(corner["params"] == {"vdata": 1.8} for corner in config["corner"])
    assert "res" not in config["corner"][10]
    assert config["corner"][6]["res"] == config["corner"][6]["cap"] == "low"
    assert config["library"] == project["library"]
    assert config["bench"] == project["bench"]
