"""Tests of flow/flow_report.py on report snippets with known answers (tests/cases/flow/), and of
flow/retimer_setup.py's reading and setup rule on made-up delays."""
import math
from pathlib import Path

import pytest

from flow import flow_report, retimer_setup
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


# --- check_setup -----------------------------------------------------------------------------
def test_setup_checks_none():
    # both markers, no warning between them
    assert flow_report.setup_checks(case("setup_none.log")) == {}


def test_setup_checks_unconstrained():
    # the committed SDC's false path from early and standby left their first flops untimed
    assert flow_report.setup_checks(case("setup_unconstrained.log")) == {
        "unconstrained_endpoints": 2}


def test_setup_checks_several_kinds():
    # singular and plural forms, three kinds, each with its listing
    assert flow_report.setup_checks(case("setup_several.log")) == {
        "unconstrained_endpoints": 1, "unclocked_register_pins": 3,
        "outputs_without_output_delay": 1}


@pytest.mark.parametrize("name", ["setup_garbled.log", "setup_short_list.log",
                                  "setup_stray.log", "setup_unknown_kind.log",
                                  "setup_no_end.log", "sta_ok.log", "limits_ok.log"])
def test_setup_checks_fails(name):
    with pytest.raises(ReportError):
        flow_report.setup_checks(case(name))


def test_setup_checks_empty():
    with pytest.raises(ReportError):
        flow_report.setup_checks("")


# --- slew, capacitance and fanout limits -----------------------------------------------------
def test_limit_violations_none():
    assert flow_report.limit_violations(case("limits_ok.log")) == {
        "slew": 0, "cap": 0, "fanout": 0}


def test_limit_violations_some():
    # unequal row counts under each heading, in another order than the session prints them;
    # the slew and cap counts agree with the rows; fanout from its rows alone
    assert flow_report.limit_violations(case("limits_some.log")) == {
        "slew": 2, "cap": 1, "fanout": 4}


@pytest.mark.parametrize("name", ["limits_garbled.log", "limits_no_cap_count.log",
                                  "limits_twice.log", "limits_count_mismatch.log",
                                  "limits_no_end.log", "limits_row_outside.log",
                                  "limits_bad_count.log", "sta_ok.log"])
def test_limit_violations_fails(name):
    with pytest.raises(ReportError):
        flow_report.limit_violations(case(name))


# --- the checks' figures and the bench's failure ---------------------------------------------
CLEAN = {"slow": {}, "fast": {}}
NO_LIMITS = {"slow": {"slew": 0, "cap": 0, "fanout": 0}, "fast": {"slew": 0, "cap": 0, "fanout": 0}}


def test_check_figures_clean():
    figures = flow_report.check_figures(CLEAN, NO_LIMITS)
    assert figures == {name: 0 for name in flow_report.CHECK_FIGURES}
    assert flow_report.check_failures(CLEAN, NO_LIMITS) == []


@pytest.mark.parametrize("slow, fast", [(2, 5), (5, 2)])
def test_check_figures_largest_corner(slow, fast):
    checks = {"slow": {"unconstrained_endpoints": slow}, "fast": {"unconstrained_endpoints": fast}}
    limits = {"slow": {"slew": slow, "cap": 0, "fanout": fast},
              "fast": {"slew": fast, "cap": 1, "fanout": slow}}
    figures = flow_report.check_figures(checks, limits)
    assert figures == {"unconstrained_endpoints": 5, "max_slew_violations": 5,
                       "max_cap_violations": 1, "max_fanout_violations": 5}
    # every non-zero count of every corner fails the bench, each in its own message
    assert len(flow_report.check_failures(checks, limits)) == 2 + 2 + 1 + 2


def test_check_failures_other_warning():
    # a check_setup warning that is not a figure still fails the bench
    checks = {"slow": {"unclocked_register_pins": 3}, "fast": {}}
    failures = flow_report.check_failures(checks, NO_LIMITS)
    assert failures == ["corner slow: check_setup: 3 unclocked_register_pins"]


def test_check_figures_corners_differ():
    with pytest.raises(ReportError):
        flow_report.check_figures({"slow": {}}, NO_LIMITS)
    with pytest.raises(ReportError):
        flow_report.check_figures({}, {})


# --- the retimer's setup (flow/retimer_setup.py) ---------------------------------------------
NS = 1e-9


def test_retimer_setup_of_known():
    # the step between 0 (10 % late and more) and 0.1 ns; given out of order
    offsets = [0.2, -0.1, 0.1, 3.0, 0.0, -0.2]
    delays = [2.15, 12.0, 2.2, 2.15, 2.5, 12.0]
    s = retimer_setup.setup_of([o * NS for o in offsets], [d * NS for d in delays], 2.15 * NS)
    assert s == pytest.approx(0.1 * NS)


def test_retimer_setup_of_pushout_bound():
    # 8 % late passes, 12 % late fails: the 10 % bound, not twice or half of it
    offsets = [0.0, 0.1, 0.2, 3.0]
    assert retimer_setup.setup_of(offsets, [2.24, 2.16, 2.0, 2.0], 2.0) == 0.1
    assert retimer_setup.setup_of(offsets, [2.16, 2.24, 2.0, 2.0], 2.0) == 0.2


