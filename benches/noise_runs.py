"""Noise runs of the model bench: the ring's timing sensitivity by charge kicks, the devices'
noise at frozen phases of its cycle, and the pump's noise into the loop capacitor.

The model bench (benches/model_bench.py) calls ``measure`` at ratio 10 with its Spice runner,
the band and the lock VCTRL it found. Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(the cells as signoff gives them). The ring's inner nodes are read from the netlist each run:
the loop of ibrim_ring is traced through its gate instances (a gate subcircuit's output is its
pin Y) from the port FB back to FB; today that gives FB, fbi, n1, m, a1 (inv0, the mux's NAND3
and NAND2, the two starved inverters), and the devices read are every MOS device inside
ibrim_ring. The math is in ibrim/noise.py and ibrim/model.py. What comes out is an estimate:
ngspice has no periodic noise analysis and its devices are silent in transient.

Runs (one ngspice process each, one thread):
  0. prerun: the free ring (SEL low, REF low, EN stepped high) at the band and lock VCTRL for
     4.6 periods at PRE_STEPS a period: a first plan of the kicks, which sizes run 1 (its periods
     are ~1 % long, start-up and coarse step, so it does not time the kicks: timed on its edges
     and continued with its last period, the kicks at ff landed 0.07 to 0.1 of a period late,
     on the tail of the fast nodes' sensitivity, docs/notes/noise-first-cut.md).
  1. reference: copy r alone, unkicked, from the same start at max step T/STEPS_PER_PERIOD
     (trap) to the end of the kicks: the phases and 20-80 % durations of every loop node's
     transitions (its last whole period) and its FB falling edges, on which the kicks are timed
     (no extrapolation). A node whose transitions both take less than FAST_EDGE of a period is
     a fast node.
  2. kicks: one transient on the same step of two copies of the free ring from the same start
     (a and b) taking charge kicks of KICK_Q: a fast node one at LOBE from each of its crossings
     (its sensitivity is a narrow peak there), a slow node KICKS_PER_NODE spread over the cycle
     (14 in all today). Each kick must land within KICK_AIM of a
     period of its target (read on copy r's edges), or the run fails. A copy's next kick comes
     EDGE_GUARD after the first edge of the loop SETTLE periods or more after its last one (the
     edge that kick's shift is read on). Every crossing of every loop node of a kicked copy
     is paired with copy r's (ibrim.noise.match_edges); a kick's shift is the copy-minus-r
     difference on the last edge before the copy's next kick, at least SETTLE periods after the
     kick (every node has switched twice since), less the difference before the kick, an edge
     counting as before a kick only if it is so in the kicked copy too
     (ibrim.noise.kick_shifts): the ring's slow drift and its start are the same in both runs
     and cancel (run 1 alone and the copies' run agree within 0.01 ps over their first six
     periods at ff). A slow node's sensitivity is interpolated between its kicks (periodic,
     linear); a fast node's follows its own slope, -dv/dt, with one scale for its rising and
     one for its falling transition set by its kick on each (ibrim.noise.slope_isf). The shape
     is approximate: a fast node's sensitivity is wider than its slope, with a lead-in while
     the node driving it moves and a tail while the node it drives does (m's over a1's
     transition); dense runs at tt and ff put the whole estimate 2 to 7 % under theirs.
  3. frozen: the ring with its loop nodes held by sources at their voltages (from copy r's last
     period) at FROZEN_PHASES uniform phases, where the slow nodes are read, and at each fast
     node's two crossings, where that node alone is read (frozen_points: its sensitivity, its
     slope's shape, is nought away from them; until 22 Dec the fast nodes were read at the
     uniform phases too); .noise of the current of each holding source (through a unit
     transresistance), 1 kHz to 1 GHz; each device's contribution is fitted as a + b / f. The operating point of each
     phase goes straight to gmin stepping (noopiter): the direct Newton iteration failed at
     every held phase and only cost time (the same spectra, 7.7 s of CPU against 12.0 s at ff).
  4. pump: the pump (fed by ibrim_bias) and ibrim_lpf with VCTRL held at the lock VCTRL: .noise
     of the holding source's current with UP and DN both off (idle) and both on, fitted as
     a + b / f. The both-on state lasts the PFD's both-on time a cycle (pump_on_time), which
     this bench does not simulate: the model bench reads it at the same point in its early
     capture run (benches/capture_bench.py, realign_runs with the pump code: the PFD and pump
     on the counter's REFD and DIV), as the pfd_pulse bench defines both_on_ps: the mean of UP's
     and DN's widths at VDD/2, in that run's whole cycle nearest zero offset at the PFD (within
     25 ps, ibrim.pfd.both_on_width). Until 21 Dec it was an assumed 200 ps; the pfd_pulse
     bench reads 485 / 734 / 340 ps at tt / ss / ff on the cells of 46421d8.
Checked by hand, not in the bench (docs/notes/noise-first-cut.md): the kicks' linearity (1, 2 and
4 fC at tt) and the sampling against dense development runs (tt; ff, 138 kicks).
"""
import math
from pathlib import Path

import numpy as np

from ibrim import noise as nz
from ibrim import wave

RING = "ibrim_ring"
KICK_Q = 1e-15                 # charge of a kick (C): shifts of up to ~3 ps; linear within a few
                               # % against 2 and 4 fC at tt (docs/notes/noise-first-cut.md)
