#!/usr/bin/env python3
"""Split the pfd_pulse bench's spread under mismatch by block, on the same draws.

Each mismatch sample of a pfd_pulse run (`signoff sim signoff/ibrim.toml pfd_pulse --corner C
--samples 10 --out RUN`) is run again with the mismatch of one block alone, every other device
nominal (mm_ok = 0), and the spread (mean and sd over the samples) of UP - DN at zero offset
(updn_skew_ps), the zero net charge's DIV - REF (offset0_ps) and the both-on time (both_on_ps)
is printed for each block, with the sum of the blocks' variances against the whole sample's.

The same draws: the kit's mismatch models skip a device's random draws when its mm_ok is 0, so
with mm_ok = 0 on the other blocks every later device would take another device's draws (a
netlist with three nmos, the first at mm_ok = 0: the second took the first's current). The runs
here therefore use a copy of the kit's model folder (OUT/models, every file copied, none
linked) in which each gated draw is made whatever mm_ok is and applied only where mm_ok = 1:
agauss(A, B, (mm_ok != 1 ? 0 : 1)) becomes ((A) + (mm_ok != 1 ? 0 : 1)*(agauss(A, B, 1) - (A))),
the same for gauss. Each block's devices then hold the draws they had in the whole sample, and
the run with no device edited ("all") must give the sample's own figures: it is checked against
the sample's run.log, and a difference fails the script. Every file that the netlist takes from
the kit's model folder is taken from the copy: ngspice resolves the corner sections' relative
.includes against the folder of the file included last, so with the kit's sg13g2_bondpad.lib
still read from the kit (signoff's run.sp includes it after the corner sections) the copy's
corner files read the kit's own mismatch models: in the pfd_pulse bench one bias nmos at
mm_ok = 0 then moved every later draw (the PFD's first nmos: delvto -21.1 mV in the whole sample,
+1.7 mV with that bias device off), while "all" still matched, as it must with every device on.

Blocks (subcircuits with everything they instantiate; a device belongs to the block of its
subcircuit): pfd (ibrim_pfd), pump (ibrim_pump), sampler (ibrim_sampler), bias (ibrim_bias),
counter (ibrim_selcnt_nor2: the select counter's output NORs that make REF and DIV), gates
(ibrim_pfdb_nand2: the ring's replica gates on EN, which in ibrim_core are the load of the
select counter's enable retimer on its ENR net), drivers (ibrim_pfdb_inv1, ibrim_pfdb_inv2: the
bench's inverters from its edge sources, EN's driver among them). Every device of the bench
must lie in exactly one block, or the script stops. "none" runs every device nominal (once a
corner, on the first sample's netlist).

The EN sweep is cut from the runs (`let jend = 0` for the deck's `let jend = 7`): the figures
here come from the main transient, which runs before it and does not depend on it.

Usage:
    python3 benches/dev/pfd_mismatch_split.py RUN/spec/pfd_pulse OUT tt,ss,ff [BLOCK,..] [-j2] [-s1,2]
BLOCK names from the list above, all and none, or NAME=SUBCKT+SUBCKT.. for a block of several
(default: every block of the list, all and none); the blocks named must not overlap and must
cover every device. -s picks
samples (default: every sample of the run). One ngspice thread a run; -j runs at once (default
2). OUT/summary.csv holds every run's figures. Exit code 1 when a run fails, a figure is missing
or "all" differs from the sample.
"""
import csv
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
GATE = "(mm_ok != 1 ? 0 : 1)"
FIGURES = ["updn_skew_ps", "offset0_ps", "both_on_ps"]
GROUPS = {
    "pfd": ["ibrim_pfd"],
    "pump": ["ibrim_pump"],
    "sampler": ["ibrim_sampler"],
    "bias": ["ibrim_bias"],
    "counter": ["ibrim_selcnt_nor2"],
    "gates": ["ibrim_pfdb_nand2"],
    "drivers": ["ibrim_pfdb_inv1", "ibrim_pfdb_inv2"],
}
# the kit's devices with a mismatch draw (subcircuits of its model files)
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil",
               "rhigh", "cap_cmim", "cap_rfcmim"}


class SplitError(RuntimeError):
    pass


def _close(text, start):
    """Index of the parenthesis that closes the one at text[start]."""
    depth = 0
    for j in range(start, len(text)):
        if text[j] == "(":
            depth += 1
        elif text[j] == ")":
            depth -= 1
            if depth == 0:
                return j
    raise SplitError(f"unbalanced parenthesis after: {text[start:start + 60]!r}")


