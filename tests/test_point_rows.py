"""The model bench's choice of what a point simulates (benches/model_bench.py: point_rows,
capture_plan, point_line): each point runs what the rows that read it need."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import model_bench as mb  # noqa: E402


def test_the_corners_own_point_reads_the_cold_lock_and_at_n10_the_jitter():
    for n in (6, 8, 10):
        r = mb.point_rows(n, False, 27.0, 27.0)
        assert r["cold_lock"] and r["bandwidth"] and r["peaking"] and not r["relock"]
        assert r["jitter"] == (n == 10)
        assert mb.capture_plan(r)[0] == "full"


def test_a_temperature_end_reads_only_the_small_signal_rows():
    for n in (6, 8, 10):
        for t in (-40.0, 125.0):
            r = mb.point_rows(n, False, t, 27.0)
            assert not (r["cold_lock"] or r["jitter"] or r["relock"])
            plan, why = mb.capture_plan(r)
            assert plan == "narrow" and "small-signal" in why
    # at ff the corner's own temperature is -40 C: that end is the corner's own point
    assert mb.capture_plan(mb.point_rows(6, False, -40.0, -40.0))[0] == "full"
    assert mb.capture_plan(mb.point_rows(6, False, 125.0, -40.0))[0] == "narrow"


def test_the_standby_points_read_the_relock_rows_on_the_full_plan():
    r = mb.point_rows(10, True, -40.0, 27.0)
    assert r["relock"] and not r["cold_lock"] and not r["jitter"]
    plan, why = mb.capture_plan(r)
    assert plan == "full" and "wake" in why
    # a standby point at another ratio is read by no relock row
    assert not mb.point_rows(8, True, -40.0, 27.0)["relock"]
    line = mb.point_line(r, plan, why)
    assert "rows bandwidth, peaking, relock" in line and "trim run yes" in line
    assert "noise runs no" in line and "the wake yes" in line


def test_an_unreadable_temperature_fails():
    for t, own in ((float("nan"), 27.0), (27.0, float("nan")), ("27", 27.0)):
        with pytest.raises(mb.BenchError):
            mb.point_rows(10, False, t, own)
