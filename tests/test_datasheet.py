"""Tests of docs/datasheet.py, the datasheet's generator, on inputs with known answers
(tests/cases/datasheet/): signoff's table.md and values.csv, a limits file, SPICE cells, a
SystemVerilog header, the flow's log and report.json; a missing or garbled input must fail."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "docs" / "datasheet.py")
ds = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ds)
DatasheetError = ds.DatasheetError


def small():
    corners, rows = ds.read_limits(CASES / "limits_small.toml")
    return corners, rows, {row["name"]: row for row in rows}


def entries(table="table_ok.md", values="values_ok.csv"):
    corners, rows, _ = small()
    return {entry["spec"]["name"]: entry for entry in ds.judged(
        rows, corners, ds.read_table(CASES / table), ds.read_values(CASES / values), "small")}


# --- table.md ----------------------------------------------------------------------------------
def test_table_reads_every_row():
    rows = ds.read_table(CASES / "table_ok.md")
    assert [row["Row"] for row in rows] == ["Lock (loop)", "Overlap (ring)", "Bandwidth (model)",
                                            "Jitter (model estimate)", "Spur, stretch", "Static phase error"]
    lock, overlap, bw, jit, spur, spe = rows
    assert (lock["word"], lock["schematic"], lock["stretch"]) == ("met", True, False)
    assert (overlap["word"], overlap["schematic"]) == ("met", False)
    assert (jit["word"], spur["word"], spur["stretch"]) == ("missed", "missed", True)
    assert spe["word"] == "not measured" and spe["Worst"] is None and spe["Where"] == ""
    assert (bw["Limit"], bw["Worst"], bw["Least"], bw["Greatest"], bw["Where"]) == \
        ("at least 1, at most 8", 7.8, 1.5, 7.8, "ss ratio=6")


@pytest.mark.parametrize("name", ["table_missing_column.md", "table_bad_status.md", "table_bad_header.md",
                                  "table_bad_number.md", "table_unparsed_row.md", "table_no_separator.md",
                                  "table_not_a_row.md",
                                  "no_such_table.md"])
def test_table_garbled_fails(name):
    with pytest.raises(DatasheetError):
        ds.read_table(CASES / name)


# --- values.csv --------------------------------------------------------------------------------
def test_values_split_corner_and_point():
    values = ds.read_values(CASES / "values_ok.csv")
    assert len(values) == 13
    one = values[4]
    assert (one["row"], one["corner"], one["point"], one["value"], one["netlist"]) == \
        ("overlap", "tt", "temp=125", 30.0, "configured")
    assert values[0]["point"] == "" and values[0]["corner"] == "tt"


@pytest.mark.parametrize("name", ["values_missing_column.csv", "values_bad_value.csv", "values_bad_netlist.csv",
                                  "values_short_row.csv", "no_such_values.csv"])
def test_values_garbled_fails(name):
    with pytest.raises(DatasheetError):
        ds.read_values(CASES / name)


# --- worst and margin, in both orders ------------------------------------------------------------
@pytest.mark.parametrize("row, low, high, worst", [
    ({"max": 30}, 3.0, 12.5, 12.5),          # a max: the largest
    ({"min": 10}, 11.0, 40.0, 11.0),         # a min: the smallest
    ({"min": 1, "max": 8}, 1.5, 7.8, 7.8),   # both: the nearer to its limit (margin 0.2 against 0.5)
    ({"min": 1, "max": 8}, 1.1, 7.5, 1.1),   # both: the other side (margin 0.1 against 0.5)
])
def test_worst_in_both_orders(row, low, high, worst):
    a, b = {"value": low}, {"value": high}
    assert ds.worst(row, [a, b])["value"] == worst
    assert ds.worst(row, [b, a])["value"] == worst


def test_margin_signs():
    assert ds.margin({"max": 30}, 12.5) == pytest.approx(17.5)
    assert ds.margin({"max": 8}, 9) == pytest.approx(-1)
    assert ds.margin({"min": 10}, 11) == pytest.approx(1)
    assert ds.margin({"max": -35}, -33) == pytest.approx(-2)   # a spur 2 dB above its limit
    assert ds.limit_words({"min": 1, "max": 8}) == "at least 1, at most 8"
    assert ds.limit_words({"max": -35}) == "at most -35"


# --- the rows against the specification ----------------------------------------------------------
def test_rows_by_corner():
    got = entries()
    assert [value["value"] for value in got["lock"]["by_corner"]["ss"]] == [12.5]
    assert [value["value"] for value in got["overlap"]["by_corner"]["ff"]] == [20.0, 11.0]
    assert got["overlap"]["by_corner"]["ss"] == []
    assert got["unrun"]["row"] is None and got["unrun"]["values"] == []   # not judged: listed, not left out
    assert got["spe"]["row"]["word"] == "not measured"


@pytest.mark.parametrize("table, values", [
    ("table_worst_wrong.md", "values_ok.csv"),      # table.md's worst is not the figures' worst
    ("table_limit_differs.md", "values_ok.csv"),    # a limit that is not the specification's
    ("table_unknown_row.md", "values_ok.csv"),      # a row that is no row of the specification
    ("table_ok.md", "values_unknown_corner.csv"),   # a corner that the limits do not have
    ("table_ok.md", "values_missing_row.csv"),      # a measured row with no figure
])
def test_rows_that_disagree_fail(table, values):
    with pytest.raises(DatasheetError):
        entries(table, values)


def test_spec_table_cells():
    got = entries()
    corners, _, _ = small()
    lines, notes = ds.spec_table(list(got.values()), corners, ["ibrim_ring"], {}, [], "small")
    table = {line.split(" | ")[0][2:]: line.split(" | ") for line in lines[2:]}
    assert lines[0].startswith("| Row (the specification's words) | Limit | tt | ss | ff | Margin |")
    # overlap: the worst at ff is 11 at temp=125, of 2 points; the margin +1 %
    assert table["Overlap (ring)"][4] == "11 (temp=125; 2 points, 11 to 20)"
    assert table["Overlap (ring)"][3] == "not in this run"
    assert table["Overlap (ring)"][5] == "+1 % (at ff temp=125)"
    assert table["Overlap (ring)"][6] == "extracted layout"
    # bandwidth: the worst at tt is the low one (1.5, margin 0.5) over 3 (margin 2)
    assert table["Bandwidth (model)"][2] == "1.5 (ratio=6; 2 points, 1.5 to 3)"
    assert table["Bandwidth (model)"][5] == "+0.2 MHz (at ss ratio=6)"
    assert table["Bandwidth (model)"][6] == "model (fed by block runs: schematic blocks, ibrim_ring extracted)"
    assert table["Jitter (model estimate)"][6].startswith("model estimate from simulated sensitivities and device noise")
    assert table["Jitter (model estimate)"][7] == "missed |"
    assert table["Spur, stretch"][5] == "-2 dBc (at tt)"
    assert table["Spur, stretch"][7] == "missed (stretch, gates nothing) |"
    assert table["Static phase error"][2:5] == ["not measured"] * 3
    assert table["Never run"][2:5] == ["not judged"] * 3
    assert table["Never run"][7] == "not judged in this run |"
    assert notes == []


def test_samples_are_called_so():
    spec = {"name": "spe", "max": 20, "figure": "pfd.static_phase_error_ps"}
    values = [{"value": v, "corner": "tt", "point": f"sample {k}"} for k, v in enumerate([3.5, 14.2, 9.0], 1)]
    entry = {"spec": spec, "row": {"word": "met"}, "values": values, "by_corner": {"tt": values}}
    assert ds.corner_cell(entry, "tt", False) == "14.2 (sample 2; 3 samples, 3.5 to 14.2)"


def test_report_of_another_configuration_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run_whole", run)
    shutil.copy(CASES / "ring_run" / "report.json", run / "report.json")
    with pytest.raises(DatasheetError):
        ds.generate(run, ROOT, CASES / "ring_run")


def test_pending_rows_say_so():
    got = entries()
    assert ds.status_of(got["jit"], ["small:spec:jit"], "small") == "missed; pending (signoff/pending)"
    assert ds.status_of(got["jit"], ["small:spec:j*"], "small") == "missed; pending (signoff/pending)"
    assert ds.status_of(got["jit"], ["other:spec:jit"], "small") == "missed"


# --- SPICE: device areas and ports ---------------------------------------------------------------
def test_device_areas_known():
    areas = ds.device_areas(CASES / "cell_known.sp", "t_cell")
    assert areas["mos"] == pytest.approx(35.73)
    assert areas["res"] == pytest.approx(23.0)
    assert areas["cmim"] == pytest.approx(200.0)
    assert areas["devices"] == 16 and areas["wire_caps"] == 1
    assert ds.estimate(areas) == pytest.approx(ds.LAYOUT_FACTOR * 58.73 + ds.CMIM_FACTOR * 200.0)


@pytest.mark.parametrize("name", ["cell_unknown_device.sp", "cell_missing_subckt.sp", "cell_plain_resistor.sp",
                                  "cell_no_width.sp", "cell_unclosed.sp", "no_such_cell.sp"])
def test_device_areas_garbled_fail(name):
    with pytest.raises(DatasheetError):
        ds.device_areas(CASES / name, "t_cell")


def test_spice_values():
    assert ds.spice_value("0.13u", {}, "") == pytest.approx(0.13e-6)
    assert ds.spice_value("2meg", {}, "") == pytest.approx(2e6)
    assert ds.spice_value("{wn*2}", {"wn": 1e-6}, "") == pytest.approx(2e-6)
    for wrong in ("4x", "{wn}", "{__import__('os')}"):
        with pytest.raises(DatasheetError):
            ds.spice_value(wrong, {}, "")


def test_subckt_ports():
    assert ds.subckt_ports(CASES / "ports_ok.sp", "t_top") == [("VDD", "B"), ("VSS", "B"), ("A", "I"), ("Y", "O")]
    with pytest.raises(DatasheetError):
        ds.subckt_ports(CASES / "ports_no_direction.sp", "t_top")
    with pytest.raises(DatasheetError):
        ds.subckt_ports(CASES / "ports_ok.sp", "t_other")


def test_module_ports():
    assert ds.module_ports(CASES / "ctrl_ok.sv", "t_ctrl") == [
        ("clk", "input", 1, ""), ("addr", "input", 4, "[3:0]"), ("data", "output", 8, "[7:0]"), ("flag", "output", 1, "")]
    with pytest.raises(DatasheetError):
        ds.module_ports(CASES / "ctrl_bad.sv", "t_ctrl")
    with pytest.raises(DatasheetError):
        ds.module_ports(CASES / "ctrl_ok.sv", "t_missing")


# --- the flow's log and report.json --------------------------------------------------------------
def test_flow_area():
    assert ds.flow_area(CASES / "flow_ok.log") == (1900, 26106.0, "ihp-sg13g2")
    for name in ("flow_no_area.log", "flow_twice.log", "flow_garbled.log", "no_such.log"):
        with pytest.raises(DatasheetError):
            ds.flow_area(CASES / name)


def test_report_garbled_fails():
    with pytest.raises(DatasheetError):
        ds.read_report(CASES / "report_garbled.json")


# --- the whole datasheet -------------------------------------------------------------------------
def test_datasheet_of_a_whole_run():
    text = ds.generate(CASES / "run_whole", ROOT, CASES / "ring_run", commit="abc1234")
    first = text.splitlines()[2]
    assert "docs/datasheet.py" in first and "tests/cases/datasheet/run_whole" in first
    assert "`signoff run signoff/ibrim.toml`, verdict SIGNOFF OPEN" in first
    # every row of the specification is there, judged or listed as not judged
    _, rows = ds.read_limits(ROOT / "signoff/ibrim.limits.toml")
    for row in rows:
        assert f"| {row['about']} |" in text
    assert text.count("| not judged in this run") == len(rows) - 6
    assert "| Jitter-transfer peaking, every ratio (model) | at most 1 dB | 0.61 (ratio=10 temp=-40) | " \
           "0.3 (ratio=6 temp=-40) | 6.12 (ratio=8 temp=125) | -5.12 dB (at ff ratio=8 temp=125) |" in text
    assert "0 (n/c)" in text
    assert "Total at tt, 1.0 GHz, N = 10: 1.85 mW" in text
    assert "| ibrim_ctrl | 1900 cells |" in text and "| 26106 |" in text
    assert "| 4000 | drawn (report.json of tests/cases/datasheet/ring_run" in text
    assert "| ibrim_bias | 12 |" in text
    assert "static_phase_error, as the run's report gives it: 3 of 30 runs failed" in text
    assert "fault-logic caught" in text
    for plot in ds.PLOTS:
        assert f"(plots/{plot[0]})" in text
    assert "an estimate from simulated sensitivities and device noise" in text
    # what a locked loop follows: in the operating conditions, before the specification's table
    assert text.index(ds.BAND_HELD) > text.index("## Operating conditions")
    assert text.index(ds.BAND_HELD) < text.index("## Specification")


def test_datasheet_with_no_ring_run(tmp_path):
    text = ds.generate(CASES / "run_whole", ROOT, tmp_path / "absent")
    assert "Not read:" in text
    assert "not read from a layout" in text


@pytest.mark.parametrize("remove", ["spec/table.md", "spec/values.csv", "netlists", "spec/flow"])
def test_missing_input_fails(tmp_path, remove):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run_whole", run)
    target = run / remove
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    out = tmp_path / "datasheet.md"
    assert ds.main([str(run), str(out), "--ring-run", str(CASES / "ring_run")]) == 1
    assert not out.exists()


def test_garbled_report_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run_whole", run)
    shutil.copy(CASES / "report_garbled.json", run / "report.json")
    with pytest.raises(DatasheetError):
        ds.generate(run, ROOT, CASES / "ring_run")


def test_main_writes(tmp_path):
    out = tmp_path / "datasheet.md"
    assert ds.main([str(CASES / "run_whole"), str(out), "--ring-run", str(CASES / "ring_run")]) == 0
    assert out.read_text().startswith("# ibrim datasheet\n")


# --- the loop gain at each model point ---------------------------------------------------------
def test_model_points_read_with_known_figures():
    pts = {(p["corner"], p["ratio"], p["temp"]): p for p in ds.model_points(CASES / "run_whole")}
    # the standby point is left out; the corner's own temperature has temp None
    assert sorted(pts) == [("ff", 8, 125.0), ("ss", 6, -40.0), ("tt", 10, None)]
    assert pts[("tt", 10, None)]["loop_beta"] == 0.2254
    assert pts[("tt", 10, None)]["beta_window_hi"] == 0.28
    assert pts[("ss", 6, -40.0)]["beta_window_lo"] is None
    assert pts[("ff", 8, 125.0)]["realign_mu"] == 0.032


def test_model_points_in_the_datasheet():
    text = ds.generate(CASES / "run_whole", ROOT, CASES / "ring_run")
    assert "| tt | corner's own | 10 | 2 | 2 | 0.225 | 0.065 .. 0.280 | 1.143 | 0.031 | 3.38 | 1.12 |" in text
    assert "| ff | 125 | 8 | 9 | 3 | 0.372 | 0.070 .. 0.250 (outside) | 1.098 | 0.032 | 4.18 | 1.54 |" in text
    assert "| ss | -40 | 6 | 4 | 2 | 0.148 | none | 1.203 | 0.030 | 2.22 | 1.54 |" in text
    assert "0.9999" not in text and "1.000 |" not in text


@pytest.mark.parametrize("damage", ["no_beta", "bad_name", "one_edge", "twice", "garbled"])
def test_model_points_garbled_fail(tmp_path, damage):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run_whole", run)
    log = run / "spec/model/tt_ratio_10/command.log"
    text = log.read_text()
    if damage == "no_beta":
        log.write_text(text.replace("loop_beta = 0.2254\n", ""))
    elif damage == "bad_name":
        (run / "spec/model/tt_ratio_10").rename(run / "spec/model/tt_N_10")
    elif damage == "one_edge":
        log.write_text(text.replace("beta_window_lo = 0.0650\n", ""))
    elif damage == "twice":
        log.write_text(text + "loop_beta = 0.3\n")
    else:
        log.write_text(text.replace("loop_beta = 0.2254", "loop_beta = 0.2x54"))
    with pytest.raises(DatasheetError):
        ds.model_points(run)


def test_model_point_named_by_a_sim_with_a_float_ratio(tmp_path):
    # `signoff sim ... --at ratio=10` names the folder tt_ratio_10.0_temp_-40
    run = tmp_path / "run"
    shutil.copytree(CASES / "run_whole", run)
    (run / "spec/model/tt_ratio_10").rename(run / "spec/model/tt_ratio_10.0_temp_-40")
    pts = {(p["corner"], p["ratio"], p["temp"]) for p in ds.model_points(run)}
    assert ("tt", 10, -40.0) in pts and ("tt", 10, None) not in pts
