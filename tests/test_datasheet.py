"""Datasheet generator tests"""

import argparse
import json
import os
import shutil

import pytest

from baolift import datasheet
from baolift.datasheet import DatasheetError

TESTS = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(TESTS, "cases")
CONFIG = os.path.join(CASES, "datasheet.toml")
REPORT = os.path.join(CASES, "datasheet_report.json")
VALUES = os.path.join(CASES, "datasheet_values.csv")
CORNERS = ["tt", "ss_cold"]


def load(values=VALUES, report=REPORT):
    config = datasheet.read_config(CONFIG, root=TESTS)
    rows = datasheet.config_rows(config, CONFIG)
    corners = [corner["name"] for corner in config["corners"]]
    assert corners == CORNERS
    parsed = datasheet.read_values(values, rows, corners)
    return rows, parsed, datasheet.read_report(report), corners


def results_by_name(values=VALUES, report=REPORT):
    rows, parsed, report_data, corners = load(values, report)
    results = datasheet.summarize(rows, parsed, report_data, corners, report)
    return {result.row.name: result for result in results}


def rewrite(tmp_path, source, old, new):
    with open(source) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / os.path.basename(source)
    path.write_text(text.replace(old, new, 1))
    return str(path)


def test_config_follows_include():
    config = datasheet.read_config(CONFIG, root=TESTS)
    names = [spec["name"] for spec in config["specs"]]
    print("rows", names)
    assert names[:4] == ["latency", "latency_reversed", "level", "level_reversed"]
    assert names[-1] == "agreement"


@pytest.mark.parametrize("name, corner, worst, margin", [
    ("latency", "ss_cold", 1.8, 0.2),
    ("latency_reversed", "tt", 1.8, 0.2),
    ("level", "ss_cold", 1.1, 0.1),
    ("level_reversed", "tt", 1.1, 0.1),
])
def test_worst_corner_in_both_orders(name, corner, worst, margin):
    result = results_by_name()[name]
    print(name, result.worst.where(), result.worst.value, result.margin)
    assert result.worst.corner == corner
    assert result.worst.value == worst
    assert result.margin == pytest.approx(margin, abs=1e-12)
    assert result.status == "met"


def test_worst_of_two_loads_and_two_limits():
    result = results_by_name()["error"]

    # 0.9 at tt is 0.1 from the upper limit, -1.3 at ss_cold is 0.3 past the lower one
    assert result.corners["tt"].value == 0.9
    assert result.corners["ss_cold"].value == -1.3
    assert result.worst.corner == "ss_cold"
    assert result.margin == pytest.approx(-0.3, abs=1e-12)
    assert result.status == "missed"
    assert result.reason == "the load regulation is still open"


def test_samples_and_statistic():
    results = results_by_name()
    mismatch = results["error_mismatch"]
    print("samples", mismatch.samples, mismatch.sample_count)
    assert mismatch.corners == {}
    assert mismatch.samples.sample == 2 and mismatch.samples.value == -0.7
    assert mismatch.sample_count == 3
    assert mismatch.margin == pytest.approx(0.3, abs=1e-12)
    offset = results["offset"]
    assert offset.samples.statistic == "sigma" and offset.samples.count == 3
    assert offset.worst.where() == "tt, sigma of 3 samples"
    assert offset.margin == pytest.approx(1.75)


def test_stretch_and_not_measured():
    results = results_by_name()
    stretch = results["efficiency_stretch"]
    assert stretch.status == "stretch, missed"
    assert stretch.margin == pytest.approx(-10.5)
    agreement = results["agreement"]
    assert agreement.status == "not measured"
    assert agreement.worst is None
    assert agreement.source == datasheet.MODEL_SOURCE


def test_table_cells():
    results = results_by_name()
    lines = datasheet.results_table([results["latency"], results["error_mismatch"]], CORNERS)
    text = "\n".join(lines)
    print(text)
    assert "     - 1.8 (ss_cold)\n     - 0.2\n     - met" in text
    assert "     - -0.7 (sample 2 of 3)" in text
    assert "     - at most 2 ns" in text
    assert "     - -1 to 1 %" in text


def test_missing_inputs_fail(tmp_path):
    rows, _, _, corners = load()
    with pytest.raises(DatasheetError, match="no values file"):
        datasheet.read_values(str(tmp_path / "values.csv"), rows, corners)
    with pytest.raises(DatasheetError, match="no sign-off report"):
        datasheet.read_report(str(tmp_path / "report.json"))
    with pytest.raises(DatasheetError, match="no such configuration"):
        datasheet.read_config(str(tmp_path / "baolift.toml"))


def test_garbled_value_fails():
    with pytest.raises(DatasheetError, match=r"datasheet_values_garbled.csv:7: value '1.1 V'"):
        load(values=os.path.join(CASES, "datasheet_values_garbled.csv"))


