#!/usr/bin/env python3
"""Draw the ring's tuning curves by band: f against VCTRL for each of the 16 bands, at each run of
the ring bench given (one panel a run).

    python3 benches/plot_tuning.py OUT.png "COMMAND THAT MADE THE RUNS" RUN_FOLDER [RUN_FOLDER ...]

Each RUN_FOLDER is one ring bench run (benches/ring.sp, a folder of `signoff sim
signoff/ibrim.toml ring`), whose run.log holds the bench's table: a line `* band   f (MHz) at VCTRL
= V1 V2 V3 V` and one line `* band K : f1 f2 f3` for each band 0 .. 15. The panel's title is the
folder's name (its corner and temperature). A missing log or table, a band missing or twice, or
an unparsed number stops the script (exit status 1) and draws nothing.
"""
import pathlib
import re
import sys

HEAD = re.compile(r"^\* band\s+f \(MHz\) at VCTRL =((?:\s+[-+0-9.eE]+)+)\s+V\s*$")
ROW = re.compile(r"^\* band (\d+) :((?:\s+\S+)+)\s*$")
BANDS = 16


def read_table(text, name="run.log"):
    """(VCTRL points in V, {band: [f in MHz at each point]}) from a ring bench log's text.
    Raises ValueError when the table is missing, a band is missing or given twice, a row's
    count of values differs from the head's, or a value is not a positive number."""
    vs, rows = None, {}
    for line in text.splitlines():
        m = HEAD.match(line)
        if m:
            if vs is not None:
                raise ValueError(f"{name}: two band tables")
            vs = [float(w) for w in m.group(1).split()]
            continue
        m = ROW.match(line)
        if m and vs is not None:
            band = int(m.group(1))
            if band in rows:
                raise ValueError(f"{name}: band {band} twice")
            try:
                fs = [float(w) for w in m.group(2).split()]
            except ValueError:
                raise ValueError(f"{name}: band {band}: a value is not a number") from None
            if len(fs) != len(vs) or not all(f > 0 for f in fs):
                raise ValueError(f"{name}: band {band}: {len(fs)} values, expected {len(vs)} "
                                 "positive frequencies")
            rows[band] = fs
    if vs is None:
        raise ValueError(f"{name}: no band table")
    if sorted(rows) != list(range(BANDS)):
        missing = sorted(set(range(BANDS)) - set(rows))
        raise ValueError(f"{name}: bands {missing} missing")
    return vs, rows


def main(argv) -> int:
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 1
    out, command, runs = pathlib.Path(argv[1]), argv[2], [pathlib.Path(a) for a in argv[3:]]
    tables = []
    for run in runs:
        log = run / "run.log"
        try:
            tables.append((run.name, *read_table(log.read_text(), str(log))))
        except (OSError, ValueError) as exc:
            print(f"plot_tuning: {exc}", file=sys.stderr)
            return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cols = min(3, len(tables))
    nrows = (len(tables) + cols - 1) // cols
    fig, axes = plt.subplots(nrows, cols, figsize=(3.2 * cols, 2.8 * nrows), squeeze=False,
                             sharey=True)
    for ax, (name, vs, rows) in zip(axes.flat, tables):
        for band in range(BANDS):
            ax.plot(vs, rows[band], "o-", ms=2, lw=0.8, color=f"C{band % 10}")
        for f in (600, 800, 1000):
            ax.axhline(f, color="0.7", lw=0.6, ls=":")
        ax.set_title(name.replace("_", " "), fontsize=8)
        ax.set_xlabel("VCTRL (V)", fontsize=7)
        ax.tick_params(labelsize=7)
    for ax in axes.flat[len(tables):]:
        ax.axis("off")
    for ax in axes[:, 0]:
        ax.set_ylabel("f (MHz), bands 0 (top) .. 15", fontsize=7)
    fig.suptitle("ibrim_ring tuning curves by band (ring bench, the drawn ring's extraction)",
                 fontsize=9)
    fig.text(0.01, 0.005, f"run: {command}", fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 0.95))
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=60)
    print(f"plot_tuning: {out} from {len(tables)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
