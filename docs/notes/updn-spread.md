# The UP - DN spread of the pfd_pulse bench under mismatch, split by block

**What was seen.** The pfd_pulse bench's mismatch run of 22 Dec (10 samples a corner, seeds
1..10, the PFD with self-timed set pulses of 4fe3f55) read UP - DN at zero offset (updn_skew_ps)
with sd 11.6 / 17.6 / 7.8 ps at tt / ss / ff, twice the 5.5 / 7.4 / 4.2 ps of the cell before it
(21 Dec, other draws), and a split at tt alone gave the PFD's own mismatch 5.4 ps (the note "The
PFD's set pulse and enable: an edge held through the clear, no race at REF's edge", its mismatch
section). This note splits the spread by block at tt, ss and ff on the same draws as the whole
samples, and says where it comes from. Everything here is schematic (the pfd_pulse bench holds
no ring).

## 1. The split did not keep the draws (two failures of the method, and their fixes)

The split reruns each sample with every device outside one block at mm_ok = 0 (nominal).

- **The kit's models skip a draw at mm_ok = 0.** Their draws are agauss(nominal, sigma, (mm_ok != 1
  ? 0 : 1)), and ngspice makes no random draw where the last factor is 0, so every later device
  takes another device's draws. In a deck of three nmos with the first at mm_ok = 0, the second
  took the first's current (in tests/test_pfd_mismatch_split.py, the case
  test_draws_kept_with_the_rewritten_models). So the earlier split's "PFD alone" (5.4 ps) was the PFD on other draws than the
  samples', and the blocks' parts could not be added up. Fix (benches/dev/pfd_mismatch_split.py):
  the runs use a copy of the kit's model folder in which each gated draw is made whatever mm_ok
  is and applied only where mm_ok = 1: agauss(A, B, G) becomes ((A) + G*(agauss(A, B, 1) - (A))).
- **With that copy, one kit file still brought the kit's models back.** signoff's run.sp
  includes the kit's sg13g2_bondpad.lib after the corner sections, and ngspice reads the corner
  sections' relative .includes from the folder of the file included last: the copy's corner files
  read the kit's own mismatch models. Seen by ngspice's `listing e` of tt sample 1 with one bias
  nmos at mm_ok = 0: every later device moved (the PFD's first nmos, xpfd.xpu.xmn1y: delvto
  -21.1 mV in the whole sample, +1.7 mV with that one bias device off), and the run with no
  device edited ("all") still matched the sample, as it must with every device on. Fix: every
  file that the deck takes from the kit's model folder is taken from the copy, and a kit model
  path left in the deck stops the script. After it, the same listing with the PFD's, the
  drivers', the bias's or the pump's mismatch alone gives that block's devices the parameters
  they have in the whole sample (every device line compared: 88 of the PFD, 11 of the drivers,
  9 of the bias, 117 of the pump).