def _first_arg(args):
    depth = 0
    for k, ch in enumerate(args):
        if ch == "(":
            depth += 1
        elif ch == ")":
            depth -= 1
        elif ch == "," and depth == 0:
            return args[:k].strip()
    raise SplitError(f"a draw with one argument: {args!r}")


def rewrite_models(text):
    """The model text with each gated draw made always and applied only where mm_ok = 1.
    Returns (text, count of draws rewritten)."""
    out, i, n = [], 0, 0
    pat = re.compile(r"\b(agauss|gauss)\(")
    while True:
        m = pat.search(text, i)
        if not m:
            out.append(text[i:])
            return "".join(out), n
        j = _close(text, m.end() - 1)
        inner = text[m.end():j]
        out.append(text[i:m.start()])
        if inner.endswith(", " + GATE):
            args = inner[: -len(", " + GATE)]
            nom = _first_arg(args)
            out.append(f"(({nom}) + {GATE}*({m.group(1)}({args}, 1) - ({nom})))")
            n += 1
        else:
            out.append(text[m.start():j + 1])
        i = j + 1


def make_models(dst, src=KIT_MODELS):
    """Copy the kit's model folder to dst with the draws rewritten; returns the count."""
    files = sorted(p for p in pathlib.Path(src).iterdir() if p.is_file())
    if not files:
        raise SplitError(f"no model files in {src}")
    dst = pathlib.Path(dst)
    dst.mkdir(parents=True, exist_ok=True)
    total = 0
    for p in files:
        t = p.read_text(encoding="latin-1")
        if GATE in t:
            t, n = rewrite_models(t)
            total += n
        (dst / p.name).write_text(t, encoding="latin-1")
    if total == 0:
        raise SplitError(f"no gated draw in {src}: the kit's mismatch models changed")
    return total


def statements(text):
    """The netlist's lines with continuation lines ('+') joined to their statement."""
    out = []
    for line in text.split("\n"):
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _control(s, inside):
    """(whether this line lies in a .control section, whether the next one does)."""
    if re.match(r"\.control\b", s, re.I):
        inside = True
    if inside:
        return True, not re.match(r"\.endc\b", s, re.I)
    return False, False


def _subckt_of(line):
    """The subcircuit (or kit device) that an X line instantiates: its last token with no '='."""
    toks = line.split()
    names = [t for t in toks[1:] if "=" not in t and not t.startswith("{")]
    if len(names) < 2:
        raise SplitError(f"an instance with no subcircuit: {line!r}")
    return names[-1].lower()


def hierarchy(texts):
    """(children, devices, top): children[s] the subcircuits that s instantiates, devices[s] its
    count of kit devices, top the subcircuits and kit devices instantiated outside any subckt
    (key "" in devices for the latter)."""
    children, devices, top = {}, {"": 0}, set()
    defined = set()
    for text in texts:
        for line in statements(text):
            m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
            if m:
                defined.add(m.group(1).lower())
    for text in texts:
        cur, ctl = None, False
        for line in statements(text):
            s = line.strip()
            here, ctl = _control(s, ctl)
            if here:
                continue
            m = re.match(r"\.subckt\s+(\S+)", s, re.I)
            if m:
                cur = m.group(1).lower()
                children.setdefault(cur, set())
                devices.setdefault(cur, 0)
                continue
            if re.match(r"\.ends\b", s, re.I):
                cur = None
                continue
            if not s.lower().startswith("x"):
                continue
            name = _subckt_of(s)
            if name in KIT_DEVICES:
                devices[cur or ""] = devices.get(cur or "", 0) + 1
            elif name in defined:
                if cur is None:
                    top.add(name)
                else:
                    children[cur].add(name)
            else:
                raise SplitError(f"{name}: neither a subcircuit of the netlist nor a kit device")
    return children, devices, top


def closure(roots, children):
    seen, todo = set(), [r.lower() for r in roots]
    while todo:
        s = todo.pop()
        if s in seen:
            continue
        seen.add(s)
        todo.extend(children.get(s, ()))
    return seen


