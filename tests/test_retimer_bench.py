"""Tests of the retimer bench's measurement (the .control block of benches/retimer.sp): the bench's
own sources for REF and RSTN, the cells taken out, and each copy's ENR drawn by a source with
known changes, so that every figure has a known answer. ngspice runs the deck (no devices)."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/retimer.sp"
MID = 25e-12     # the sources' 50 ps edges cross mid-rail 25 ps after they start

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")


def falls_rises(copy):
    """REF's mid-rail falling and rising edges of a copy (s), as the bench's sources put them."""
    if copy in "ab":
        hi = 5e-9
    elif copy == "e":
        hi = 4e-9
    elif copy == "f":
        hi = 6e-9
    else:
        hi = None
    if hi is not None:
        rises = [0.5e-9 + 10e-9 * k + MID for k in range(13)]
        falls = [r + hi for r in rises]
        return falls, rises
    if copy == "c":
        falls = [5.5, 15.5, 50.5, 60.5, 70.5, 105.5, 115.5]
        rises = [0.5, 10.5, 20.5, 55.5, 65.5, 100.5, 110.5, 120.5]
    else:
        falls = [5.5, 15.5, 25.5, 35.5, 45.5, 55.5, 65.5, 100.5, 115.5]
        rises = [0.5, 10.5, 20.5, 30.5, 40.5, 50.5, 60.5, 70.5, 110.5, 120.5]
    return [x * 1e-9 + MID for x in falls], [x * 1e-9 + MID for x in rises]


CLEARS = [22.5e-9 + MID, 58.5e-9 + MID, 80.5e-9 + MID]   # copy d's RSTN falls
# each copy's expected changes: (REF fall index, or "c" and the clear's index; new level)
EXPECTED = {
    "a": [(0, 1), (2, 0), (4, 1), (6, 0), (8, 1), (11, 0)],
    "b": [(0, 1), (2, 0), (3, 1), (5, 0), (6, 1), (8, 0), (9, 1)],
    "c": [(0, 1), (2, 0), (3, 1), (5, 0)],
    "d": [(0, 1), ("c", 0), (4, 1), ("c", 1), (6, 1), ("c", 2)],
    "e": [(0, 1), (2, 0), (4, 1), (6, 0), (8, 1)],
    "f": [(0, 1), (2, 0), (4, 1), (6, 0), (8, 1)],
}


def base_delays():
    """A delay (s) for every expected change, unequal so that a swapped pick shows."""
    d = {c: [2.0e-9 + 0.013e-9 * i + 0.1e-9 * n for i in range(len(ev))]
         for n, (c, ev) in enumerate(EXPECTED.items())}
    d["d"][1] = d["d"][3] = d["d"][5] = 0.3e-9
    d["d"][3] = 0.25e-9
    d["d"][5] = 0.35e-9
    return d


def changes(copy, delays, late=()):
    """ENR's mid-rail changes (time, new level) of a copy; the changes in ``late`` are made at the
    REF fall after their own (as a race passed late)."""
    falls, _ = falls_rises(copy)
    out = []
    for i, ((k, lvl), dl) in enumerate(zip(EXPECTED[copy], delays)):
        if k == "c":
            out.append((CLEARS[lvl] + dl, 0))
        else:
            out.append((falls[k + (1 if i in late else 0)] + dl, lvl))
    return out


def pwl(events, extra=()):
    """A PWL source text for mid-rail changes: 50 ps edges centred on each time."""
    pts = [(0.0, 0.0)]
    level = 0.0
    for t, lvl in sorted(list(events) + list(extra)):
        v = 1.2 * lvl
        pts += [(t - MID, level), (t + MID, v)]
        level = v
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def deck(enr):
    """The bench with its cells taken out and ENR of each copy from enr[copy] (PWL text)."""
    keep = []
    for line in BENCH.read_text().splitlines():
        if line.startswith((".include", "Xsc_", "Cenr_")):
            continue
        keep.append(line)
    body = "\n".join(keep)
    src = "\n".join(f"Venr_{c} enr_{c} 0 {enr[c]}" for c in enr)
    body = body.replace("\n.options", "\n" + src + "\n.options", 1)
    return "* retimer bench measurement test\n.param vdd=1.2\n" + body + "\n"


def run(tmp_path, enr):
    (tmp_path / "t.sp").write_text(deck(enr))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    p = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True,
                       env={"PATH": "/usr/bin:/bin:/usr/local/bin:" + str(pathlib.Path(shutil.which(
                           "ngspice")).parent), "HOME": str(tmp_path),
                            "SPICE_USERINIT_DIR": str(tmp_path)}, timeout=600)
    figs = dict((m.group(1), float(m.group(2))) for m in
                re.finditer(r"^(\w+) = (-?[\d.eE+-]+)\s*$", p.stdout, flags=re.M))
    return p.returncode, figs, p.stdout


def expected_figures(delays, late=()):
    """The figures the bench should print for ENR drawn by changes(); ns."""
    r = {}
    a = [x * 1e9 for x in delays["a"]]
    b = [x * 1e9 for x in delays["b"]]
    c = [x * 1e9 for x in delays["c"]]
    d = [x * 1e9 for x in delays["d"]]
    r["rise_delay_ns"], r["fall_delay_ns"], r["early_delay_ns"], r["low_fall_delay_ns"] = a[:4]
    r["hold_delay_ns"] = min(a[4], a[5])
    r["setup_delay_ns"] = max(b[0], b[2], b[4], b[6])
    r["setup_late"] = float(len(late))
    r["stop_high_delay_ns"], r["stop_low_delay_ns"] = c[1], c[3]
    r["clear_delay_ns"] = max(d[1], d[3], d[5])
    r["clear_release_delay_ns"] = min(d[2], d[4])
    sync, margins = [], []
    for copy in EXPECTED:
        falls, rises = falls_rises(copy)
        mg = []
        for i, ((k, _), dl) in enumerate(zip(EXPECTED[copy], delays[copy])):
            if k == "c":
                continue
            kk = k + (1 if (copy == "b" and i in late) else 0)
            t = falls[kk] + dl
            nxt = min(x for x in rises if x > falls[kk])
            sync.append(dl * 1e9)
            mg.append((nxt - t) * 1e9)
        margins += mg
        if copy == "e":
            r["duty40_min_delay_ns"] = min(x * 1e9 for x in delays["e"])
            r["duty40_low_margin_ns"] = min(mg)
        if copy == "f":
            r["duty60_min_delay_ns"] = min(x * 1e9 for x in delays["f"])
            r["duty60_low_margin_ns"] = min(mg)
    r["min_delay_ns"], r["max_delay_ns"], r["low_margin_ns"] = min(sync), max(sync), min(margins)
    r["wrong_changes"] = r["missing_changes"] = 0.0
    return r


def all_enr(delays, late_b=(), extra=None):
    extra = extra or {}
    return {c: pwl(changes(c, delays[c], late_b if c == "b" else ()), extra.get(c, ()))
            for c in EXPECTED}


def test_known_changes_give_their_figures(tmp_path):
    delays = base_delays()
    rc, figs, out = run(tmp_path, all_enr(delays))
    assert rc == 0, out[-2000:]
    for name, want in expected_figures(delays).items():
        assert figs[name] == pytest.approx(want, abs=2e-3), name


def test_the_picks_follow_the_values_in_both_orders(tmp_path):
    delays = base_delays()
    # hold: the later of copy a's two changes at a REF rise the smaller; setup: the first of b's
    # rises the largest; clear: the first clear the slowest, the release's second the quicker
    delays["a"][4], delays["a"][5] = 2.4e-9, 2.2e-9
    delays["b"][0], delays["b"][6] = 2.9e-9, 2.1e-9
    delays["d"][1], delays["d"][5] = 0.45e-9, 0.2e-9
    delays["d"][2], delays["d"][4] = 2.6e-9, 2.05e-9
    rc, figs, out = run(tmp_path, all_enr(delays))
    assert rc == 0, out[-2000:]
    want = expected_figures(delays)
    for name in ("hold_delay_ns", "setup_delay_ns", "clear_delay_ns", "clear_release_delay_ns",
                 "min_delay_ns", "max_delay_ns", "low_margin_ns"):
        assert figs[name] == pytest.approx(want[name], abs=2e-3), name
    assert figs["hold_delay_ns"] == pytest.approx(2.2, abs=2e-3)
    assert figs["setup_delay_ns"] == pytest.approx(2.9, abs=2e-3)
    assert figs["clear_delay_ns"] == pytest.approx(0.45, abs=2e-3)
    assert figs["clear_release_delay_ns"] == pytest.approx(2.05, abs=2e-3)


def test_a_race_passed_at_the_next_fall_counts_late_and_its_delay_from_that_fall(tmp_path):
    delays = base_delays()
    rc, figs, out = run(tmp_path, all_enr(delays, late_b=(6,)))
    assert rc == 0, out[-2000:]
    assert figs["setup_late"] == 1
    assert figs["setup_delay_ns"] == pytest.approx(max(delays["b"][i] for i in (0, 2, 4, 6)) * 1e9,
                                                   abs=2e-3)


def test_a_change_in_refs_high_half_is_wrong_and_its_own_is_missing(tmp_path):
    delays = base_delays()
    delays["a"][3] = 5.4e-9          # copy a's low-half fall, 0.4 ns after REF's next rise
    rc, figs, out = run(tmp_path, all_enr(delays))
    assert rc == 1
    assert "ERROR" in out
    assert figs["wrong_changes"] == 1 and figs["missing_changes"] == 1
    assert figs["low_fall_delay_ns"] == -1


def test_a_change_too_soon_after_refs_fall_fails(tmp_path):
    delays = base_delays()
    delays["e"][2] = 0.6e-9          # under the 1 ns that the ring's threshold asks
    rc, figs, out = run(tmp_path, all_enr(delays))
    assert rc == 1
    assert figs["wrong_changes"] == 1 and figs["missing_changes"] == 1
    assert figs["duty40_min_delay_ns"] == -1


def test_a_glitch_on_enr_and_a_slow_clear_fail(tmp_path):
    delays = base_delays()
    delays["d"][3] = 0.7e-9          # the short clear's fall later than 0.5 ns after RSTN
    glitch = {"c": [(72.0e-9, 0), (72.3e-9, 1)]}   # ENR down and up while REF is stopped low
    rc, figs, out = run(tmp_path, all_enr(delays, extra=glitch))
    assert rc == 1
    assert figs["clear_delay_ns"] == -1
    assert figs["wrong_changes"] == 3 and figs["missing_changes"] == 1


def test_a_missing_enr_fails_with_no_pass(tmp_path):
    delays = base_delays()
    enr = all_enr(delays)
    del enr["f"]
    rc, figs, out = run(tmp_path, enr)
    assert rc == 1
    assert "ERROR" in out
    assert figs["missing_changes"] == len(EXPECTED["f"])
    assert figs["duty60_min_delay_ns"] == -1
