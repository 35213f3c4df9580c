"""Tests of the wake bench's alignment of the transistors' cycles by REF edge
(benches/wake_bench.py, by_ref_edge): a cycle without its N periods leaves a gap, so that the
transistors' and the model's columns stay cycle by cycle."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import wake_bench as wb  # noqa: E402
import model_bench as mb  # noqa: E402

T = 10e-9


def test_cycles_land_on_their_ref_edges_with_gaps():
    t_ref = 5.5e-9 + T * np.arange(8)           # edge 0 launches, cycles 1 .. 7
    # cycles 2 and 3 lost their N periods: the measure lists cycles 1, 4, 5, 6, 7
    t_e = t_ref[[1, 4, 5, 6, 7]] + 0.3e-12
    e = np.array([-294.0, 746.2, 649.1, 555.3, 410.0]) * 1e-12
    fe = np.array([0.01, 0.02, 0.03, 0.04, 0.05])
    e_k, fe_k = wb.by_ref_edge(t_ref, t_e, e, fe)
    assert e_k.size == 7
    assert e_k[0] == pytest.approx(-294.0e-12) and e_k[3] == pytest.approx(746.2e-12)
    assert np.isnan(e_k[1]) and np.isnan(e_k[2]) and np.isnan(fe_k[2])
    assert fe_k[6] == pytest.approx(0.05)
    # the relock counts the gaps as out of tolerance: cycle 4 on is not within 30 ps here
    assert wb.relock_cycle(np.nan_to_num(e_k, nan=1.0), np.nan_to_num(fe_k, nan=1.0)) is None
    ok = np.array([-294.0, 20.0, 10.0, 5.0, 4.0]) * 1e-12
    e_k, fe_k = wb.by_ref_edge(t_ref, t_e, ok, np.zeros(5))
    assert wb.relock_cycle(np.nan_to_num(e_k, nan=1.0), np.nan_to_num(fe_k, nan=1.0)) == 3


def test_an_edge_off_every_ref_edge_or_on_the_launch_fails():
    t_ref = 5.5e-9 + T * np.arange(4)
    for t in (t_ref[1] + 0.3 * T, t_ref[0]):
        with pytest.raises(mb.BenchError):
            wb.by_ref_edge(t_ref, [t], [0.0], [0.0])
