"""Known answers of the capture range in every realignment run of the model (ibrim.model:
settle_state, realign_run's start 'settled', step_response), on a synthetic curve that
over-corrects steeply on the early side, and the check that every run of the benches and of the
model's own functions passes a capture range."""
import ast
import math
from pathlib import Path

import numpy as np
import pytest

from ibrim import model as m

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
T = m.T_REF
N, C, K_T, V_LOCK = 10, 3e-12, 0.9e-9, 0.6
ICP = 0.2 * C / (N * K_T)                  # beta = 0.2
LIMIT = -120 * PS                          # the early limit: a stall beyond it
CAPTURE = (LIMIT, math.inf)


def ring():
    """A ring linear in VCTRL, N x f_ref at V_LOCK, K_T = -dT/dVCTRL there."""
    f0 = N * m.F_REF
    slope = K_T * f0 ** 2
    return m.MeasuredRing([V_LOCK - 0.1, V_LOCK + 0.1], [f0 - 0.1 * slope, f0 + 0.1 * slope])


def steep_curve():
    """The displacement follows the offset (rho = 1) from -100 ps on, and over-corrects with a
    slope of 20 beyond it (e(-120 ps) = -500 ps; not extrapolated past -120 ps); no memory."""
    x = np.array([-120, -100, -50, 0, 50, 100, 200, 400]) * PS
    e = np.array([-500, -100, -50, 0, 50, 100, 200, 400]) * PS
    return m.RealignCurve(x, e, x, np.zeros_like(x), 0.0, 1.0, 0.0)


def test_the_steep_curve():
    cv = steep_curve()
    assert cv.e(-110 * PS) == pytest.approx(-300 * PS, rel=1e-9)
    for x in (-140 * PS, -120.001 * PS, 400.001 * PS):
        with pytest.raises(ValueError, match="not extrapolated"):
            cv.e(x)
    assert cv.e(-120 * PS) == pytest.approx(-500 * PS, rel=1e-9)
    assert cv.e(80 * PS) == pytest.approx(80 * PS, rel=1e-9)


V_SLOW = V_LOCK - 0.033          # the ring 3 % slow: N periods 306 ps over T_ref


def test_settle_state_holds_the_capture_range():
    """From a start 306 ps slow a cycle (held: x = -306 ps), the first cycles (beyond -120 ps)
    are lost, the pump pulls the ring in, and the loop settles at the lock point; without a
    range given, the curve's outermost point bounds the recursion the same way (the curve is not
    extrapolated, so the steep early end is never run past -120 ps into a cycle slip)."""
    cv = steep_curve()
    g0 = T - N / ring().f(V_SLOW)
    assert g0 == pytest.approx(-306 * PS, rel=0.01)
    st = m.settle_state(ring(), V_SLOW, N, ICP, C, curve=cv, capture=CAPTURE)
    assert m.settle_state(ring(), V_SLOW, N, ICP, C, curve=cv) == st
    # settled at the ring's lock point (x0 = x_os = 0: the offset at the pump's zero)
    assert st["v"] == pytest.approx(V_LOCK, abs=1e-7)
    assert abs(st["p"]) < 1e-15 and st["m"] == 0.0
    run = m.realign_run(ring(), V_SLOW, N, ICP, np.full(st["cycles"], T), C, curve=cv,
                        capture=CAPTURE)
    assert run["x"][0] == pytest.approx(g0, rel=1e-9)
    lost = np.nonzero(run["lost"])[0]
    assert lost.tolist() == list(range(6))                 # beyond -120 ps, and only those
    assert np.all(run["x"][lost] < LIMIT) and np.all(run["x"][6:] >= LIMIT)
    # a lost cycle keeps the ring's phase: the offset carries, plus the cycle's g
    assert run["x"][1] == pytest.approx(run["x"][0] + run["g"][1], rel=1e-9)
    # where every offset lies inside the range, the range changes nothing
    v_near = V_LOCK - 0.01
    a = m.settle_state(ring(), v_near, N, ICP, C, curve=cv)
    b = m.settle_state(ring(), v_near, N, ICP, C, curve=cv, capture=CAPTURE)
    assert a == b


def test_the_settled_start_passes_the_capture_range_on():
    """realign_run's start 'settled' and step_response settle with the capture range they are
    given: from the slow start they start settled (errors 0); a range narrower than the curve's
    points is the one that counts."""
    cv = steep_curve()
    r = np.full(12, T)
    lost = [np.count_nonzero(m.realign_run(ring(), V_SLOW, N, ICP, np.full(60, T), C, curve=cv,
                                           capture=cap)["lost"])
            for cap in ((LIMIT, 250 * PS), CAPTURE)]
    assert lost[0] > lost[1] > 0
    run = m.realign_run(ring(), V_SLOW, N, ICP, r, C, curve=cv, start="settled",
                        capture=CAPTURE)
    assert np.max(np.abs(run["x"])) < 1e-15 and not run["lost"].any()
    assert np.max(np.abs(m.step_response(ring(), V_SLOW, N, ICP, r, C, curve=cv,
                                         capture=CAPTURE))) < 1e-15