def test_retimer_setup_of_contiguous():
    # a pass below a failing offset does not count: the setup is where passing starts for good
    offsets = [-0.2, -0.1, 0.0, 0.1, 3.0]
    delays = [2.0, 2.0, math.inf, 2.0, 2.0]
    assert retimer_setup.setup_of(offsets, delays, 2.0) == 0.1


def test_retimer_setup_of_before_fall():
    # an ENR change before REF's fall (a negative delay) is not a pass
    assert retimer_setup.setup_of([0.0, 0.1, 3.0], [-0.5, 2.0, 2.0], 2.0) == 0.1


@pytest.mark.parametrize("delays, settled", [([3.0, 3.0, 3.0], 2.0),
                                             ([2.0, 2.0, 2.0], math.inf),
                                             ([2.0, 2.0, 2.0], -1.0)])
def test_retimer_setup_of_fails(delays, settled):
    with pytest.raises(retimer_setup.SetupError):
        retimer_setup.setup_of([0.0, 0.1, 3.0], delays, settled)


def test_retimer_setup_of_unequal_lists():
    with pytest.raises(retimer_setup.SetupError):
        retimer_setup.setup_of([0.0, 0.1], [2.0], 2.0)


def test_retimer_setups_by_edge():
    # two edges, each with its own step and settled delay, in trials_of's order
    grids = {"rise": [0.0, 0.1], "fall": [0.0, 0.1]}
    assert retimer_setup.trials_of(grids) == [("rise", 0.0), ("rise", 0.1),
                                              ("rise", retimer_setup.S_SETTLED),
                                              ("fall", 0.0), ("fall", 0.1),
                                              ("fall", retimer_setup.S_SETTLED)]
    delays = dict(enumerate([9.0, 2.0, 2.0, 3.0, 3.1, 3.0]))
    assert retimer_setup.setups(grids, delays) == {"rise": (0.1, 2.0), "fall": (0.0, 3.0)}


def test_retimer_parse():
    log = ("noise\nretimer_trial 0 5.525e-09 7.7e-09\nretimer_trial 1 1.5525e-08 -1\n"
           "retimer_trial 2 5.525e-09 1.77e-08\n")
    got = retimer_setup.parse(log, 3)
    assert got[0] == pytest.approx(2.175e-9)
    assert got[1] == math.inf          # no ENR change in the run: missed
    assert got[2] == pytest.approx(12.175e-9)


@pytest.mark.parametrize("log", [
    "retimer_trial 0 5.525e-09 7.7e-09\n",                                    # a trial missing
    "retimer_trial 0 5.525e-09 7.7e-09\nretimer_trial 1 -1 7.7e-09\n",        # no REF fall
    "retimer_trial 0 5.525e-09 7.7e-09\nretimer_trial 1 5.5e-09 seven\n",     # garbled
    "retimer_trial 0 5.525e-09 7.7e-09\nretimer_trial 0 5.525e-09 7.7e-09\n",  # twice
    "retimer_trial 0 5.525e-09 7.7e-09\nretimer_trial 1 5.5e-09\n",           # cut
    ""])
def test_retimer_parse_fails(log):
    with pytest.raises(retimer_setup.SetupError):
        retimer_setup.parse(log, 2)


def test_retimer_ports():
    text = ("* a comment\n.subckt ibrim_selcnt_inv A Y VDD VSS wn=0.4u\n.ends\n"
            ".subckt ibrim_selcnt VDD VSS CLK FB N1 N0 EN SEL DIV OWN REFM REFD FREE REF ENI\n"
            "+ ENR RSTN\n")
    assert retimer_setup.ports(text)[-3:] == ["ENI", "ENR", "RSTN"]
    with pytest.raises(retimer_setup.SetupError):
        retimer_setup.ports(".subckt ibrim_selcnt VDD VSS REF ENI ENR XTRA\n")
    with pytest.raises(retimer_setup.SetupError):
        retimer_setup.ports(".subckt ibrim_selcnt_inv A Y VDD VSS\n")


def test_retimer_deck(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt ibrim_selcnt VDD VSS REF ENI ENR\n.ends\n")
    text = retimer_setup.deck("ss", -40, [("rise", 0.1 * NS), ("fall", 0.3 * NS)], cell)
    assert "mos_ss" in text and "res_wcs" in text and ".temp -40" in text
    assert ".param vdd=1.14" in text
    # ENI's edge starts 25 ps before its mid-rail time, s before the trial's REF fall
    assert "pwl(0 0 5.400000e-09 0 5.450000e-09 {vdd})" in text
    assert "pwl(0 {vdd} 1.520000e-08 {vdd} 1.525000e-08 0)" in text
    assert "Xsc1 vdd 0 ref1 eni1 enr1 ibrim_selcnt" in text
    assert "meas tran rf_1 when v(ref1)=$&vth fall=2" in text


def test_retimer_cases():
    assert retimer_setup.cases(["tt"]) == [("tt", -40), ("tt", 27), ("tt", 125)]
    assert retimer_setup.cases(["ss", "ff"]) == [("ss", -40), ("ss", 125), ("ff", -40),
                                                 ("ff", 125)]
    with pytest.raises(retimer_setup.SetupError):
        retimer_setup.cases(["sf"])
