# The static phase error, second attempt: the replica offset and the sampler's in-bench offset

The row static_phase_error (figure pfd.static_phase_error_ps, at most 20 ps) read 27.2 to 50.6 ps
in the CI run of cec6de9. Two parts set it (docs/notes/sampler-and-pfd-bench.md, section 11): the
replica offset (the realignment error at OUT with DIV and REFD at coincidence, the pfd bench's
fit_offset_ps, -20 to -28 ps) and the sampler deciding 1.5 to 20 ps off that coincidence in the
bench. This note finds where both came from and what was changed (attempt 1: that note).

## 1. Method: the pfd bench with its inner nodes
Scratch, not committed: build/h_spe/probe.py writes benches/pfd.sp unchanged with one more
`wrdata` of the inner nodes (fbi, n1, n2, m, a1 of the ring; OWN, REFM, DIV, REFD; the first
gate of each sampler input and the PFD's edge pulses), run at a corner without mismatch;
build/h_spe/an.py splits each realignment. With Delta = DIV - REFD, the error at the mux (the
replaced rising edge of m against the previous cycle's plus the mean free period) is

    e_m = -Delta + e_own + (OWN - n1)_free + (REF->n2 - REF->REFM) + (n2->m - n1->m_free)
          + (OWN->DIV - REFM->REFD)

where e_own is OWN's fall in the selected cycle against its free-running prediction, and d at
OUT is about b x e_m (fit_slope b = -1.2 at tt, -0.95 ss, -1.4 ff: the starved stages pass an
early edge faster, m -> OUT moves ~0.2 ps per ps of displacement at tt).

## 2. Where the -25 ps came from (committed cells, tt, no mismatch)
Realignment 4 of the scratch run (Delta = +7.1 ps, d = -34.8 ps), in ps:

| term | first | second | first - second |
|---|---|---|---|
| FB's fall (the ring's own edge), selected cycle against the free periods | | | -2.0 |
| FB -> fbi rise, selected against free (n1 held by SELB: fbi lighter) | 78.2 | 80.7 | -2.5 |
| fbi -> OWN fall, selected against free (fbi's edge sharper) | 54.6 | 56.9 | -2.3 |
| REF -> n2 against REF -> REFM (the replica NAND3s are slower) | 39.6 | 43.7 | -4.1 |
| fbi -> OWN against fbi -> n1, free cycles (enters with the other sign) | 56.9 | 53.2 | +3.6 |
| n2 -> m against n1 -> m (n2's edge sharper, from REF's ramp) | 51.3 | 53.9 | -2.6 |
| OWN -> DIV against REFM -> REFD (the counter's NORs) | 67.4 | 79.7 | -12.4 |
| sum at the mux (Delta = 0) | | | -22.3 |

Times 1.2 this is -27 ps at OUT (fit_offset_ps -25.5 over the run). The largest part is the
NORs: REFD carries the PFD's enable flop XFE (its clock, two NAND3 inputs) and DIV does not. The
same load is the sampler's in-bench offset: REFD reached the sampler's first gate 57.3 ps after its
mid-crossing against DIV's 50.8 ps (6.5 ps; 9.3 ps at ss), and the PFD's edge pulse 7.3 ps later
(tt); the sampler decided at Delta = +8.1 ps in that run. The FB part: the ring's periods within
a reference cycle ran 1020.5, 1020.6 (REF high) and 1016.2, 1016.5 ps (REF low); the last free
period before the replaced edge is the shorter one. That was found at the same time by another
change in the working tree (docs/notes/replica-offset.md: rel's FB term moved off fbi), which
this attempt took over as it was.

## 3. Fix 1: XFE's twin on DIV (cells/ibrim_pfd.sp)
XFED, the same flop clocked by DIV with D and clear on EN, outputs unused. Scratch runs without
mismatch (tt / ss / ff): the NORs 80.4 against 79.4 ps (tt), the sampler's first gates 57.5 / 57.6
ps; sampler_delta_ps -0.3 / +0.5 / +0.6 ps (it was +8.1 at tt); fit_offset_ps -10.3 / -5.8 /
-10.9; static_phase_error_ps 16.0 / 10.9 / 14.1. The sampler's in-bench offset was its input
load: with equal loads it decides within a picosecond of the coincidence without mismatch.

## 4. Fix 2, failed: a selected-cycle twin of n1 on fbi
A full NAND3 (fbi, SEL, EN) into a NAND2 input, open only while n1 is held, so that fbi carries
one switching NAND3 in every cycle. The off twin loads fbi in the free cycles: the ring's period
at the bench's point went from 1018.5 to 1058.1 ps at tt (+3.9 %), the frequency rows would
move, and at ff the bench's two charge points gave a negative slope (the post stopped). Dropped.

## 5. Fix 2: OWN from its own replica of fbi (cells/ibrim_ring.sp)
fbo = FB through an inverter at half of inv0's width (1u/2u) into OWN's half-width NAND3 and
half of fbi's wire (1 fF). fbo's load is the same in every cycle, and OWN no longer loads fbi
(the half-width NAND3 on fbi had cost 3.4 % of the ring's speed). The offset is sensitive to
fbo's load: about 6.5 ps of fit_offset_ps per fF (scratch, tt and ff). Runs without mismatch:

| fbo's wire | rel's FB term | tt | ss | ff (fit_offset_ps) |
|---|---|---|---|---|
| 1.5 fF | fbi | -4.9 | | -6.2 |
| 3.5 fF | fbi | +8.1 | | +6.9 |
| 2.3 fF | fbi | +0.5 | +4.1 | -0.5 |
| 2.3 fF | fbr (docs/notes/replica-offset.md) | +8.7 | | +7.3 |
| 1.0 fF (committed) | fbr | -0.5 | | |

With rel on fbi, 2.3 fF made up for the REF-level period step as well; once rel moved off fbi the
step was gone, fbi was lighter, and half of fbi's 2 fF wire (1 fF) gives the zero without a
correction. Split of the committed netlist at tt (realignment 4, Delta = -0.2 ps): OWN in the
selected cycle +1.8 against the free cycles (DIV's NOR switches then, its Miller charge on OWN),
FB -> OWN (free) 2.4 ps after FB -> n1, REF -> REFM 3.8 ps after REF -> n2, n2 -> m 2.4 ps
before n1 -> m, the NORs +1.5: e_m -0.3 ps, d -0.3 ps. The ring's period at the bench's point is
995 ps against 1018.5 ps before both ring changes (tt, band 0011, 0.72 V), 982.6 against 1014.5
ps at ff.

## 6. Figures of the committed bench
`signoff sim signoff/ibrim.toml pfd --corner C -j 2 --samples 10` (schematic, the cells of the
working tree on 19 Dec 15:42: rel on fbr, fbo with 1 fF, XFED; the two-sample runs
`--samples 2` gave samples 1 and 2 identically):

| corner | sample | static_phase_error_ps | fit_offset_ps | sampler_delta_ps | sampler_d_ps | trim_code | trim_cover_ps |
|---|---|---|---|---|---|---|---|
| tt | 1 | 8.47 | +10.2 | +2.3 | +7.4 | 3 | 52.7 |
| tt | 2 | 0.55 | -0.1 | -1.7 | +1.9 | -8 | 46.0 |
| tt | 3 | 13.58 | -5.8 | +1.2 | -7.3 | -13 | 17.3 |
| tt | 4 | 11.76 | +7.2 | -4.6 | +12.8 | -5 | 57.6 |
| tt | 5 | 19.27 | -1.0 | +9.6 | -12.8 | 3 | 52.0 |
| tt | 6 | 3.16 | +5.9 | +4.0 | +1.2 | -10 | 36.0 |
| tt | 7 | 10.48 | -6.2 | -0.4 | -5.8 | -11 | 29.2 |
| tt | 8 | 3.90 | +2.0 | -0.9 | +3.1 | -6 | 48.1 |
| tt | 9 | 8.92 | -7.2 | -1.2 | -5.7 | -5 | 60.7 |
| tt | 10 | 15.03 | -3.4 | +5.7 | -10.3 | -13 | 19.7 |
| ss | 1 | 6.44 | +12.7 | +3.0 | +9.7 | 3 | 67.7 |
| ss | 2 | 1.28 | -1.9 | -6.5 | +4.5 | -6 | 69.1 |
| ss | 3 | 2.44 | -1.0 | -1.6 | +0.4 | -9 | 45.8 |
| ss | 4 | 6.60 | +7.3 | -2.5 | +9.9 | -4 | 84.7 |
| ss | 5 | 20.97 | -0.8 | +13.2 | -13.2 | 3 | 63.4 |
| ss | 6 | 10.24 | +12.5 | +4.4 | +9.3 | -9 | 36.1 |
| ss | 7 | 5.57 | -2.1 | -1.9 | -0.5 | -8 | 46.7 |
| ss | 8 | 5.41 | +6.9 | +4.3 | +2.9 | -5 | 71.8 |
| ss | 9 | 6.44 | -6.8 | -3.9 | -3.1 | -3 | 84.2 |
| ss | 10 | 15.07 | -2.9 | +9.9 | -12.4 | -11 | 34.0 |
| ff | 1 | 10.13 | +9.7 | +0.6 | +8.8 | 3 | 33.9 |
| ff | 2 | 5.23 | -2.1 | -3.8 | +3.5 | -14 | 8.9 |
| ff | 3 | no value: calibration fails | | | | | -19.6 |
| ff | 4 | 12.45 | +8.0 | -2.4 | +11.5 | -16 | 2.0 |
| ff | 5 | 17.14 | -2.0 | +8.4 | -14.1 | 2 | 35.7 |
| ff | 6 | 5.50 | +5.7 | +1.5 | +3.5 | -16 | 1.5 |
| ff | 7 | no value: calibration fails | | | | | -14.0 |
| ff | 8 | 4.24 | +1.5 | -1.0 | +3.0 | -10 | 22.3 |
| ff | 9 | 10.24 | -7.8 | -3.6 | -2.5 | -8 | 29.2 |
| ff | 10 | no value: calibration fails | | | | | -18.9 |

tt: 10 of 10 within 20 ps (0.55 to 19.27); ss: 9 of 10 (1.28 to 20.97, sample 5 over); ff: 7
values (4.24 to 17.14) and 3 samples whose trim range does not reach the sampler's decision
(margins -19.6, -14.0, -18.9 ps: calibration fails), two more at code -16 with 1.5 and 2.0 ps of
margin. Before (CI run of cec6de9, ten samples a corner): tt 27.6 to 50.6, ss 27.4 to 46.7, ff
27.2 to 44.2 ps, one ff sample failing calibration (margin -3.9 ps). The row stays missed.
CPU (user time with signoff's start-up and the posts): ten samples 946 s at tt, 891 s at ss,
1092 s at ff, i.e. 95 / 89 / 109 s a sample (89 s a sample at tt before, 19 Dec 11:00); the two
sample runs 187 / 182 / 233 s.
## 7. What failed: the trim range at ff
**What failed.** With the replicas and the sampler matched, 3 of the 10 ff samples fail
calibration (the trim range -16..+15 does not reach the sampler's decision) and two more end on
code -16; in the CI run one did (-3.9 ps). **Cause.** The trim is centred on the PFD's and the
pump's own zero, and that zero is no longer offset by REFD's slower edge: at T = 0 the pump's
charge is zero at DIV - REFD = -34 to +12 ps over the ff samples that calibrated (about -23 ps
without mismatch, scratch) and lower in the three that failed (their code -16 still leaves the
zero 8 to 13 ps below the sampler's decision), while one trim step at ff is only 2.8 to 3.6 ps of
realignment error (16 steps reach ~48 ps). The pfd_pulse bench (`signoff sim
signoff/ibrim.toml pfd_pulse --corner C`) shows the PFD's part with equal drivers: UP - DN at zero
offset -1.9 / +74.3 / -0.5 ps at tt / ss / ff (-21.2 / +47.7 / -13.5 before XFED), zero net
charge at DIV - REF = -5.1 / -73.0 / -8.3 ps; the ss skew is not understood. **Not fixed here:**
centring the trim on the pump's and PFD's zero (the pump's own offset, or a deliberate skew of
the PFD's UP edge pulse behind its matched inputs) or a wider trim step at ff; the pump is not a
cell of this attempt.

## 8. What is left, and what it moves
- The spread is mismatch now: fit_offset_ps -7.8 to +12.7 ps and sampler_delta_ps -6.5 to +13.2
  ps over the samples; the worst samples (tt 5, ss 5, ff 5: the same seed) have the sampler
  deciding at +8.4 to +13.2 ps. The search lands up to one trim step (2.8 to 6.8 ps) on the
  negative side of the sampler's decision and the figure takes the worse end of the bracket (3.2
  to 6.4 ps wide), so negative d_s costs more than positive: tt 4 (d_s +12.8 ps) reads 11.8 ps,
  tt 5 (d_s -12.8 ps) 19.3 ps. Larger sampler input devices (less threshold mismatch against the
  ~48 ps NOR edges), or a search that keeps the nearer of its last two codes, would narrow it.
- The closed loop sees all three changes (XFED on DIV, fbo on FB, OWN off fbi) and runs at T = 0:
  it settles where the pump's charge is zero at T = 0, pfd_zero_t0_ps, now -28 to +59 ps over
  the samples (about -22 ps at tt before, without mismatch; +11 ps at tt and +32 ps at ff now,
  scratch). The loop bench was not run.
- The capture bench at tt (`signoff sim signoff/ibrim.toml capture --corner tt`, 540 s of user
  time, 9 min): band 3 (was 2), lock VCTRL 0.6983 V, K_T 0.815 ns/V (0.879), early side -121.4 ps
  (-169), late side +268.5 ps (+259). The realignment still captures; the early side, already
  the short one, is shorter. Its cycles 2 and 3 (REF placed on the seek run's own edge) read
  +14.2 and +10.4 ps at REFM - OWN = +12.9 and +9.8 ps: about 0 ps at REFM - OWN = 0, where the
  pending row replica-offset had about -10 ps.
- CPU of the pfd bench: the transient's work is unchanged (10.4k iterations at tt against 10.6k,
  12.4k at ff against 12.6k with XFED alone, 9.8k at ss); the netlist has 36 more devices (616
  against 580: XFED 32, fbo's inverter 2, rel's inverter 2), ~6 % more per iteration; the rest of
  the spread (the same ff deck took 83 to 104 s of transient time in the scratch runs) is the
  shared machine's load. A lighter twin (XFE clocked through two small inverters, the same pair
  on DIV: 8 devices in place of 32) would cut the growth to ~1 %; not tried.
- The ring bench with fbo and rel on fbr (`signoff sim signoff/ibrim.toml ring --corner C -j 2`,
  ss and ff, -40 and 125 C; 569 and 576 s of user time): f_low 530.5 MHz at ff -40 C (510.5
  before; at most 600), f_high 1075.2 MHz at ss 125 C (1068.2; at least 1000), least overlap
  47.8 % at ss -40 C (44.9 %). Met; the slow end has 12 % of margin left at ff. tt not re-run.
