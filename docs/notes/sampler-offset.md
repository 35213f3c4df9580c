# The sampler's decision offset under mismatch (static_phase_error)

**What was missed.** The row static_phase_error (pfd.static_phase_error_ps, at most 20 ps, 10
mismatch samples at each of tt, ss, ff, benches/pfd.sp with the drawn ring's extraction, the
other blocks as schematics) with the PFD's set/reset latches and the pump's offset-binary trim
and ratio loop (`signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff -j 5 --out
build/dev/pfd_both`, read with `python3 benches/dev/pfd_summary.py
build/dev/pfd_both/spec/pfd`) read ff sample 2 at 22.93 ps, its sampler_d at +18.43 ps (+15.86
at tt, +15.97 at ss in the same sample). Over the 30 samples the static error is about
|sampler_d| plus a bracket of 2 to 8 ps and a trim step.

## 1. Where sampler_d comes from

sampler_d_ps (benches/pfd_post.py) is the sampler's decision expressed as a realignment error:
sampler_d = fit_offset + fit_slope x sampler_delta, where sampler_delta_ps is the decision in
DIV - REFD at the sampler's own pins and fit_offset_ps the realignment error on OUT at DIV -
REFD = 0 (the paths from the pins to OUT: the counter's REFD and DIV NORs, the ring's mux and
its replicas). From the post logs of that run (figures in ps, min / max / sd over ten samples):

| corner | sampler_d | sampler_delta (pins) | fit_offset | fit_slope |
|---|---|---|---|---|
| tt | -3.81 / +15.86 / 5.74 | -5.97 / +5.57 / 4.08 | -0.08 / +12.36 / 3.43 | -1.14 |
| ss | -3.33 / +15.97 / 6.12 | -7.65 / +3.57 / 3.92 | -1.16 / +8.98 / 2.88 | -1.02 |
| ff | -1.32 / +18.43 / 5.69 | -5.78 / +3.11 / 2.98 | -3.22 / +11.23 / 4.02 | -1.30 |

Sample 2's sampler_d is mostly fit_offset (+12.36 ps at tt, +11.23 at ff): the sampler's own
decision at its pins was only -3.04 (tt) and -5.78 ps (ff). sampler_delta carries the bracket's
quantization as well (the middle of a 2 to 8 ps bracket, sd about 1.3 ps).