def groups_of(texts, groups=GROUPS):
    """Each block's subcircuits; every device-bearing subcircuit instantiated from the top must
    lie in one block, none in two, and no top-level kit device may be left out."""
    children, devices, top = hierarchy(texts)
    used = closure(top, children)
    out, owner = {}, {}
    for g, roots in groups.items():
        for r in roots:
            if r.lower() not in children:
                raise SplitError(f"block {g}: no subcircuit {r} in the netlist")
        out[g] = closure(roots, children) & used
        for s in out[g]:
            if s in owner:
                raise SplitError(f"subcircuit {s} lies in blocks {owner[s]} and {g}")
            owner[s] = g
    left = sorted(s for s in used if devices.get(s, 0) and s not in owner)
    if left:
        raise SplitError(f"devices outside every block, in {', '.join(left)}")
    if devices.get("", 0):
        raise SplitError(f"{devices['']} kit device(s) at the top level, outside every block")
    return out


def edit(text, keep, models_dir=None, cut_sweep=False):
    """The netlist with mm_ok=0 on every kit device outside the subcircuits in keep (keep None:
    no device edited), its kit model paths moved to models_dir, and the EN sweep cut."""
    out, cur, ctl = [], None, False
    for line in statements(text):
        s = line.strip()
        here, ctl = _control(s, ctl)
        m = re.match(r"\.subckt\s+(\S+)", s, re.I)
        if here:
            pass
        elif m:
            cur = m.group(1).lower()
        elif re.match(r"\.ends\b", s, re.I):
            cur = None
        elif (keep is not None and s.lower().startswith("x") and _subckt_of(s) in KIT_DEVICES
              and cur not in keep):
            if re.search(r"\bmm_ok\s*=", line):
                raise SplitError(f"a device with its own mm_ok: {s!r}")
            line += " mm_ok=0"
        out.append(line)
    text = "\n".join(out)
    if models_dir is not None:
        # every file of the kit's model folder, not only the corner files: ngspice reads the
        # corner sections' relative .includes from the folder of the file included last, so
        # one kit file left in (sg13g2_bondpad.lib) brings back the kit's own mismatch models
        text, n = re.subn(r"\S*/libs\.tech/ngspice/models/([\w.]+\.lib)",
                          lambda mm: f"{models_dir}/{mm.group(1)}", text)
        if re.search(r"libs\.tech/ngspice/models/", text):
            raise SplitError("a kit model path left in the netlist")
    if cut_sweep:
        text, n = re.subn(r"^let jend = \d+$", "let jend = 0", text, flags=re.M)
        if n != 1:
            raise SplitError("no `let jend = N` line to cut the EN sweep")
    return text


def figures(log, names=FIGURES):
    """The run's figures; a missing or garbled one, or an ERROR line, fails."""
    if re.search(r"^ERROR", log, re.M):
        raise SplitError("the run printed ERROR: " + re.search(r"^ERROR.*$", log, re.M).group(0))
    out = {}
    for k in names:
        m = re.search(rf"^{k} = (\S+)\s*$", log, re.M)
        if not m:
            raise SplitError(f"no figure {k}")
        try:
            out[k] = float(m.group(1))
        except ValueError:
            raise SplitError(f"figure {k} is not a number: {m.group(1)!r}") from None
        if not math.isfinite(out[k]):
            raise SplitError(f"figure {k} is {m.group(1)}")
    return out


def spread(values):
    """(n, mean, sd) of a list of at least two values."""
    if len(values) < 2:
        raise SplitError(f"a spread of {len(values)} value(s)")
    return len(values), statistics.fmean(values), statistics.stdev(values)


def keep_only(text, prefix):
    """The earlier edit (benches/dev/sampler_mismatch_split.py uses it): mm_ok=0 on every MOS
    device outside subcircuits named prefix*, on the kit's own models. It does not keep the
    draws: with the kit's models a device at mm_ok = 0 makes no draw, so the devices after it
    take other draws than in the whole sample (see above)."""
    out, cur = [], None
    for line in text.split("\n"):
        m = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if m:
            cur = m.group(1)
        elif re.match(r"\s*\.ends", line, re.I):
            cur = None
        elif (re.search(r"sg13_lv_(n|p)mos", line) and not line.lstrip().startswith(("*", "."))
              and not (cur and cur.startswith(prefix))):
            line += " mm_ok=0"
        out.append(line)
    return "\n".join(out)