- **Without each fix** (the fix's reversal on a copy of benches/ and tests/ in a temporary folder,
  `python3 -m pytest -q tests/test_pfd_mismatch_split.py`): with the corner files alone moved to
  the copy, test_edit_models_and_sweep fails (the bondpad include keeps its kit path) and
  test_draws_kept_with_a_kit_file_included_after fails (with the first device at mm_ok = 0 the
  second reads -1.8158e-05 A, the first's current, against its own -1.5693e-05 A); with the
  kit's models copied unchanged (no rewrite), test_draws_kept_with_the_rewritten_models,
  test_draws_kept_inside_subcircuits and test_draws_kept_with_a_kit_file_included_after fail
  (3 of the 21 cases).

## 2. Runs (22 Dec)

- The samples: `signoff sim signoff/ibrim.toml pfd_pulse --corner tt,ss,ff --samples 10 -j 2
  --out build/helper-headers/pfd_pulse_cut`, on an export of 6ead8a7 whose pfd_pulse deck had its
  EN sweep cut (`let jend = 0` for `let jend = 7`; the figures here come from the main transient,
  which runs before the sweep and does not depend on it). updn_skew_ps over the ten samples: mean
  -2.48 / -3.16 / -2.04 ps, sd 11.64 / 17.61 / 7.79 ps: the figures of the run of 22 Dec, so the
  draws are the same.
- The split: `python3 benches/dev/pfd_mismatch_split.py build/helper-headers/pfd_pulse_cut/spec/pfd_pulse
  build/helper-headers/split_tt tt pfd,pump,sampler,bias,counter,gates,drivers,none -j2`; at ss
  and ff four blocks, `... split_ssff ss,ff pfd,pump,inputs=ibrim_selcnt_nor2+ibrim_pfdb_nand2+ibrim_pfdb_inv1+ibrim_pfdb_inv2,rest=ibrim_sampler+ibrim_bias,none
  -j2`; and the check `... split_all tt,ss,ff all -j2 -s1,6` (samples 1 and 6 with every device
  on read the samples' own figures to the digit). One ngspice thread a run, two at a time.
- The blocks: pfd (ibrim_pfd, 94 devices), pump (ibrim_pump, with its cap_cmim), sampler
  (ibrim_sampler), bias (ibrim_bias, with its rppd), counter (the two copies of the select
  counter's output NOR, ibrim_selcnt_nor2 n0.6/p3, that make REF and DIV), gates (the two NAND2
  replica gates on EN that make REFM and OWN: in ibrim_core the ring's replica gates, on the enable
  retimer's ENR net), drivers (the bench's inverters from its ideal edge sources, EN's driver
  among them). Every device of the deck lies in exactly one block (the script checks it).
- The cells that this bench holds are the same in b95990c (the select counter's commit c91c95b
  changes ibrim_selcnt's retimer, not ibrim_selcnt_nor2, the only counter subcircuit here).

## 3. The split

updn_skew_ps (UP width - DN width at zero offset, cycle 3), each block's mismatch alone on the
samples' own draws, the other devices nominal; mean, sd (range) over the ten samples, ps.

| block | tt | ss | ff |
|---|---|---|---|
| every device (the samples) | -2.48, 11.64 (-19.0..+15.8) | -3.16, 17.61 (-26.9..+22.6) | -2.04, 7.79 (-13.2..+10.7) |
| none (nominal) | +0.13 | -0.02 | +0.05 |
| pfd | -2.07, 11.43 (-21.5..+14.5) | -2.78, 17.00 (-30.9..+21.5) | -1.64, 7.78 (-15.3..+9.7) |
| pump | +0.03, 0.37 | -0.14, 0.46 | -0.02, 0.29 |
| sampler | +0.05, 0.73 | (in "rest") | (in "rest") |
| bias | +0.13, 0.00 | (in "rest") | (in "rest") |
| counter (output NORs) | +0.49, 4.36 (-4.4..+6.9) | (in "inputs") | (in "inputs") |
| gates (replica NAND2s on EN) | +0.30, 0.80 | (in "inputs") | (in "inputs") |
| drivers | -0.61, 1.32 | (in "inputs") | (in "inputs") |
| inputs (counter, gates, drivers) | 4.66 (their moves summed) | -0.12, 5.60 (-6.1..+8.0) | -0.12, 3.84 (-4.7..+5.2) |
| rest (sampler, bias) | - | -0.13, 0.94 | -0.01, 0.53 |
| root of the sum of the blocks' variances | 12.35 | 17.93 | 8.70 |

Per sample at tt the blocks' moves from nominal add up to the whole sample's figure within 0.3 ps
(the largest: sample 6, +16.1 for +15.8 ps), so the parts are additive and paired:

| tt sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| every device | -0.8 | -8.9 | -6.4 | +9.1 | -16.6 | +15.8 | -19.0 | -10.4 | +7.8 | +4.5 |
| pfd alone | -3.7 | -3.3 | -2.9 | +14.5 | -21.5 | +8.6 | -17.4 | -6.6 | +2.1 | +9.4 |
| counter alone | +4.7 | -3.9 | -0.3 | -2.8 | +6.9 | +4.6 | -4.4 | -0.4 | +4.7 | -4.1 |
| the other five, their moves summed | -1.6 | -1.7 | -3.2 | -2.3 | -1.8 | +3.1 | +3.0 | -3.3 | +1.2 | -0.6 |

The both-on time splits the same way at tt (sd 9.30 ps in the samples; the PFD alone 9.48, every
other block under 0.2 ps), and the zero net charge's DIV - REF (offset0_ps, sd 13.06 ps) takes
the PFD (8.38), the pump (8.38: its UP/DN ratio) and the counter (4.47).

At ss and ff the same three samples carry the PFD's part (the PFD alone: ss +21.5, -30.9,
-24.8 ps and ff +9.7, -15.3, -12.4 ps in samples 4, 5, 7; sd 10.3 and 3.9 ps over the other
seven), the inputs (the counter's NORs with the gates and the drivers) give 5.60 and 3.84 ps, and
the pump, the sampler and the bias stay under 1 ps. The PFD's part scales with the corner as the
both-on time does (11.43 / 17.00 / 7.78 ps against 480 / 728 / 336 ps): the mismatch moves the
PFD's delays by a share of themselves.

## 4. Cause

- **The spread is the PFD's own.** At tt its mismatch alone gives sd 11.43 of the samples' 11.64
  ps; the select counter's output NORs add 4.36 ps (REF's and DIV's NOR differ by their own
  draws), and every other block stays under 1.4 ps (the pump 0.37, the sampler 0.73, the bias
  0.00: UP - DN is read at the PFD's outputs, which the pump and the sampler only load).
- **Three samples carry most of it.** The PFD alone reads -21.5, -17.4 and +14.5 ps in tt samples
  5, 7 and 4 and -6.6..+9.4 ps in the other seven (sd 6.3 ps over those seven).
- **Twice the earlier figure is mostly the draw.** The cell's edit of 4fe3f55 (94 devices for
  88) redrew every device after it in the deck, and the earlier split's "PFD alone 5.4 ps" was,
  by section 1, another ten draws of this same PFD. A third set of ten, seeds 20001..20010
  (`signoff sim signoff/ibrim.toml pfd_pulse --corner tt --samples 10 --seed 2 -j 2 --out
  build/helper-headers/pfd_pulse_cut_seed2` on the same export, then `python3
  benches/dev/pfd_mismatch_split.py build/helper-headers/pfd_pulse_cut_seed2/spec/pfd_pulse
  build/helper-headers/split_seed2 tt pfd,rest=ibrim_pump+ibrim_sampler+ibrim_bias+ibrim_selcnt_nor2+ibrim_pfdb_nand2+ibrim_pfdb_inv1+ibrim_pfdb_inv2,none
  -j2`), reads UP - DN sd 7.90 ps in the whole samples at tt, 7.87 ps from the PFD alone and
  4.54 ps from every other block together. So three sets of ten draws of this PFD give its own
  part as 11.4, 5.4 and 7.9 ps (pooled 8.6 ps), and two sets of the whole bench 11.6 and 7.9 ps
  (pooled 9.9 ps) against the earlier cell's 5.5 ps on one set: the 11.6 ps of seeds 1..10 is a
  set whose draws land large on the PFD (samples 4, 5, 7), and the present cell's spread is
  likely somewhat larger than the earlier one's (a ratio of variances of 3.3 for 9.9 against 5.5
  ps, 7 % two-sided by an F test with 18 and 9 degrees of freedom), not twice it. The by-hand
  sensitivity probes of the set-pulse note (the OAI's A nmos, the latch's clear nmos, its set and
  clear pmos) read the same in the earlier and the present cell. The devices that hold the large
  draws of samples 4, 5 and 7 were not picked out.
- **What it does to the row.** The pfd bench's static phase error is read after the trim, which
  takes out each sample's offset to within the trim's step and the sampler's bracket; the UP - DN
  spread enters the row only through that, and the pfd bench reads at most 17.85 ps on b95990c
  (ff sample 9) and 17.60 ps on 6ead8a7 (ff sample 3; ibrim_pfd's header).

## 5. The header figures rerun, and what the reruns showed

- **ibrim_pfd's pfd-bench figures** (14.47 / 12.25 / 13.07 ps at most) came from a run of 22 Dec
  whose tree was not recorded; the committed cell's tree gives other figures. Rerun on 6ead8a7
  (`signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff -j 2 --out build/helper-headers/pfd`, the
  ring's extraction, 10 samples a corner): at most 16.58 / 15.94 / 17.60 ps, the clean-clone CI
  run of 06a487d to the digit. The select counter's commit c91c95b then landed (the retimer's
  clear: devices before the PFD's, pump's and sampler's in the deck, so other draws); on b95990c
  (`... --out build/helper-headers/pfd_b95990c`) at most 15.65 / 16.68 / 17.85 ps, sample 9 at
  each corner, 2.15 ps within the limit at ff. Both headers now quote these runs with their
  commits.
- **The loop's trim preset at ff.** Without mismatch (`--samples 0`) the pfd bench's search ends
  at T = -3 / -2 / -4 on both commits; benches/loop.sp runs -3 / -2 / -2, from a run of 22 Dec
  that ended at -2 at ff. At ff the sampler's bracket (-0.45 .. +4.95 ps in DIV - REFD on
  b95990c) spans codes -2 to -5. Not changed here (the loop bench's deck is not this note's).
- **benches/pump_start.sp named and ran trim codes (tt -2, ss -2, ff -1) that the loop bench no
  longer uses.** Fix: the loop bench's codes (tt -3, ss -2, ff -2); tests/test_pump_start_presets.py
  reads both decks' trim bits and the codes the header names. Without the fix (the deck of
  6ead8a7 in a copy of the tree): the tt and ff cases fail (-2 against -3, -1 against -2). The
  bench's figures hardly move (`signoff sim signoff/ibrim.toml pump pump_start --corner tt,ss,ff
  -j 2 --out build/helper-headers/pump`: pump_start_dv_mv +0.190 / +0.282 / +0.194 mV, against
  +0.189 / +0.283 / +0.193 mV with the earlier codes on 21 Dec): with UP and DN off, the code only
  steers trim units between nu and vrep.
- **The pump's figures from before its transconductor read vrep** were rerun on the cell
  (6ead8a7; the pump bench, benches/dev/pump_ratio.py and pump_ratio_mc.py; b95990c for
  pump_pulse_offset.py and pump_trim_kick.py) and ibrim_pump's header quotes both. One figure
  moved a lot: the UP current after a trim switch (pump_trim_kick.py) was within 0.42 % of its
  final value 2 ns after the switch; on this cell it is 0.9 to 1.8 % off at 2 ns and up to 3.2 %
  at 4 to 6 ns, within 0.8 % after 30 ns. The pfd bench takes its trim points about 4 ns after
  each trim switch; what that does to its trim step and the row was not run.
- **The post's zero list on 6ead8a7** had the major carry T = -1 -> 0 stepping backwards in tt
  sample 7 (+1.7 ps against a step of -4.1 ps; the search ended at T = -6, away from it); on
  b95990c's draws in none of the 30. The list is the post's line on each side of T = 0 (from the
  charges at T = +15 and -16), not a charge read at T = -1.

## What was not run

- The split of ss and ff into the counter, the gates and the drivers (they stand together there
  as "inputs"), and of the sampler and the bias ("rest").
- The second set of seeds (20001..20010) at ss and ff, a larger count of samples, and the earlier
  cell on these samples' draws of the other blocks.
- The pfd bench (the row's) split by block: it holds the ring's extraction and the select counter
  whole, and was not split here.