KICK_WIDTH = 10e-12            # base of the triangular kick current (s)
KICKS_PER_NODE = 4             # kicks on each slow loop node (a fast node takes one on each of
                               # its transitions: 14 in all at today's loop, in one transient)
PHASE_STEP = 0.0               # a copy's next kick is the one next in phase (its kicks come a
                               # little over SETTLE periods apart)
SETTLE = 0.9                   # periods from a kick to the edge its shift is read on
MATCH_TOL = 0.1                # a kicked copy's edge pairs with the reference's within this
                               # share of a period (a kick moves edges by a few ps)
EDGE_GUARD = 30e-12            # a copy's next kick comes this long after the edge the previous
                               # kick's shift is read on (the first edge of the loop SETTLE
                               # periods or more after it; the widest gap between two edges of
                               # the loop is ~0.18 of a period); the kicked copy's edge is
                               # the reference's moved by the shifts so far (a few ps)
WARM_PERIODS = 1.2             # periods after EN rises before the first kick (the ring's period
                               # is then within 1.6 % of its last at ff; against 2 periods, rj
                               # moved by +1.2 % at ff and +0.3 % at tt)
FAST_EDGE = 0.1                # a loop node whose 20-80 % transitions both take less than this
                               # share of a period is a fast node (mux, inv0): its kicks sit on its
                               # transitions and its sensitivity follows its slope (slope_isf)
LOBE = (-0.02,)                # a fast node's kick, in periods from each of its VDD/2 crossings
                               # (one a transition: the slope's two scales; against dense runs at
                               # tt and ff its node's white part reads 0.75 to 1.32 of the dense
                               # one, where two a transition at -0.03 and +0.01 read 0.50 to 1.15,
                               # docs/notes/noise-first-cut.md)
PRE_STEPS = 50                 # steps a period of the short run that sizes the reference run
REF_SPARE = 0.02               # the reference run lasts this share of the kicks' span longer
END_SPARE = 0.05               # and this share of a period more than the short run's edges
                               # place the end of the kicks
KICK_AIM = 0.005               # a kick must land within this share of a period of its target
FROZEN_PHASES = 6              # uniform phases of the frozen-ring .noise runs (against 8: rj
                               # -0.1 % at ff, +3 % at tt, k_u moving most; the dense runs' k_u
                               # lies 6 % under the bench's at tt and 20 % under at ff)
STEPS_PER_PERIOD = 100         # max step of runs 1 and 2: T/100 (T/200 until 22 Dec: rj -0.3 /
                               # -0.6 / +1.0 % at tt / ss / ff; the noise note's third cut)
FAST_UNIFORM = False           # a fast node's noise read at its crossings only, not at the
                               # uniform phases too (with T/100: rj -1.8 / -2.0 / -0.7 % at tt / ss
                               # / ff against the second cut; frozen_points)
NOISE_SWEEP = "dec 1 1e3 1e9"  # 7 points
PUMP_ON_RANGE = (20e-12, 3e-9)  # a both-on time a cycle outside this (s) is not a PFD's reset
READ_SHARE = 0.999             # share of a held node's noise that the devices read must carry
DEVICE_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}


class NoiseError(Exception):
    pass


# --- the ring's netlist: its loop and its devices

