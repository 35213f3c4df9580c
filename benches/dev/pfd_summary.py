#!/usr/bin/env python3
"""Development summary of pfd bench runs: per mismatch sample the figures of benches/pfd_post.py,
then per corner the mean and sd of the zero at T = 0 and the trim step, the worst static error and
the cal_fail count. Also the carry step (zero at T = -1 less zero at T = 0, in DIV - REFD, from the
post's zero list) against the mean step. Usage: python3 benches/dev/pfd_summary.py FOLDER... (each
a run's spec/pfd folder or a folder of sample folders)."""
import pathlib
import re
import sys

import numpy as np

KEYS = ["static_phase_error_ps", "sampler_d_ps", "trim_code", "pfd_zero_t0_ps", "trim_step_ps",
        "trim_cover_ps", "sampler_bracket_ps"]


def sample(f):
    t = f.read_text()
    v = {k: float(m.group(1)) for k in KEYS if (m := re.search(rf"^{k} = (\S+)", t, re.M))}
    m = re.search(r"zero of Q per code \(DIV - REFD, ps\), -16..15: (.*)", t)
    if m:
        z = np.array([float(x) for x in m.group(1).split()])
        st = np.diff(z)
        v["carry"] = z[16] - z[15]
        v["step_mean"] = float(np.mean(np.delete(st, 15)))
    v["fail"] = "calibration fails" in t
    return v


def main():
    for arg in sys.argv[1:]:
        p = pathlib.Path(arg)
        files = sorted(p.glob("*/post.log"), key=lambda f: (f.parent.name.split("_")[0],
                                                             int(f.parent.name.split("_")[-1])))
        by = {}
        for f in files:
            by.setdefault(f.parent.name.split("_")[0], []).append((f.parent.name, sample(f)))
        for c, rows in by.items():
            for name, v in rows:
                s = " ".join(f"{k.replace('_ps', '')} {v[k]:.2f}" for k in KEYS if k in v)
                if "carry" in v:
                    s += f" carry {v['carry']:+.2f} (step {v['step_mean']:+.2f})"
                print(f"{arg} {name}: {'CAL_FAIL ' if v['fail'] else ''}{s}")
            z = np.array([v["pfd_zero_t0_ps"] for _, v in rows if "pfd_zero_t0_ps" in v])
            e = np.array([v["static_phase_error_ps"] for _, v in rows if "static_phase_error_ps" in v])
            st = np.array([v["trim_step_ps"] for _, v in rows if "trim_step_ps" in v])
            nf = sum(v["fail"] for _, v in rows)
            back = sum(1 for _, v in rows if "carry" in v and v["carry"] > 0)
            print(f"{arg} {c}: {len(rows)} samples, cal_fail {nf}, static error max {e.max():.2f} "
                  f"mean {e.mean():.2f}; zero at T = 0 mean {z.mean():.2f} sd {z.std(ddof=1):.2f} ps "
                  f"(of {z.size}); trim step mean {st.mean():.3f} ps; carry backwards in {back}")


if __name__ == "__main__":
    main()