**Split by block** (benches/dev/sampler_mismatch_split.py: each sample rerun with mm_ok = 0 on
every MOS device outside the named subcircuits, then benches/pfd_post.py; schematic blocks, the
ring's extraction; `python3 benches/dev/sampler_mismatch_split.py
/work/main/build/dev/pfd_both/spec/pfd build/h/split_before tt,ss,ff ibrim_sampler -j5`, the ff
runs stopped unfinished). With only the sampler's mismatch:

- fit_offset stays at its no-mismatch value (tt +3.50 to +3.95 ps, ss +1.54 to +2.09): its
  spread in the full runs is not the sampler's.
- sampler_delta: tt -5.07 to +3.71 ps (sd 3.3), ss -8.98 to +7.67 ps (sd 4.8): the sampler's
  own devices do set a decision spread of several ps at its pins.

By device group within the sampler (ss, samples 1 to 5, `... build/h/split_groups ss
ibrim_sampler_inv,ibrim_sampler_nand2,ibrim_sampler_nand3 1,2,3,4,5 -j5`): the inverters alone
(-5.78 to +3.32 ps), the NAND2s alone (-2.00 to +3.21) and the NAND3s alone (-5.53 to +3.13):
each group moves the decision by one or two of the bisection's brackets, so no single group is
the source. A split of the kit's mismatch terms (Vt and mobility against W and L, with an edited
copy of sg13g2_moslv_mismatch.lib via SPLIT_MODELS) gave figures identical to the full sampler
run: the edited copy was not taken up (cornerMOSlv.lib was symlinked; its relative include
evidently resolved to the kit's file), so that split was not read.

## 2. Sizing for a self-loaded race

The race (input inverter, request NAND, arbiter NAND3) is a chain in which each stage mostly
drives the next. Its time offset under mismatch is about (stage delay) x (relative current
mismatch). The kit's mismatch: delvto 3.9 mV um (nmos) and 2.2 mV um (pmos) over sqrt(W L),
factuo 0.5 % and 0.33 % um over sqrt(W L), and dW = 4 nm, dL = 2 nm not scaled by area (1.5 % of
L at 0.13 um). Scaling W and L together (same W/L) cuts the area terms by sqrt(area) but makes a
self-loaded stage slower by the area ratio, so the time offset does not fall. Scaling W at
L = 0.13 um keeps the stage delays and cuts the Vt and mobility terms; the length term stays.
The chosen step: input inverters x3 (n3/p6), request NANDs x4 (n4/p4), NAND3s x4 (n8/p4).

### Attempt 1: the race devices scaled, clear path as before (failed)

With only those three changed and the clear buffer scaled for CLRB's new load (n1/p2 then
n3/p6, dummy 20 fF), the pfd bench at tt (the first samples of `signoff sim signoff/ibrim.toml
pfd --corner tt,ss,ff -j 5 --out build/h/pfd_C`, stopped) read EARLY = 1 at every realignment in
most samples ("the decisions do not bracket the sampler's threshold"), and in sample 1 a bracket
at +15.8 .. +16.7 ps. **Cause** (sample 2 rerun by hand with the sampler's nodes written out,
build/h/dbg2): the arbiter stayed latched on DIV (b = 0, a = 1) and both requests stayed high
through every cycle; CLRB dipped but the clear pulse (three minimum delay inverters, the pulse
NAND n0.5/p0.5) was too short for the hold NAND n0.5/p0.5 to raise reqb against the request
NAND's 8 um B gate, so the requests were never reset. **Fix:** the hold NAND n1.5/p1.5, the
pulse NAND n1/p1 and the delay inverters at L = 0.26 um (a longer clear pulse). The rerun of the
same sample with the fix (build/h/dbg3) cleared every cycle and decided both ways.

(The pin bench benches/dev/sampler_pins.py stopped then with "Timestep too small" at about
19 to 20 ns, for the committed sampler as well as the new one: `python3
benches/dev/sampler_pins.py --corner tt --out build/h/pins_old_tt`; it was not used here. At
most 0.5 ps steps since 21 Dec, it runs: these sizes decide between -0.5 and 0 ps at tt, ss and
ff, `python3 benches/dev/sampler_pins.py --corner C --out build/h/hdr/pins_C`.)

### Attempt 2: the sizes in the cell

`signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff -j 5 --out build/h/pfd_C` (the ring's
extraction, the other blocks as schematics; ten mismatch samples a corner; all 30 calibrate; the
row static_phase_error met on the schematic: 30 values 0.25 to 17.78 ps, the largest tt sample 2).
Before = build/dev/pfd_both of the committed sampler with the same PFD and pump. Figures in ps,
min / max (sd):

| corner | static error before | after | sampler_delta (pins) before | after | sampler_d before | after | fit_offset after |
|---|---|---|---|---|---|---|---|
| tt | 3.02 / 16.21 | 0.25 / 17.78 | -5.97 / +5.57 (4.08) | -3.74 / +5.01 (2.92) | -3.81 / +15.86 (5.74) | -2.53 / +15.66 (5.19) | +0.62 / +13.06 (3.77) |
| ss | 0.91 / 14.48 | 2.63 / 16.75 | -7.65 / +3.57 (3.92) | -6.57 / +4.94 (3.74) | -3.33 / +15.97 (6.12) | -5.85 / +16.32 (6.83) | -2.08 / +9.60 (3.46) |
| ff | 0.72 / 22.93 | 0.90 / 15.79 | -5.78 / +3.11 (2.98) | -3.47 / +3.29 (2.39) | -1.32 / +18.43 (5.69) | -5.17 / +17.15 (6.31) | -2.10 / +12.83 (4.18) |

The sampler's own spread at its pins fell by 28 % at tt, 5 % at ss and 20 % at ff (the sd holds
the bracket's quantization, about 1.3 ps, as well), short of the half that was aimed at; ss,
where the chain is slowest, gained least. Two reasons are visible: the kit's length mismatch
(2 nm at L = 0.13 um) is not cut by width, and the input inverters' extra ~9 fF slowed REFD and
DIV by about a third (tt, no mismatch: 10-50 % in 54 to 55 ps, was 39 to 41; 10-80 % in 133 ps,
was 80 to 82; the DIV pulse now peaks at 1.05 V, was 1.18 V; `build/h/pfd_C0_tt` against
`build/dev/pfd0_both`), which raises the input inverters' threshold term. The spread of
sampler_d did not fall at all: it is set by fit_offset, which lies outside the sampler (sample
2's fit_offset +13.06 / +9.60 / +12.83 ps at tt / ss / ff, as before the edit: the draws of the
blocks ahead of the sampler in the netlist did not move). ff sample 2 now reads 15.79 ps (was
22.93) because its sampler_delta changed sign and size with the redraw, not because the spread
halved.

No mismatch (`signoff sim signoff/ibrim.toml pfd --corner tt --samples 0 --out
build/h/pfd_C0_tt`, `--corner ss,ff --samples 0 --out build/h/pfd_C0`): the decision at the pins
-1.06 / +2.05 / -0.32 ps, sampler_d +4.78 / -0.03 / +3.04 ps, static error 4.53 / 4.71 / 2.38 ps,
the zero at T = 0 +12.87 / +16.03 / +10.63 ps, trim code -2 / -2 / -1 at tt / ss / ff (with the
earlier sizes, build/dev/pfd0_both: -1.34 / -1.82 / +1.52 ps, trim code -2 / -1 / -3).
benches/loop.sp's presets follow (vt1 = 1, vt0 = 1 at ff only). The decision is not slower:
EARLY flips 0.36 to 0.50 ns after REFD's mid-crossing at tt and 0.59 to 0.63 ns at ss in those
runs (0.48 to 0.62 and 0.64 to 0.92 ns with the earlier sizes; read from pfd.txt's 20 ps
samples).

## What is left

- The outlier of every run so far (sample 2) is fit_offset, the offset between the sampler's
  pins and OUT (the counter's REFD / DIV NORs, the ring's mux and replicas, the PFD's loads on
  them): 12 to 13 ps with any sampler. The split of section 1 run with those blocks
  (`python3 benches/dev/sampler_mismatch_split.py RUN/spec/pfd OUT tt 2 ibrim_selcnt` and so
  on, a subcircuit-name prefix each) would name the block; it was not run here.
- The Vt / mobility versus length split of the sampler's mismatch (the SPLIT_MODELS copy must
  hold real files, not symlinks, for its include to be taken up).
- The input inverters' load on REFD and DIV: n2/p4 would cost less edge for less gain.
