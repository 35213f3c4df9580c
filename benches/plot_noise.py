#!/usr/bin/env python3
"""Draw the phase-noise plot by source from what the model bench's tt run left in its folder
(phase_noise.csv, written at N = 10 by benches/model_bench.py), into docs/plots/phase_noise_tt.png.

Run from the project's root after `signoff sim signoff/ibrim.toml model --corner tt --at ratio=10`:
    python3 benches/plot_noise.py [RUN_FOLDER] [OUT.png]
RUN_FOLDER defaults to that run's point folder, build/signoff/ibrim.sim.model/spec/model/tt_ratio_10.0.
It fails (exit 1) when the file is missing or garbled; it draws nothing then.
"""
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/ibrim.sim.model/spec/model/tt_ratio_10.0"
OUT = ROOT / "docs/plots/phase_noise_tt.png"
COLUMNS = ("f_hz", "ring_white", "ring_flicker", "pump", "total")
LABELS = {"ring_white": "ring, white (thermal)", "ring_flicker": "ring, flicker",
          "pump": "pump, bias and lpf (charge on the loop capacitor)", "total": "total"}


def read(path):
    """The header lines (# ...) and the columns of phase_noise.csv."""
    lines = Path(path).read_text().splitlines()
    head = [ln[1:].strip() for ln in lines if ln.startswith("#")]
    rows = list(csv.reader(ln for ln in lines if ln and not ln.startswith("#")))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: the column line is not {','.join(COLUMNS)}")
    data = {c: [] for c in COLUMNS}
    for k, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}: row {k} has {len(row)} values")
        for c, x in zip(COLUMNS, row):
            data[c].append(float(x))
    if len(data["f_hz"]) < 2 or len(head) < 2:
        raise ValueError(f"{path}: no data, or the run's header lines are missing")
    return head, data


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else OUT
    head, data = read(run / "phase_noise.csv")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    styles = {"ring_white": "-", "ring_flicker": "--", "pump": ":", "total": "-"}
    for c in COLUMNS[1:]:
        ax.semilogx(data["f_hz"], data[c], styles[c], lw=2.2 if c == "total" else 1.4,
                    color="k" if c == "total" else None, label=LABELS[c])
    ax.set_xlabel("offset from the 1.0 GHz carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("Phase noise by source at 1.0 GHz, N = 10, tt: an estimate from simulated\n"
                 "sensitivities and device noise, schematic blocks, the ring extracted", fontsize=9)
    rj = head[1].split()
    if len(rj) != 8 or rj[0::2] != ["rj_ps", "ring_white", "ring_flicker", "pump"]:
        raise ValueError(f"phase_noise.csv: second header line {head[1]!r} is not the rj line")
    fig.text(0.01, 0.01, "run: signoff sim signoff/ibrim.toml model --corner tt --at ratio=10\n"
             f"rj 1 to 50 MHz {float(rj[1]):.3f} ps rms (ring white {float(rj[3]):.3f}, "
             f"ring flicker {float(rj[5]):.3f}, pump {float(rj[7]):.3f})", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"plot_noise: {out} from {run / 'phase_noise.csv'}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as exc:
        print(f"plot_noise: {exc}", file=sys.stderr)
        sys.exit(1)