def spiceinit(folder):
    root = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    osdi = sorted(root.glob("*.osdi"))
    if not osdi:
        raise SplitError(f"no OSDI models in {root}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {p}" for p in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main(argv):
    jobs_n, pick = 2, None
    args = []
    for a in argv:
        if a.startswith("-j"):
            jobs_n = int(a[2:])
        elif a.startswith("-s"):
            pick = {int(k) for k in a[2:].split(",")}
        else:
            args.append(a)
    src, out = pathlib.Path(args[0]).resolve(), pathlib.Path(args[1]).resolve()
    corners = args[2].split(",")
    names, groups = [], {}
    for g in (args[3].split(",") if len(args) > 3 else list(GROUPS) + ["all", "none"]):
        name, _, subs = g.partition("=")
        if subs:
            groups[name] = subs.split("+")
        elif name in GROUPS:
            groups[name] = GROUPS[name]
        elif name not in ("all", "none"):
            raise SplitError(f"no block {name}")
        names.append(name)
    out.mkdir(parents=True, exist_ok=True)
    spiceinit(out)
    shutil.rmtree(out / "models", ignore_errors=True)
    make_models(out / "models")
    jobs = []
    for c in corners:
        samples = sorted(src.glob(f"{c}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
        if pick:
            samples = [p for p in samples if int(p.name.rsplit("_", 1)[1]) in pick]
        if not samples:
            raise SplitError(f"no sample of {c} in {src}")
        for s in samples:
            k = int(s.name.rsplit("_", 1)[1])
            texts = {n: (s / n).read_text() for n in ("run.sp", "cells.spice")}
            grp = groups_of(list(texts.values()), groups) if groups else {}
            for g in names:
                if g == "none" and s != samples[0]:
                    continue          # every device nominal: the same run for every seed
                keep = None if g == "all" else (set() if g == "none" else grp[g])
                d = out / f"{g}_{c}_{k}"
                d.mkdir(exist_ok=True)
                for n, t in texts.items():
                    (d / n).write_text(edit(t, keep, out / "models", cut_sweep=(n == "run.sp")))
                jobs.append((g, c, k, d, s))

    def run(job):
        g, c, k, d, s = job
        with open(d / "run.log", "w") as f:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, stdout=f, stderr=subprocess.STDOUT,
                           env=dict(os.environ, SPICE_USERINIT_DIR=str(out)), check=False)
        try:
            return figures((d / "run.log").read_text()), None
        except SplitError as e:
            return None, str(e)

    with ThreadPoolExecutor(jobs_n) as ex:
        res = list(ex.map(run, jobs))
    bad = 0
    rows = []
    for (g, c, k, d, s), (fig, err) in zip(jobs, res):
        if err:
            print(f"ERROR: {d.name}: {err}")
            bad += 1
            continue
        rows.append({"block": g, "corner": c, "sample": k, **fig})
        if g == "all":
            try:
                ref = figures((s / "run.log").read_text())
            except (SplitError, OSError) as e:
                print(f"ERROR: {s.name}'s own run.log: {e}")
                bad += 1
                continue
            for n in FIGURES:
                if abs(ref[n] - fig[n]) > 1e-6 * max(1.0, abs(ref[n])):
                    print(f"ERROR: {d.name}: {n} {fig[n]} against the sample's {ref[n]}: not its draws")
                    bad += 1
    with open(out / "summary.csv", "w", newline="") as f:
        w = csv.DictWriter(f, ["block", "corner", "sample"] + FIGURES)
        w.writeheader()
        w.writerows(rows)
    for c in corners:
        var_sum = {n: 0.0 for n in FIGURES}
        for g in names:
            sel = [r for r in rows if r["block"] == g and r["corner"] == c]
            parts = []
            for n in FIGURES:
                v = [r[n] for r in sel]
                if g == "none":
                    parts.append(f"{n} {v[0]:+.2f}" if v else f"{n} -")
                    continue
                if len(v) < 2:
                    parts.append(f"{n} -")
                    continue
                cnt, mean, sd = spread(v)
                parts.append(f"{n} mean {mean:+.2f} sd {sd:.2f} ({min(v):+.1f}..{max(v):+.1f})")
                if g in groups:
                    var_sum[n] += sd ** 2
            print(f"{c} {g} (n {len(sel)}): " + "; ".join(parts))
        if groups:
            print(f"{c} root of the sum of the blocks' variances: "
                  + "; ".join(f"{n} {math.sqrt(var_sum[n]):.2f}" for n in FIGURES))
    if bad:
        print(f"ERROR: {bad} run(s) failed or differed")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SplitError as e:
        print(f"ERROR: {e}")
        sys.exit(1)