def test_a_step_beyond_the_limit_loses_exactly_its_cycle():
    """A REF edge 140 ps early on the settled loop: with the capture range the step's cycle is
    lost (e = x = -140 ps), the pump's answer (beta x 140 = 28 ps) brings the next offset to
    -112 ps, inside the range, where the curve realigns it (e = -100 + 20 x (-12) = -340 ps), and
    the loop settles; without a range given the curve's outermost point (-120 ps) is the range
    (the curve is not extrapolated): the same response."""
    cv = steep_curve()
    r = np.full(30, T)
    r[5] -= 140 * PS
    assert np.array_equal(m.step_response(ring(), V_LOCK, N, ICP, r, C, curve=cv),
                          m.step_response(ring(), V_LOCK, N, ICP, r, C, curve=cv,
                                          capture=CAPTURE))
    run = m.realign_run(ring(), V_LOCK, N, ICP, r, C, curve=cv, start="settled",
                        capture=CAPTURE)
    assert np.nonzero(run["lost"])[0].tolist() == [5]
    e = m.step_response(ring(), V_LOCK, N, ICP, r, C, curve=cv, capture=CAPTURE)
    assert np.max(np.abs(e[:5])) < 1e-15
    assert e[5] == pytest.approx(-140 * PS, rel=1e-6)
    assert run["x"][6] == pytest.approx(-112 * PS, abs=0.5 * PS)
    assert e[6] == pytest.approx(cv.e(run["x"][6]), rel=1e-12)
    assert e[6] == pytest.approx(-340 * PS, abs=10 * PS)
    # then late of the steep end: realigned on rho = 1, and the loop settles
    assert run["x"][7] > 0 and abs(e[-1]) < 1 * PS
    # a step that stays inside the range loses nothing and reads the curve
    r2 = np.full(30, T)
    r2[5] -= 110 * PS
    e2 = m.step_response(ring(), V_LOCK, N, ICP, r2, C, curve=cv, capture=CAPTURE)
    assert e2[5] == pytest.approx(-300 * PS, rel=1e-6)
    assert np.all(e2 == m.step_response(ring(), V_LOCK, N, ICP, r2, C, curve=cv))


# --- every realignment run passes its capture range

RUNS = {"realign_run", "settle_state", "step_response", "relock_wake", "settling_cycles"}


def run_calls(path, prefix):
    """(line, name, keywords, number of positional arguments) of each call of a realignment run
    in the file: ``prefix`` the name the module is called by (m in the benches), or None for
    the model's own calls."""
    out = []
    for node in ast.walk(ast.parse(path.read_text())):
        if not isinstance(node, ast.Call):
            continue
        f = node.func
        if prefix is None and isinstance(f, ast.Name) and f.id in RUNS:
            name = f.id
        elif (prefix is not None and isinstance(f, ast.Attribute) and f.attr in RUNS
              and isinstance(f.value, ast.Name) and f.value.id == prefix):
            name = f.attr
        else:
            continue
        out.append((node.lineno, name, {k.arg for k in node.keywords}, len(node.args)))
    return out


def test_every_bench_run_of_the_recursion_holds_the_capture_range():
    calls = []
    for path in sorted((ROOT / "benches").glob("*.py")):
        calls += [(path.name, *c) for c in run_calls(path, "m")]
    # the benches' runs (at least these: the model bench's settling and wake, the wake bench's
    # wake, the agreement bench's steps), each with its capture range
    assert {(f, name) for f, _, name, _, _ in calls} >= {
        ("agreement_bench.py", "step_response"), ("model_bench.py", "relock_wake"),
        ("model_bench.py", "settling_cycles"), ("wake_bench.py", "relock_wake")}
    bare = [(f, line, name) for f, line, name, kw, _ in calls if "capture" not in kw]
    assert not bare, f"runs without a capture range: {bare}"


def test_every_run_inside_the_model_passes_its_capture_range_on():
    # capture is settle_state's 11th positional argument and realign_run's 13th
    pos = {"settle_state": 10, "realign_run": 12}
    calls = run_calls(ROOT / "ibrim" / "model.py", None)
    assert {name for _, name, _, _ in calls} >= {"realign_run", "settle_state"}
    bare = [(line, name) for line, name, kw, npos in calls
            if "capture" not in kw and npos <= pos.get(name, 99)]
    assert not bare, f"runs inside the model without the capture range: {bare}"


def test_a_cycle_slip_is_its_own_error_and_the_wake_vctrl_its_formula():
    """realign_run's slip (an offset of half a reference period) raises m.CycleSlip, a
    ValueError, which the model bench takes as a wake that does not relock; wake_vctrl is
    relock_wake's v_iso = v_lock + rate x standby plus CP's share (c_cp / C)(v_cp - v_iso)."""
    assert issubclass(m.CycleSlip, ValueError)
    v_iso, share, v_wake = m.wake_vctrl(0.6, -10.0, 100e-6, 3e-12, 0.1e-12, 0.9)
    assert v_iso == pytest.approx(0.599, abs=1e-12)
    assert share == pytest.approx((0.1 / 3) * (0.9 - 0.599), rel=1e-12)
    assert v_wake == pytest.approx(v_iso + share, rel=1e-12)
    assert m.wake_vctrl(0.6, 0.0, 1e-3, 3e-12) == (0.6, 0.0, 0.6)
    # a ring at 2.5 GHz with N = 10: its own edge comes 6 ns before the reference's, beyond half
    # a reference period in the first cycle; at 1.25 GHz (2 ns early) it is held
    fast = m.MeasuredRing([0.4, 0.8], [2.4e9, 2.6e9])
    slow = m.MeasuredRing([0.4, 0.8], [1.2e9, 1.3e9])
    assert m.realign_run(slow, 0.6, 10, 0.0, np.full(5, m.T_REF), start="parked")["x"][0] == \
        pytest.approx(m.T_REF - 10 / 1.25e9, rel=1e-9)
    with pytest.raises(m.CycleSlip, match="cycle slip"):
        m.realign_run(fast, 0.6, 10, 0.0, np.full(20, m.T_REF), start="parked")