@pytest.mark.parametrize("old, new, message", [
    ("level,tt,1.4,V,schematic", "level,tt,1.4,V", "4 fields"),
    ("level,tt,1.4,V,schematic", "level,tt,1.4,mV,schematic", "unit 'mV'"),
    ("level,tt,1.4,V,schematic", "level,ff_hot,1.4,V,schematic", "corner ff_hot"),
    ("level,tt,1.4,V,schematic", "level,tt at 1.8 V,1.4,V,schematic", "unreadable place"),
    ("level,tt,1.4,V,schematic", "levels,tt,1.4,V,schematic", "row levels"),
    ("level,tt,1.4,V,schematic", "level,tt,nan,V,schematic", "not finite"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "header"),
])
def test_garbled_lines_fail(tmp_path, old, new, message):
    path = rewrite(tmp_path, VALUES, old, new)
    with pytest.raises(DatasheetError, match=message):
        load(values=path)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "OPEN", "checks": {')
    with pytest.raises(DatasheetError, match="not a signoff report"):
        datasheet.read_report(str(path))


def test_report_that_disagrees_fails(tmp_path):
    # A pass with a missed value means the report and the values are from different runs
    path = rewrite(tmp_path, REPORT, '"name": "error", "status": "fail"',
                   '"name": "error", "status": "pass"')
    with pytest.raises(DatasheetError, match="row error passed"):
        results_by_name(report=path)

    # A row missing from the report
    with open(REPORT) as handle:
        report = json.load(handle)
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="row latency is not in the report"):
        results_by_name(report=str(path))


def hook_args(tmp_path, leave_out):
    doc = tmp_path / "doc"
    doc.mkdir(exist_ok=True)
    return argparse.Namespace(model=str(tmp_path / "model"), doc=str(doc), leave_out=leave_out)


def test_missing_model_input_stops(tmp_path):
    with pytest.raises(DatasheetError, match="LEAVE_OUT=load"):
        datasheet.model_plots(hook_args(tmp_path, []), CORNERS)
    with pytest.raises(DatasheetError, match="LEAVE_OUT=histogram"):
        datasheet.model_plots(hook_args(tmp_path, ["load", "trim"]), CORNERS)


def test_left_out_plots_are_said(tmp_path):
    plots, left_out = datasheet.model_plots(hook_args(tmp_path, ["load", "trim", "histogram"]),
                                            CORNERS)
    print(left_out)
    assert plots == {}
    assert sorted(left_out) == ["histogram", "load", "trim"]
    context = {"plots": plots, "left_out": left_out}
    text = " ".join(" ".join(datasheet.hook_section(context, "load", "caption", "alt")).split())
    print(text)
    assert "is left out of this issue (LEAVE_OUT=load)" in text
    assert "tt holds no model.json from the model bench" in text


def test_model_file_is_checked(tmp_path):
    folder = tmp_path / "model" / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    path = folder / "model.json"
    # A model bench's file with a load missing from the model's outputs and no divider
    path.write_text(json.dumps({"transistors_v": {"0": 5.01, "100": 4.99, "200": 4.98},
                                "model_v": {"0": 5.0, "100": 4.99},
                                "comparator": {"offset_v": 0.001}}))
    files, problem = datasheet.model_files(str(tmp_path / "model"), CORNERS)
    assert files is None and "ss_cold" in problem
    files, problem = datasheet.model_files(str(tmp_path / "model"), ["tt"])
    assert files == {"tt": str(path)}
    with pytest.raises(DatasheetError, match="loads columns"):
        datasheet.read_model(str(path), "loads")
    with pytest.raises(DatasheetError, match="codes columns"):
        datasheet.read_model(str(path), "codes")


def test_model_file_known_columns(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"transistors_v": {"200": 4.98, "0": 5.01},
                                "model_v": {"0": 5.02, "200": 4.97},
                                "divider": {"ratios": [0.25, 0.24]},
                                "comparator": {"offset_v": 0.003}}))
    loads, model, transistors = datasheet.read_model(str(path), "loads")
    assert loads == [0.0, 200.0] and model == [5.02, 4.97] and transistors == [5.01, 4.98]
    codes, vout = datasheet.read_model(str(path), "codes")
    assert codes == [0, 1]
    assert vout == pytest.approx([1.203 / 0.25, 1.203 / 0.24])


def test_large_histogram_fails(tmp_path):
    model = tmp_path / "model"
    model.mkdir()
    (model / "ripple_tt.png").write_bytes(b"\0" * datasheet.PNG_LIMIT)
    with pytest.raises(DatasheetError, match="more than"):
        datasheet.model_plots(hook_args(tmp_path, ["load", "trim"]), CORNERS)
    shutil.rmtree(model)


def test_bench_log_figures(tmp_path):
    folder = tmp_path / "spec" / "comparator" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        "idd_avg             =  -3.436055e-05 from=  1.000000e-08 to=  9.000100e-08\n"
        "idd_ua = 34.3606\n"
        "stress_max_v = 1.88771\n")
    assert datasheet.bench_figure(str(tmp_path), "comparator", "tt", "idd_ua") == 34.3606
    with pytest.raises(DatasheetError, match="no idd_avg"):
        datasheet.bench_figure(str(tmp_path), "comparator", "tt", "idd_avg")
    with pytest.raises(DatasheetError, match="no idd_ua"):
        datasheet.bench_figure(str(tmp_path), "comparator", "ss_cold", "idd_ua")


def test_model_noise_when_present(tmp_path):
    folder = tmp_path / "spec" / "model" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("voc_v = 7.1\nnoise_uv = 85.5\nerror_pct = 0.2\n")
    assert datasheet.model_noise(str(tmp_path), CORNERS) == {"ss_cold": 85.5}


def test_place_with_parameters(tmp_path):
    path = rewrite(tmp_path, VALUES, "latency,tt,1.5,ns,schematic",
                   "latency,tt vref=1.236,1.5,ns,schematic")
    _, values, _, _ = load(values=path)
    first = values[0]
    assert (first.corner, first.params, first.where()) == ("tt", " vref=1.236", "tt vref=1.236")