def _subckts(text):
    """{name: (pins, [lines])} of every .subckt in a netlist (continuation lines joined)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out = {}
    cur = None
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            pins = [t for t in tok[2:] if "=" not in t]
            cur = tok[1].lower()
            out[cur] = ([p.lower() for p in pins], [])
        elif key == ".ends":
            cur = None
        elif cur is not None:
            out[cur][1].append(line)
    return out


def _instances(lines):
    """(name, [nodes], subckt) of each X line."""
    res = []
    for line in lines:
        tok = line.split()
        if not tok[0].lower().startswith("x"):
            continue
        plain = [t.lower() for t in tok[1:] if "=" not in t]
        res.append((tok[0].lower(), plain[:-1], plain[-1]))
    return res


SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / f"{RING}.sp"


def _nets(lines):
    """The nets that the element lines of a subcircuit body connect (lower case)."""
    nets = set()
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith(("*", ".")):
            continue
        plain = [t.lower() for t in tok[1:] if "=" not in t]
        nets.update(plain[:-1] if tok[0].lower()[0] in "xm" else plain[:2])
    return nets


def ring_loop(netlist_text, schematic=SCHEMATIC):
    """The loop of ibrim_ring: its nodes in order from FB (FB, then the node it drives, ...),
    traced through the gate instances (subcircuits with an output pin Y): the shortest loop
    through FB. Any longer one runs through the mux's window logic (the takeover and the
    window latch, fbt -> tkb -> SELB -> n1, or seld -> n2), whose gates are held by SEL low while
    the ring runs free, so it carries no oscillation. Fails unless there is one shortest loop.
    A drawn ring's extraction is flat (its gates are devices, its nets keep the schematic's
    names): the loop is then traced on the schematic (``schematic``, cells/ibrim_ring.sp), and
    each of its nodes must be a net of the extracted ring."""
    subs = _subckts(netlist_text)
    if RING not in subs:
        raise NoiseError(f"{RING} is not in the netlist")
    if not any(sub in subs for _, _, sub in _instances(subs[RING][1])):
        flat = _nets(subs[RING][1]) | set(subs[RING][0])
        loop = ring_loop(Path(schematic).read_text(), schematic)
        missing = [nd for nd in loop if nd not in flat]
        if missing:
            raise NoiseError(f"{RING}: the extracted ring has no net {missing} of the "
                             "schematic's loop")
        return loop
    pins, body = subs[RING]
    if "fb" not in pins:
        raise NoiseError(f"{RING} has no port FB")
    drives = {}
    for name, nodes, sub in _instances(body):
        if sub not in subs:
            continue
        spins = subs[sub][0]
        if "y" not in spins or len(spins) != len(nodes):
            continue
        conn = dict(zip(spins, nodes))
        out = conn["y"]
        for p, n in conn.items():
            if p in ("y", "vdd", "vss") or n in ("vdd", "vss"):
                continue
            drives.setdefault(n, set()).add(out)
    loops = []

    def walk(path):
        for nxt in sorted(drives.get(path[-1], ())):
            if nxt == "fb":
                loops.append(list(path))
            elif nxt not in path:
                walk(path + [nxt])

    walk(["fb"])
    if not loops:
        raise NoiseError(f"{RING}: no loop through FB")
    short = min(len(x) for x in loops)
    shortest = [x for x in loops if len(x) == short]
    if len(shortest) != 1:
        raise NoiseError(f"{RING}: {len(shortest)} loops of {short} nodes through FB, "
                         "expected one")
    return shortest[0]


def ring_devices(netlist_text, top="xdut"):
    """{ngspice device name: the loop stage's instance} of every MOS device inside ibrim_ring
    instantiated as ``top`` (names as ngspice's noise analysis writes them)."""
    subs = _subckts(netlist_text)
    out = {}

    def walk(sub, path, stage):
        for name, nodes, s in _instances(subs[sub][1]):
            if s in DEVICE_MODELS:
                out[f"n.{path}.{name}.{DEVICE_MODELS[s]}"] = stage or name
            elif s in subs:
                walk(s, f"{path}.{name}", stage or name)

    walk(RING, top, None)
    if not out:
        raise NoiseError(f"{RING}: no MOS devices found")
    return out


def top_node(node, top="xdut"):
    """The deck's name of a node of the ring's loop (the port FB is the deck's fb)."""
    return "fb" if node == "fb" else f"{top}.{node}"


# --- decks

RING_COPIES = """Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {v:.6f}
Vref ref 0 0
Vsel sel 0 0
Ven en_s 0 pwl(0 0 100p 0 140p {{vdd}})
{bits}
{copies}
.options method=trap"""

COPY = """Ren_{c} en_s en_{c} 100
X{c} vdd 0 vctrl ref sel en_{c} b3 b2 b1 b0 out_{c} fb_{c} own_{c} refm_{c} ibrim_ring
Cl{c}_out out_{c} 0 10f
Cl{c}_fb fb_{c} 0 3f
Cl{c}_own own_{c} 0 5f
Cl{c}_refm refm_{c} 0 5f"""

KICKED = ("a", "b")            # the kicked copies; copy r is the unkicked reference


def _bits(band, vdd):
    return "\n".join(f"Vb{k} b{k} 0 {((band >> k) & 1) * vdd}" for k in (3, 2, 1, 0))


def _copy_node(node, copy):
    return f"fb_{copy}" if node == "fb" else f"x{copy}.{node}"


def kick_plan(loop, fast, per_node=KICKS_PER_NODE, copies=KICKED, step=PHASE_STEP, first=0.0):
    """{copy: [(target phase, node)] in kick order}. A fast node (``fast``: {node: (rising
    phase, falling phase)}) takes its kicks at LOBE from each of its two crossings; any other
    node j at (k + j / len(loop)) / per_node, k = 0 .. per_node - 1 (spread over the cycle).
    Sorted by phase, the kicks go to the copies in turn; each copy takes its own in the order
    that advances the phase by ``step`` of a period or a little more from one to the next,
    starting with the one at or next after phase ``first`` (the phase the kicks may start at)."""
    allk = []
    for j, node in enumerate(loop):
        if node in fast:
            allk += [((c + d) % 1.0, node) for c in fast[node] for d in LOBE]
        else:
            allk += [((k + j / len(loop)) / per_node, node) for k in range(per_node)]
    allk.sort()
    plan = {}
    for i, c in enumerate(copies):
        rest = allk[i::len(copies)]
        order = [rest.pop(min(range(len(rest)), key=lambda r: (rest[r][0] - first) % 1.0))]
        while rest:
            k = min(range(len(rest)), key=lambda r: (rest[r][0] - order[-1][0] - step) % 1.0)
            order.append(rest.pop(k))
        plan[c] = order
    return plan


def kick_times(plan, fb, t_start, settle=SETTLE, edges=None, edge_phases=None):
    """({copy: [(time, node)]}, t_end): each kick at its target phase of the ring's cycle, at
    t_start or later and after the first edge of the loop (any node, either direction) that
    comes settle periods or more after the copy's previous kick, by EDGE_GUARD (that edge is
    the one its shift is read on); t_end: the same for each copy's last kick, the end the runs
    need. ``fb``: the FB falling edges of a free run from the same start, continued past their
    end with the last period; ``edges``: the loop's crossings of that run, or ``edge_phases``:
    their phases in a period (then placed in every period of ``fb``, continued likewise)."""
    fb = np.asarray(fb, dtype=float)
    if fb.size < 3 or np.any(np.diff(fb) <= 0):
        raise NoiseError("kick times: need three FB edges or more, rising")
    if (edges is None) == (edge_phases is None):
        raise NoiseError("kick times: give the loop's edges or their phases, one of them")
    last_p = fb[-1] - fb[-2]

    def at(m, ph):
        if m + 1 < fb.size:
            return fb[m] + ph * (fb[m + 1] - fb[m])
        return fb[-1] + (m - fb.size + 1 + ph) * last_p

    n_kicks = max(len(k) for k in plan.values())
    if edges is None:
        ph = np.asarray(edge_phases, dtype=float)
        span = fb.size + int(np.ceil((n_kicks + 2) * (settle + 1)))
        edges = np.array([at(m, p) for m in range(span) for p in ph])
    edges = np.sort(np.asarray(edges, dtype=float))

    def earliest(last):
        i = int(np.searchsorted(edges, last + settle * last_p))
        if i >= edges.size:
            raise NoiseError("kick times: no edge of the loop to read a kick's shift on")
        return edges[i] + EDGE_GUARD

    out, t_end = {}, t_start
    for c, kicks in plan.items():
        ts, last = [], None
        for ph, node in kicks:
            t_min = t_start if last is None else earliest(last)
            m = 0
            while at(m, ph) < t_min:
                m += 1
            t = at(m, ph)
            ts.append((t, node))
            last = t
        out[c] = ts
        t_end = max(t_end, earliest(last))
    return out, t_end


def loop_edges(waves, loop, vdd, copy="r"):
    """Every VDD/2 crossing of every loop node of a copy, both directions, in one sorted array."""
    return np.sort(np.concatenate([a for a in _streams(waves, loop, copy, vdd).values()]))


def transitions(waves, loop, vdd, copy="r"):
    """{node: {'rise': (phase, duration), 'fall': (...)}} in the copy's last whole period."""
    t, y = waves[f"v({_copy_node('fb', copy)})"]
    fb = wave.crossings(t, y, vdd / 2, "fall")
    if fb.size < 3:
        raise NoiseError("transitions: fewer than two whole periods")
    out = {}
    for n in loop:
        tn, yn = waves[f"v({_copy_node(n, copy)})"]
        try:
            out[n] = nz.edge_profile(tn, yn, fb[-2], fb[-1], vdd)
        except ValueError as exc:
            raise NoiseError(f"transitions of {n}: {exc}") from None
    return out, fb[-2], fb[-1]


def prerun(sp, band, v, period, loop):
    """A short free run of one copy (PRE_STEPS a period): the loop nodes' transitions, for a
    first plan of the kicks that sizes the reference run. Returns {fast node: (rising phase,
    falling phase)}, the profiles and the run's FB falling edges."""
    copies = COPY.format(c="r")
    body = RING_COPIES.format(v=v, bits=_bits(band, sp.vdd), copies=copies)
    vecs = " ".join(f"v({_copy_node(n, 'r')})" for n in loop)
    tmax = period / PRE_STEPS
    ctl = ["set wr_vecnames", f"tran {tmax:.4e} {140e-12 + 4.6 * period:.4e} 0 {tmax:.4e}",
           f"wrdata prerun.dat {vecs}", "echo prerun_done = 1"]
    vals, why = sp.run("prerun", body + f"\n.save {vecs}", "\n".join(ctl), ["prerun_done"])
    if vals is None:
        raise NoiseError(why)
    waves = wave.read_wrdata(sp.dir / "prerun.dat")
    prof, _, _ = transitions(waves, loop, sp.vdd)
    fast = {n: (p["rise"][0], p["fall"][0]) for n, p in prof.items()
            if max(p["rise"][1], p["fall"][1]) < FAST_EDGE}
    t, y = waves[f"v({_copy_node('fb', 'r')})"]
    return fast, prof, wave.crossings(t, y, sp.vdd / 2, "fall")


def reference_run(sp, band, v, period, loop, t_end):
    """The unkicked copy r alone, from the same start and on the kicks run's step (max
    T/STEPS_PER_PERIOD, trap) to ``t_end``: its FB falling edges time the kicks exactly (no extrapolation of a short
    run's period), and its edges are the reference the kicked copies' edges are read against.
    Returns its waves (keys as the kicks run's, copy r)."""
    body = RING_COPIES.format(v=v, bits=_bits(band, sp.vdd), copies=COPY.format(c="r"))
    vecs = " ".join(f"v({_copy_node(n, 'r')})" for n in loop)
    tmax = period / STEPS_PER_PERIOD
    ctl = ["set wr_vecnames", f"tran {tmax:.4e} {t_end:.6e} 0 {tmax:.4e}",
           f"wrdata reference.dat {vecs}", "echo reference_done = 1"]
    vals, why = sp.run("reference", body + f"\n.save {vecs}", "\n".join(ctl),
                       ["reference_done"])
    if vals is None:
        raise NoiseError(why)
    waves = wave.read_wrdata(sp.dir / "reference.dat")
    for n in loop:
        if f"v({_copy_node(n, 'r')})" not in waves:
            raise NoiseError(f"reference run: no wave of {n}")
    t = waves[f"v({_copy_node('fb', 'r')})"][0]
    if t[-1] < t_end - 0.01 * tmax:
        raise NoiseError(f"reference run: ends at {t[-1]:g} s, not {t_end:g} s")
    return waves


def kicks_deck(sp, band, v, period, loop, times, t_end, q=KICK_Q):
    w = KICK_WIDTH / 2
    src = []
    for c, kicks in times.items():
        for node in loop:
            pts = ["0 0"]
            for t, nd in kicks:
                if nd == node:
                    pts.append(f"{t - w:.6e} 0 {t:.6e} {q / w:.6e} {t + w:.6e} 0")
            if len(pts) > 1:
                src.append(f"Ik{c}_{node} 0 {_copy_node(node, c)} pwl({' '.join(pts)})")
    tmax = period / STEPS_PER_PERIOD
    copies = "\n".join(COPY.format(c=c) for c in times)
    body = RING_COPIES.format(v=v, bits=_bits(band, sp.vdd), copies=copies) + "\n"
    body += "\n".join(src)
    vecs = " ".join(f"v({_copy_node(n, c)})" for c in times for n in loop)
    body += f"\n.save {vecs}"
    ctl = ["set wr_vecnames", f"tran {tmax:.4e} {t_end:.6e} 0 {tmax:.4e}",
           f"wrdata kicks.dat {vecs}", "echo kicks_done = 1"]
    return body, "\n".join(ctl)


def _streams(waves, loop, copy, vdd):
    """Every crossing of VDD/2 of every loop node of a copy: {(node, direction): times}."""
    out = {}
    for n in loop:
        key = f"v({_copy_node(n, copy)})"
        if key not in waves:
            raise NoiseError(f"kicks: no wave {key}")
        t, y = waves[key]
        for d in ("rise", "fall"):
            out[(n, d)] = wave.crossings(t, y, vdd / 2, d)
    return out


def kick_shifts(waves, loop, times, period_guess, vdd, t_end, q=KICK_Q, settle=SETTLE,
                targets=None):
    """Timing sensitivity of every kick (module docstring, run 1): for each kicked copy, the
    edges of every loop node (both directions) against the reference copy's, through
    ibrim.noise.kick_shifts. ``targets``: {copy: [phase aimed at]} in kick order; a kick that
    lands farther than KICK_AIM of a period from its target fails. Returns (T, {node: (phases,
    h in s/C)}); T is the reference's last whole period."""
    ref = _streams(waves, loop, "r", vdd)
    fb = ref[("fb", "fall")]
    out = {n: ([], []) for n in loop}
    t_first = min(k[0][0] for k in times.values())
    b0 = int(np.searchsorted(fb, t_first)) - 1
    if b0 < 0 or fb.size < 3:
        raise NoiseError("kicks: no FB edge of the reference before the first kick")
    period = float(fb[-1] - fb[-2])
    if abs(period / period_guess - 1) > 0.05:
        raise NoiseError(f"kicks: free period {period:g} s, {period_guess:g} s expected")
    for c, kicks in times.items():
        mine = _streams(waves, loop, c, vdd)
        te, de = [], []
        for key, tr in ref.items():
            tc = mine[key]
            if tr.size < 4 or tc.size < 4:
                raise NoiseError(f"kicks: copy {c} has {tc.size} edges of {key}, the "
                                 f"reference {tr.size}")
            t_m, d_m = nz.match_edges(tr, tc, MATCH_TOL * period)
            if t_m.size < tr.size - 3:
                raise NoiseError(f"kicks: copy {c}: only {t_m.size} of {tr.size} edges of {key} "
                                 f"paired with the reference")
            te.append(t_m)
            de.append(d_m)
        te, de = np.concatenate(te), np.concatenate(de)
        order = np.argsort(te, kind="stable")
        te, de = te[order], de[order]
        keep = np.append(np.diff(te) > 0, True)      # two streams crossing at the same instant
        try:
            ph, h = nz.kick_shifts(te[keep], de[keep], fb, [t for t, _ in kicks], t_end, q,
                                   settle, KICK_WIDTH / 2)
        except ValueError as exc:
            raise NoiseError(f"kicks, copy {c}: {exc}") from None
        if targets is not None:
            try:
                nz.check_aim(ph, targets[c], KICK_AIM)
            except ValueError as exc:
                raise NoiseError(f"kicks, copy {c}: {exc}") from None
        for (_, node), p_, h_ in zip(kicks, ph, h):
            out[node][0].append(p_)
            out[node][1].append(h_)
    return period, {n: (np.array(a), np.array(b)) for n, (a, b) in out.items()}


FROZEN = """.options noopiter
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 dc {v:.6f} ac 1
Vref ref 0 0
Vsel sel 0 0
Ven en 0 {{vdd}}
{bits}
Xdut vdd 0 vctrl ref sel en b3 b2 b1 b0 out fb own refm ibrim_ring
Cload_out out 0 10f
Cload_fb fb 0 3f
Cload_own own 0 5f
Cload_refm refm 0 5f
{holds}"""


def frozen_deck(sp, band, v, loop, points, devices):
    """.noise of held nodes' currents at frozen phases; ``points``: [({node: V}, [nodes read])]."""
    holds = []
    for j, n in enumerate(loop):
        holds.append(f"Vh{j} {top_node(n)} 0 dc {points[0][0][n]:.6f}")
        holds.append(f"Hh{j} oh{j} 0 Vh{j} 1")
    body = FROZEN.format(v=v, bits=_bits(band, sp.vdd), holds="\n".join(holds))
    names = " ".join(f"onoise_{d}" for d in devices)
    ctl = ["set wr_vecnames"]
    for p, (vs, read) in enumerate(points):
        for j, n in enumerate(loop):
            ctl.append(f"alter vh{j} dc = {vs[n]:.6f}")
        for j, n in enumerate(loop):
            if n in read:
                ctl += [f"noise v(oh{j}) vctrl {NOISE_SWEEP} 1", "setplot noise1",
                        f"wrdata frozen_p{p}_n{j}.dat onoise_spectrum {names}", "destroy all"]
    ctl.append("echo frozen_done = 1")
    return body, "\n".join(ctl)


def read_noise(path, devices, least=READ_SHARE):
    """{device: (f, one-sided density)} and the total from one wrdata file of a noise run
    (densities squared: ngspice writes V/sqrt(Hz), here 1 V = 1 A through the transresistance).
    Fails when the devices read carry less than ``least`` of the total at every frequency, or
    more than all of it."""
    data = wave.read_wrdata(path)
    tot_f, tot = data.get("onoise_spectrum", (None, None))
    if tot is None:
        raise NoiseError(f"{path}: no onoise_spectrum")
    out = {}
    s = np.zeros_like(tot)
    for d in devices:
        key = f"onoise_{d}"
        if key not in data:
            raise NoiseError(f"{path}: no {key}")
        f, x = data[key]
        out[d] = (f, x ** 2)
        s += x ** 2
    # the ring's devices are all that is noisy in the deck (sources and H are noiseless)
    share = s / np.maximum(tot ** 2, 1e-300)
    if np.any(share > 1 + 1e-3) or np.any(share < least):
        raise NoiseError(f"{path}: the devices read carry {share.min():.3f} to {share.max():.3f} "
                         f"of the total noise (at least {least} expected)")
    return tot_f, out, float(share.min())


def frozen_points(loop, fast, prof, phases=None, fast_uniform=None):
    """[(phase, [loop nodes read there])] of the frozen-ring .noise runs: ``phases`` uniform
    phases ((p + 0.5) / phases; FROZEN_PHASES when None) where every slow node is read, then
    each fast node (``fast``: {node: ...}) at its own two VDD/2 crossings (``prof``:
    transitions' {node: {'rise': (phase, duration), 'fall': (...)}}), that node alone. A fast node's sensitivity follows its slope
    (slope_isf), nought away from its transitions, so its noise is read at its crossings only;
    with ``fast_uniform`` true (FAST_UNIFORM when None) it is read at the uniform phases too,
    as until 22 Dec. Fails on a fast node that is not in the loop or has no crossings."""
    if fast_uniform is None:
        fast_uniform = FAST_UNIFORM
    if phases is None:
        phases = FROZEN_PHASES
    if isinstance(phases, bool) or not isinstance(phases, int) or phases < 2:
        raise NoiseError(f"frozen phases: {phases!r}, at least 2 expected")
    for node in fast:
        if node not in loop:
            raise NoiseError(f"frozen phases: fast node {node} is not in the loop {loop}")
        if node not in prof or any(e not in prof[node] for e in ("rise", "fall")):
            raise NoiseError(f"frozen phases: fast node {node} has no rising and falling crossing")
    slow = [nd for nd in loop if fast_uniform or nd not in fast]
    if not slow:
        raise NoiseError("frozen phases: no node to read at the uniform phases")
    points = [((p + 0.5) / phases, list(slow)) for p in range(phases)]
    for node in fast:
        points += [(float(prof[node][e][0]), [node]) for e in ("rise", "fall")]
    return points


def frozen_volts(waves, loop, t1, t2, phases):
    """Voltages of the loop nodes at ``phases`` of the reference copy's period t1..t2 (the
    reference is never kicked; its last whole period is the most settled)."""
    out = []
    for ph in phases:
        tp = t1 + ph * (t2 - t1)
        out.append({n: float(np.interp(tp, *waves[f"v({_copy_node(n, 'r')})"])) for n in loop})
    return out


PUMP_HOLD = "Hh oh 0 Vhold 1"


def pump_on_time(runs):
    """The PFD's both-on time a cycle (s), for the pump's both-on state (module docstring, run
    4), and the offset at the PFD of the cycle it was read in (s), from the capture runs' dict
    ``runs`` (benches/capture_bench.py, realign_runs with a pump code: pump_on_s and
    pump_on_offset_s, or pump_on_error where they could not be read). Raises NoiseError where
    the time is missing, is not a finite number or lies outside PUMP_ON_RANGE: no default takes
    its place."""
    if not isinstance(runs, dict):
        raise NoiseError("the PFD's both-on time: no capture runs' dict")
    if "pump_on_s" not in runs:
        why = runs.get("pump_on_error", "the capture runs did not read it (no PFD in the runs?)")
        raise NoiseError(f"the PFD's both-on time: {why}")
    tau, off = runs["pump_on_s"], runs.get("pump_on_offset_s")
    for name, v in (("pump_on_s", tau), ("pump_on_offset_s", off)):
        if isinstance(v, bool) or not (isinstance(v, (int, float, np.floating))
                                       and np.isfinite(v)):
            raise NoiseError(f"the PFD's both-on time: {name} = {v!r} is not a finite number")
    if not PUMP_ON_RANGE[0] <= tau <= PUMP_ON_RANGE[1]:
        raise NoiseError(f"the PFD's both-on time {tau * 1e12:.1f} ps lies outside "
                         f"{PUMP_ON_RANGE[0] * 1e12:.0f} .. {PUMP_ON_RANGE[1] * 1e12:.0f} ps")
    return float(tau), float(off)


def pump_noise(sp, pump_body):
    """Short-circuit current noise into the held VCTRL (pump fed by the bias, lpf, ring parked:
    ``pump_body`` has the holding source Vhold, with an AC value, and the pump's sources Vup,
    Vupb, Vdn, Vdnb with UP and DN off), idle and with UP and DN both on: {state: (a, b)}."""
    for name in ("Vhold ", "Vup ", "Vupb ", "Vdn ", "Vdnb "):
        if f"\n{name}" not in "\n" + pump_body:
            raise NoiseError(f"pump noise: the deck has no source {name.strip()}")
    ctl = ["set wr_vecnames",
           f"noise v(oh) vhold {NOISE_SWEEP}", "setplot noise1",
           "wrdata pumpnoise_idle.dat onoise_spectrum", "destroy all",
           f"alter vup dc = {sp.vdd}", "alter vupb dc = 0", f"alter vdn dc = {sp.vdd}",
           "alter vdnb dc = 0",
           f"noise v(oh) vhold {NOISE_SWEEP}", "setplot noise1",
           "wrdata pumpnoise_on.dat onoise_spectrum", "echo pumpnoise_done = 1"]
    vals, why = sp.run("pumpnoise", pump_body + "\n" + PUMP_HOLD, "\n".join(ctl),
                       ["pumpnoise_done"])
    if vals is None:
        raise NoiseError(why)
    out = {}
    for state in ("idle", "on"):
        data = wave.read_wrdata(sp.dir / f"pumpnoise_{state}.dat")
        if "onoise_spectrum" not in data:
            raise NoiseError(f"pumpnoise_{state}.dat: no onoise_spectrum")
        f, x = data["onoise_spectrum"]
        out[state] = _fit(f, x ** 2, f"pumpnoise_{state}.dat")
    return out


def _fit(f, s, what):
    try:
        return nz.fit_white_flicker(f, s)
    except ValueError as exc:
        raise NoiseError(f"{what}: {exc}") from None


def device_fit(f, s, what):
    """(a, b) of one device's contribution to a held node's current (fit_white_flicker). A
    device that does not reach the node (the held nodes' sources stand between them) gives an
    all-zero spectrum, which is (0, 0) here: no noise at that node, which read_noise's share of
    the total has already weighed (a node whose devices all read zero fails there). Any other
    spectrum is fitted, and a garbled one raises NoiseError."""
    s = np.asarray(s, dtype=float)
    if s.ndim == 1 and s.size >= 2 and np.all(s == 0):
        return 0.0, 0.0
    return _fit(f, s, what)


PUMP_STATES = ("idle", "on")


def pump_charge(pump, tau, f_ref):
    """The pump's share of the jitter estimate: the charge noise that pump, bias and lpf put on
    the loop capacitor in one reference cycle (ibrim.noise.charge_noise_per_cycle), idle for
    1 / f_ref - ``tau`` and with UP and DN both on for ``tau`` (pump_on_time). ``pump``:
    pump_noise's {state: (a, b)}, one-sided S = a + b / f (A^2/Hz). Returns (sigma_q^2 in C^2,
    k_q in C^2). Raises NoiseError on a missing or an extra state, a state that is not a pair of
    finite numbers >= 0, a state with no noise at all (a = b = 0: no spectrum was read), or a
    both-on time outside [0, 1 / f_ref]: no default takes the place of any."""
    if not isinstance(pump, dict) or set(pump) != set(PUMP_STATES):
        got = sorted(pump) if isinstance(pump, dict) else repr(pump)
        raise NoiseError(f"pump noise: states {got}, expected {list(PUMP_STATES)}")
    states = {}
    for name in PUMP_STATES:
        v = pump[name]
        if not (isinstance(v, (tuple, list)) and len(v) == 2
                and all(not isinstance(x, bool) and isinstance(x, (int, float, np.floating))
                        and math.isfinite(x) and x >= 0 for x in v)):
            raise NoiseError(f"pump noise, state {name}: {v!r} is not (a, b), two finite "
                             "numbers >= 0")
        if not (v[0] > 0 or v[1] > 0):
            raise NoiseError(f"pump noise, state {name}: no noise (a = b = 0)")
        states[name] = (float(v[0]), float(v[1]))
    if isinstance(tau, bool) or not (isinstance(tau, (int, float, np.floating))
                                     and math.isfinite(tau) and 0 <= tau <= 1 / f_ref):
        raise NoiseError(f"pump noise: both-on time {tau!r} s is not within one reference cycle")
    try:
        return nz.charge_noise_per_cycle([(1 / f_ref - tau, *states["idle"]),
                                          (tau, *states["on"])], f_ref)
    except ValueError as exc:
        raise NoiseError(f"pump noise: {exc}") from None


def _kick_start(fb, period):
    """The time the kicks may start at: WARM_PERIODS after EN rises, and after the ring's first
    FB falling edge (a kick's phase is counted from the edge before it)."""
    if len(fb) < 2:
        raise NoiseError("kicks: fewer than two FB edges in the run that times them")
    return max(140e-12 + WARM_PERIODS * period, fb[0] + 0.01 * period)


def _phase_at(fb, t):
    """Phase of time t in the periods of the FB edges fb (continued with the last period)."""
    b = int(np.searchsorted(fb, t, side="right")) - 1
    if b < 0:
        raise NoiseError("kicks: the start lies before the first FB edge")
    if b + 1 < len(fb):
        return float((t - fb[b]) / (fb[b + 1] - fb[b]))
    return float(((t - fb[-1]) / (fb[-1] - fb[-2])) % 1.0)


def measure(sp, band, v_lock, n, f_ref, pump_body, grid=200):
    """The noise runs at the band and lock VCTRL (module docstring). Returns a dict: period,
    sigma_t2 (s^2), k_u (s^2), by_stage {instance: (white part of sigma_T^2, part of k_u)},
    pump {state: (a, b)}, isf {node: (phases, h)}, fast {node: slope fit residual}, loop, and
    the runs' counts."""
    text = sp.netlist.read_text()
    loop = ring_loop(text)
    devices = ring_devices(text)
    t_guess = 1.0 / (n * f_ref)
    # the short coarse run sizes the reference run (its periods are ~1 % long: start-up and
    # its coarse step); the reference run then places the kicks on its own edges
    fast, prof, fb_pre = prerun(sp, band, v_lock, t_guess, loop)
    t_start = _kick_start(fb_pre, t_guess)
    _, need = kick_times(kick_plan(loop, fast, first=_phase_at(fb_pre, t_start)), fb_pre,
                         t_start, edge_phases=[p[e][0] for p in prof.values()
                                               for e in ("rise", "fall")])
    t_end = need + REF_SPARE * (need - t_start) + END_SPARE * t_guess
    ref = reference_run(sp, band, v_lock, t_guess, loop, t_end)
    prof, t1, t2 = transitions(ref, loop, sp.vdd)
    fast = {nd: (p["rise"][0], p["fall"][0]) for nd, p in prof.items()
            if max(p["rise"][1], p["fall"][1]) < FAST_EDGE}
    t, y = ref[f"v({_copy_node('fb', 'r')})"]
    fb_ref = wave.crossings(t, y, sp.vdd / 2, "fall")
    t_start = _kick_start(fb_ref, t_guess)
    plan = kick_plan(loop, fast, first=_phase_at(fb_ref, t_start))
    times, need = kick_times(plan, fb_ref, t_start, edges=loop_edges(ref, loop, sp.vdd))
    if need > t_end:
        raise NoiseError(f"kicks: the reference run ends at {t_end:g} s, before the last kick's "
                         f"shift can be read ({need:g} s)")
    body, ctl = kicks_deck(sp, band, v_lock, t_guess, loop, times, t_end)
    vals, why = sp.run("kicks", body, ctl, ["kicks_done"])
    if vals is None:
        raise NoiseError(why)
    waves = wave.read_wrdata(sp.dir / "kicks.dat")
    waves.update(ref)
    period, isf = kick_shifts(waves, loop, times, t_guess, sp.vdd, t_end,
                              targets={c: [ph for ph, _ in k] for c, k in plan.items()})

    g = (np.arange(grid) + 0.5) / grid
    h_grid, resid = {}, {}
    for node in loop:
        if node in fast:
            t, y = waves[f"v({_copy_node(node, 'r')})"]
            sel = (t >= t1) & (t <= t2)
            ph, idx = np.unique((t[sel] - t1) / (t2 - t1), return_index=True)
            slope = np.gradient(y[sel], t[sel])[idx]
            try:
                h_grid[node], resid[node] = nz.slope_isf(*isf[node], ph, slope, g)
            except ValueError as exc:
                raise NoiseError(f"kicks of {node}: {exc}") from None
        else:
            h_grid[node] = nz.periodic_interp(*isf[node], g)

    points = frozen_points(loop, fast, prof)
    volts = frozen_volts(waves, loop, t1, t2, [p for p, _ in points])
    body, ctl = frozen_deck(sp, band, v_lock, loop, list(zip(volts, [r for _, r in points])),
                            devices)
    vals, why = sp.run("frozen", body, ctl, ["frozen_done"])
    if vals is None:
        raise NoiseError(why)
    least = 1.0
    white, flick = {}, {}        # {dev: {node: [(phase, value)]}}
    for p, (ph, read) in enumerate(points):
        for j, node in enumerate(loop):
            if node not in read:
                continue
            _, dens, sh = read_noise(sp.dir / f"frozen_p{p}_n{j}.dat", devices)
            least = min(least, sh)
            for dev, (f, s) in dens.items():
                a, b = device_fit(f, s, f"{dev} at {node}")
                white.setdefault(dev, {}).setdefault(node, []).append((ph, a))
                flick.setdefault(dev, {}).setdefault(node, []).append((ph, b))

    def on_grid(d):
        return {dev: {nd: nz.periodic_interp([q for q, _ in x], [y for _, y in x], g)
                      for nd, x in v.items()} for dev, v in d.items()}

    s2, k_u, parts = nz.period_noise(period, h_grid, on_grid(white), on_grid(flick))
    by_stage = {}
    for dev, (w, fl) in parts.items():
        acc = by_stage.setdefault(devices[dev], [0.0, 0.0])
        acc[0] += w
        acc[1] += fl
    pump = pump_noise(sp, pump_body)
    return {"period": period, "sigma_t2": s2, "k_u": k_u, "by_stage": by_stage, "pump": pump,
            "isf": isf, "fast": resid, "loop": loop,
            "kicks": sum(len(k) for k in times.values()), "phases": len(points),
            "share_read": least}
