"""Tests of flow/flow_report.py on report snippets with known answers (tests/cases/flow/)."""
from pathlib import Path

import pytest

from flow import flow_report
from flow.flow_report import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# --- route violations ------------------------------------------------------------------------
def test_route_violations_last_iteration():
    # 25, then 2, then 0: the last count, not the largest
    assert flow_report.route_violations(case("route_ok.log")) == 0


def test_route_violations_left():
    # 0 in an earlier iteration, 3 left after the last one
    assert flow_report.route_violations(case("route_left.log")) == 3


@pytest.mark.parametrize("name", ["route_garbled.log", "route_none.log", "route_cut.log"])
def test_route_violations_fails(name):
    with pytest.raises(ReportError):
        flow_report.route_violations(case(name))


def test_route_violations_empty():
    with pytest.raises(ReportError):
        flow_report.route_violations("")


# --- derate ----------------------------------------------------------------------------------
@pytest.mark.parametrize("name, pct", [
    ("derate_equal.sdc", 5.0),
    ("derate_late_wider.sdc", 5.0),    # late 7 %, early 5 %
    ("derate_early_wider.sdc", 5.0),   # early 7 %, late 5 %
    ("derate_split.sdc", 4.0),         # one combination of 4 % among 6 %; nets' 10 % not read
    ("derate_override.sdc", 6.0),      # a later late derate replaces an earlier one
])
def test_derate_pct(name, pct):
    assert flow_report.derate_pct(case(name)) == pytest.approx(pct)


@pytest.mark.parametrize("name", ["derate_net_only.sdc", "derate_late_only.sdc",
                                  "derate_garbled.sdc", "derate_on_cells.sdc",
                                  "derate_none.sdc"])
def test_derate_pct_fails(name):
    with pytest.raises(ReportError):
        flow_report.derate_pct(case(name))


def test_derate_pct_not_an_sdc():
    with pytest.raises(ReportError):
        flow_report.derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")


# --- slacks ----------------------------------------------------------------------------------
def test_worst_slacks():
    assert flow_report.worst_slacks(case("sta_ok.log")) == pytest.approx((1.1804, 0.3121))


def test_worst_slacks_negative():
    assert flow_report.worst_slacks(case("sta_negative.log")) == pytest.approx((4.0576, -0.0391))


@pytest.mark.parametrize("name", ["sta_no_min.log", "sta_inf.log", "sta_garbled.log",
                                  "sta_twice.log"])
def test_worst_slacks_fails(name):
    with pytest.raises(ReportError):
        flow_report.worst_slacks(case(name))


# --- cells -----------------------------------------------------------------------------------
def test_cell_usage_less_physical():
    # Total 2500 cells, 31000.00 um2, less 560 fillers (3000.00 um2) and 51 taps (700.50 um2)
    count, area = flow_report.cell_usage(case("cells_final.log"))
    assert count == 2500 - 560 - 51
    assert area == pytest.approx(31000.00 - 3000.00 - 700.50)


def test_cell_usage_synthesis():
    # no physical-only rows: the Total as it stands
    assert flow_report.cell_usage(case("cells_synth.log")) == (1908, pytest.approx(25559.45))


@pytest.mark.parametrize("name", ["cells_bad_total.log", "cells_no_total.log",
                                  "cells_garbled.log", "sta_ok.log"])
def test_cell_usage_fails(name):
    with pytest.raises(ReportError):
        flow_report.cell_usage(case(name))


# --- a missing report ------------------------------------------------------------------------
def test_missing_report_fails(tmp_path):
    from flow import run_flow
    with pytest.raises(SystemExit) as exc:
        run_flow.read(tmp_path / "5_2_route.log")
    assert exc.value.code == 1
