* ibrim_pfd: tri-state phase-frequency detector with a delay in its reset
*
* Topology
*   Two set/reset latches, cleared together: REF's rising edge sets UP, DIV's rising edge sets DN.
*   Each input first becomes an active-low set pulse of its rising edge (ibrim_pfd_edge, the same
*   circuit on both inputs), and the pulse sets its latch directly: Q = NOT((YB AND QB) OR CLR),
*   an AOI21 whose clear wins, with QB = NOT Q from the buffer XB (ibrim_pfd_half). The set is
*   level-sensitive, so the latch only has to flip inside the pulse: its timing is the pulse's
*   leading edge (REF -> YB -> Q). Q is loaded only by XB, the reset NAND and the latch's own
*   drains, QB by the latch's two hold gates and XO, whose output QO (= Q) feeds the output stage.
*   The set pulse is self-timed: YB = NOT((A OR Y) AND A3), an OAI21, with Y = NOT YB and the
*   delay chain A1 = NOR(A, Y), A2 = NOT A1 (the long XD2), A3 = NOT A2. A's rise pulls YB low;
*   Y then holds YB and the chain's input low whatever A does, and the pulse ends when A3 falls,
*   one chain delay after the edge. So the pulse's width is the chain's, not cut by a narrow
*   input (the counter's DIV is 147 ps wide at ff, the pulse 421 ps), and it outlasts the clear:
*   an edge that comes as the clear starts is held by its pulse and sets its latch when the clear
*   ends (clear_margin_ps below). It still ends before the clear ends, so a latch is never set
*   twice by one edge (pulse_end_margin_ps below). The sizes make the chain's DC state unique
*   (see Sizes).
*   When both are set, NAND(QU, QD) falls and CLR0 = NAND(that, ENA) rises; through the reset
*   delay (a long inverter XR1 and the driver XR2) CLR clears both latches: UP and DN are both on
*   for the delay every cycle, which removes the dead zone (the pump's switches have time to turn
*   fully on before the difference of the two pulses is integrated).
*   Enable: ENA is a NAND set/reset latch (ENA = NAND(ENSET, ENAB), ENAB = NAND(ENA, EN)) set
*   through ENSET = NAND(refa4, EN) and cleared while EN is low. refa4 = NOT A3 of REF's pulse
*   circuit (XA4) is REF's level from the end of REF's set pulse to REF's fall (plus the chain's
*   delay): ENA rises when EN is high and REF is high with its pulse over, whichever comes last,
*   so there is no race at REF's rising edge. ENA enters the reset ahead of its delay (CLR0 =
*   both OR NOT ENA), so the clear lets go one reset delay after ENA rises: the REF edge that
*   starts the ring (the ring's mux passes it while the select counter holds SEL high) only arms
*   the PFD and sets no UP pulse, because its set pulse (and DIV's, if one comes with it) has
*   ended before the clear lets go (arm_margin_ps). With the pump on a pure capacitor, an
*   unanswered UP pulse would last a whole reference cycle. For EN anywhere from before REF to
*   its high half, REF's edge 0 arms the PFD with the same margin (arming_margin_ps); EN decides
*   between two REF edges only where it rises near REF's fall (the enable latch's set margin,
*   about 5 ns, is the distance to it). In ibrim_core this cell's REF is REFD, which EN gates
*   (REFM = NAND3(REF, VDD, EN)), so REFD is low while EN is low and the first REFD edge after
*   EN arms the PFD wherever EN rises.
*   Only REF's pulse circuit drives XA4 (DIV's has no twin of it): XA4 loads A3, the chain's
*   end, which sets when the pulse ends and nothing of the set's timing (A -> YB), so the two
*   inputs still see the same circuit where the set is decided.
*   Outputs (the output stage of the earlier flop, unchanged, on QO): UP = QO through two
*   inverters, UPB = QO through a transmission gate (always on) and one inverter, so the
*   complementary pair crosses with a small skew (the pump steers its current with UP/UPB and
*   DN/DNB); the same on the DN side. (Fed from QB with its outputs swapped, UP through the pass
*   gate, the stage moved the pump's zero at ss: the PFD detectors' note, attempt 5.)
*   94 MOS devices (every loop, agreement and pfd bench run pays each at every timepoint; 88
*   until 22 Dec, when the set pulse was NAND(A, A delayed) and the enable latch was set by
*   REF's pulse: the note "The PFD's set pulse and enable: an edge held through the clear, no
*   race at REF's edge"). Until 21 Dec each detector was the six-NAND edge-triggered flip-flop
*   clocked by the edge pulse, 134 devices (the note "The PFD's detectors: set/reset latches on
*   the edge pulses in place of six-NAND flops"). Until 20 Dec the enable was a third six-NAND
*   flop (the note "The PFD's enable: a latch on REF's edge pulse in place of two six-NAND
*   flops").
* Sizes (L = 0.13 um unless given)
*   Set pulse: the NOR n0.3 (A) / n0.6 (Y), its series pmos 0.3u each; XD2 n0.4/p0.8 at L = 1.0
*     um; XD3 n0.3/p0.6; the OAI21 n1.0 (A) in parallel with n0.3 (Y), next to the output, in
*     series with n1.0 (A3), pull-up p0.8 (A3) in parallel with p0.8 (A) in series with p0.5 (Y);
*     XI (Y) n0.4/p0.8. REF and DIV each drive one NOR input (n0.3/p0.3) and one OAI input
*     (n1.0/p0.8); the inputs come from equal NORs of the select counter in ibrim_core, and the
*     sampler takes them too. The A path into YB keeps the earlier NAND's devices (n1.0 next to
*     the output, in series with n1.0). XD2's length sets the width: 583.7 /
*     836.1 / 420.8 ps at tt / ss / ff (pulse_ps); it lies between the two bounds that the clear
*     sets: the latch's flip (YB's fall to QB's fall at mid-rail, pulse_ps less UP's latch margin
*     in cycle 3: 105.6 / 149.1 / 74.9 ps) plus the clear's high time, which an edge that comes as
*     the clear starts must outlast (clear_margin_ps 99.6 / 151.0 / 77.0 ps), and the time from
*     the later edge to the clear's end (pulse_end_margin_ps 232.2 / 360.2 / 152.8 ps). Under
*     mismatch the width spreads by sd 12.2 / 18.2 / 8.4 ps, 2 % of it (see Simulated).
*     The chain's DC state: with A low, the loop Y -> A1 -> A2 -> A3 -> YB -> Y also has a
*     state at mid-rail when the OAI's Y nmos can pull YB down while A3 is still high; the
*     NOR's strong Y nmos (A3 falls early as Y rises) and the OAI's weak one (0.3u) leave Y = 0
*     the only state (a by-hand DC probe of the loop cut at Y, A low: YB at least 1.155 / 1.104
*     / 1.197 V at tt / ss / ff for every Y). With the NOR's Y nmos at 0.3u, its pmos at 0.6u
*     and the OAI's Y nmos at 1.0u, YB fell to 0.03 V in that probe, and the EN sweep's runs
*     (XD2 at L = 0.8 um) began with DIV's pulse circuit at mid-rail.
*   Latch (AOI21): the set pull-up YB-pmos 3u in series with CLR-pmos 3u (Q rises in 87.8 /
*     118.9 / 65.2 ps, 10-90 %, into XB, the reset NAND and 2 fF; qu_rise_ps); the hold devices
*     (QB-pmos 0.5u, the series YB/QB nmos 0.5u) only hold; CLR-nmos 1.0u clears. XB n1.5/p1.5
*     drives QB (the two hold gates and XO); XO n0.6/p1.2 drives the output stage (~4 fF).
*   Enable latch and ENSET: NAND2s n1.0/p0.8; XA4 n0.3/p0.6.
*   Reset path: NAND(QU, QD) n0.5/p0.4 (small, on Q), the enable NAND n1.0/p0.8, XR1 n0.3/p0.3
*     with its nmos at L = 0.9 um (the delay; its fall sets the both-on time, and at 0.9 um its
*     mismatch moves the time little; the clear's end, through the short pmos, is quicker), and
*     XR2 n1.0/p2.0, which drives the two latches' clear gates (~8 fF + 3 fF wire) with a sharp
*     edge: UP and DN fall from the same edge. Both-on time (UP and DN widths at zero offset)
*     480.0 / 727.7 / 336.5 ps at tt / ss / ff: the pump's first-cut charge test showed that
*     short pulses come out as runts at ss (the note "Pump, bias and loop filter: first cut"), so
*     it is kept well above that there, and the trim's step in ps scales with it, so it is kept
*     near its earlier value (485.2 / 734.4 / 340.4 ps with the earlier set pulse).
*   Output stage n0.4/p0.8 then n0.8/p1.6 (UP), pass gate n0.4/p0.8 then n0.8/p1.6 (UPB): the
*     pump's switch drivers are its load, ~5 fF each.
* Simulated, schematic (the pfd_pulse bench, benches/pfd_pulse.sp: REF and DIV from copies of
*   the select counter's output NOR behind NAND2 gates on EN (the ring's replicas), DIV's window
*   set by corner, the sampler on both, the PFD driving ibrim_pump at I = 4 with OUT held at
*   0.6 V; EN rising the logic flop's clock-to-Q after the reference; offsets
*   DIV - REF of -40, -10, 0, +10, +40 ps, one reference cycle each; then the EN sweep with the
*   gates held open, EN at -1.0 .. +0.5 ns about REF. `signoff sim signoff/ibrim.toml pfd_pulse
*   --corner tt,ss,ff -j 2`, 22 Dec), tt / ss / ff:
*   both-on time 480.0 / 727.7 / 336.5 ps; UP - DN width at zero offset +0.13 / -0.02 / +0.05 ps;
*   zero net charge at DIV - REF = -10.30 / -15.90 / -7.42 ps (before the trim); charge against
*   offset 0.110 / 0.126 / 0.110 fC/ps over -40..+40 ps and 0.123 / 0.139 / 0.114 fC/ps over
*   -10..+10 ps (no dead zone); DIV at the PFD's pin 220.6 / 324.7 / 146.9 ps; set pulse 583.7 /
*   836.1 / 420.8 ps; QU's rise 87.8 / 118.9 / 65.2 ps; latch margin (flop_margin_ps, DN's)
*   454.4 / 650.2 / 330.5 ps; the enabling edge (cycle 0): REF rises en_lead_ps 123.9 / 172.0 /
*   88.7 ps after EN at the PFD, the enable latch's set margin 4841 / 4801 / 4871 ps (its set
*   ends at REF's fall), the clear's release margin (arm_margin_ps) 328.2 / 461.1 / 234.2 ps, no
*   UP or DN pulse.
*   The EN sweep (the gates open, REF independent of EN), seven points: REF edge 0 arms the PFD
*   at every point, arming_margin_ps 328.2 / 461.1 / 234.2 ps (the least; +0.5 ns reads 328.7 /
*   461.1 / 282.3 ps, EN after the pulse's end), no race inside the sweep (enable_race_ps not
*   printed); arming_pulses 0; clear's high time (clear_high_ps) 354.8 / 499.2 / 253.5 ps,
*   clear_margin_ps +99.6 / +151.0 / +77.0 ps; the clear's end after the later pulse's end
*   (pulse_end_margin_ps) 232.2 / 360.2 / 152.8 ps. With the gates on EN (`--at swgate=1`, the
*   same day), REF follows a late EN and the arming edge is REF edge 0 over the whole sweep:
*   arming_margin_ps 328.2 / 461.1 / 234.1 ps, arming_pulses 0.
*   Mismatch, 10 samples a corner (`signoff sim signoff/ibrim.toml pfd_pulse --corner tt,ss,ff
*   --samples 10 -j 1`, 22 Dec, this cell; UP - DN, the both-on time, the set pulse and the zero
*   read again to the digit on 6ead8a7 with the EN sweep cut, `... --samples 10 -j 2 --out
*   build/helper-headers/pfd_pulse_cut`), tt / ss / ff, range (sd): REF edge 0 arms the PFD over the
*   whole sweep in every sample, arming_pulses 0; arming_margin_ps 323.3..337.5 (4.6) /
*   453.5..475.0 (6.5) / 230.8..240.4 (3.1) ps; clear_margin_ps 77.7..118.5 (12.2) /
*   119.8..179.0 (17.2) / 61.5..91.1 (9.1) ps; pulse_end_margin_ps at least 195.4 / 301.9 /
*   129.0 ps; set pulse sd 12.2 / 18.2 / 8.4 ps; both-on time sd 9.3 / 13.8 / 6.5 ps; UP - DN
*   at zero offset sd 11.6 / 17.6 / 7.8 ps (5.5 / 7.4 / 4.2 ps with the earlier set pulse, other
*   draws). Split by block on these samples' own draws (each block's mismatch alone, the other
*   devices nominal; `python3 benches/dev/pfd_mismatch_split.py`, the note "The UP - DN spread of
*   the pfd_pulse bench under mismatch, split by block"): the PFD's own mismatch gives UP - DN
*   sd 11.4 / 17.0 / 7.8 ps, the select counter's output NORs 4.4 ps at tt (with the replica
*   gates and the bench's drivers 5.6 / 3.8 ps at ss / ff), every other block at most 1.3 ps;
*   three of the ten samples (4, 5, 7: +14.5, -21.5, -17.4 ps at tt from the PFD alone) carry
*   most of it. The earlier split's 5.4 ps at tt for the PFD alone was
*   the PFD on other draws (its edit let the kit's models skip the draws of the nominal devices);
*   a third set, seeds 20001..20010 (`--seed 2`) at tt, reads UP - DN sd 7.90 ps, 7.87 ps from
*   the PFD alone: the PFD's own part over three sets of ten, 11.4 / 5.4 / 7.9 ps (pooled 8.6
*   ps), so the doubling is mostly the draw of seeds 1..10. Zero net charge at DIV - REF
*   -22.7..+17.6 (13.1) / -33.9..+22.2 (19.2) / -15.4..+13.2 (8.1) ps (sd 11.3 / 16.2 / 9.2
*   before).
*   The pfd bench, the row's (`signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff -j 2 --out
*   build/helper-headers/pfd_b95990c`, 22 Dec, on b95990c: this cell, the select counter with its
*   enable retimer and the retimer's clear of c91c95b, the drawn ring's extraction; 10 mismatch
*   samples a corner, seeds 1..10): static_phase_error_ps at most 15.65 / 16.68 / 17.85 ps at tt
*   / ss / ff (sample 9 at each corner; ranges 3.32..15.65 / 0.08..16.68 / 2.46..17.85 ps, mean
*   9.20 / 6.79 / 8.41 ps), 2.15 ps within the specification's 20 ps at ff; the pump's zero at
*   T = 0 (pfd_zero_t0_ps) mean +19.7 / +20.9 / +15.7 ps, sd 12.5 / 14.8 / 11.3 ps; least trim
*   cover 47.5 / 70.0 / 31.2 ps; no sample failing calibration. The retimer's clear put devices
*   into the counter, which comes before the PFD, pump and sampler in the deck, so these are
*   other draws than on 6ead8a7 (`... --out build/helper-headers/pfd`, the cells of 4fe3f55 but
*   for comments: at most 16.58 / 15.94 / 17.60 ps, tt sample 6, ss sample 2, ff sample 3, the
*   clean-clone CI run of 06a487d to the digit; zero mean +10.5 / +11.8 / +6.4 ps, sd 15.1 /
*   14.1 / 12.8 ps). (The figures quoted here before, 14.47 / 12.25 / 13.07 ps at most, zero
*   mean +23.6 / +21.7 / +17.3 ps, came from a run of 22 Dec whose tree was not recorded: the
*   cells (but for comments), benches/pfd.sp, benches/pfd_post.py and ibrim/pfd.py are the same
*   in this cell's commit 4fe3f55 and in 6ead8a7, which gives the CI run's figures.)
*   Without mismatch (`... pfd --corner tt,ss,ff --samples 0 -j 2 --out
*   build/helper-headers/pfd_nom_b95990c`, the same day, b95990c): zero at T = 0 +14.82 /
*   +16.47 / +10.07 ps, trim code -3 / -2 / -4, static phase error 0.78 / 2.98 / 6.67 ps (6ead8a7
*   the same but ff +10.20 ps, 6.50 ps); at ff the sampler's bracket, -0.45 .. +4.95 ps in
*   DIV - REFD, spans codes -2 to -5; benches/loop.sp runs -3 / -2 / -2, from a run of 22 Dec
*   that read +14.5 / +16.0 / +9.6 ps and -3 / -2 / -2.
*   The loop bench in the clean-clone CI run of 06a487d (`signoff run signoff/ibrim.toml`, the
*   loop's trim presets T = -3 / -2 / -2): lock_error_ps 1.40 / 0.76 / 3.94, lock_spread_ps
*   1.00 / 0.23 / 0.99, spur_dbc -48.4 / -48.7 / -46.2 at tt / ss / ff, power_mw 2.085 at tt
*   (the row's corner).
*
* .PININFO VDD:B VSS:B REF:I DIV:I EN:I UP:O UPB:O DN:O DNB:O
*   In ibrim_core REF is the select counter's REFD (the reference edge through the replica of the
*   mux's REF path, which EN gates, and the same NOR as DIV), so both inputs come from the same
*   gate and carry the same load (see Sizes).
.subckt ibrim_pfd VDD VSS REF DIV EN UP UPB DN DNB
* both inputs become active-low set pulses of their rising edges, self-timed (identical circuits)
XPU VDD VSS REF refpb refp refa3 ibrim_pfd_edge
XPD VDD VSS DIV divpb divp diva3 ibrim_pfd_edge
* enable retimed by REF's level after its pulse: refa4 = NOT refa3 is high from the end of REF's
* set pulse to REF's fall; a NAND latch set while refa4 and EN are high, cleared while EN is low
XA4 VDD VSS refa3 refa4 ibrim_pfd_inv wn=0.3u wp=0.6u
XES VDD VSS refa4 EN enset ibrim_pfd_nand2
XEL VDD VSS enset ENAB ENA ibrim_pfd_nand2
XELB VDD VSS ENA EN ENAB ibrim_pfd_nand2
* the two detector latches: set by the pulse, cleared (dominant) by CLR
XLU VDD VSS refpb CLR QU UP UPB ibrim_pfd_half
XLD VDD VSS divpb CLR QD DN DNB ibrim_pfd_half
* reset: CLR0 = (QU AND QD) OR NOT ENA, then the delay: CLR = CLR0 delayed
XRN VDD VSS QU QD rb0 ibrim_pfd_nand2s
XRE VDD VSS rb0 ENA clr0 ibrim_pfd_nand2
XR1 VDD VSS clr0 clr1 ibrim_pfd_inv wn=0.3u wp=0.3u l=0.9u
XR2 VDD VSS clr1 CLR ibrim_pfd_inv wn=1.0u wp=2.0u
* wire load estimate (removed once the block is drawn)
Cw_rb0 rb0 VSS 2f
Cw_clr0 clr0 VSS 2f
Cw_clr1 clr1 VSS 2f
Cw_clr CLR VSS 3f
Cw_qu QU VSS 2f
Cw_qd QD VSS 2f
Cw_refp refp VSS 1f
Cw_divp divp VSS 1f
Cw_refpb refpb VSS 1f
Cw_divpb divpb VSS 1f
Cw_ena ENA VSS 1f
Cw_enset enset VSS 1f
Cw_refa4 refa4 VSS 1f
Cw_up UP VSS 2f
Cw_upb UPB VSS 2f
Cw_dn DN VSS 2f
Cw_dnb DNB VSS 2f
.ends ibrim_pfd

* one detector half: the set/reset latch Q = NOT((SB AND QB) OR CLR) (an AOI21, the clear
* dominant; SB is the active-low edge pulse), QB = NOT Q (the buffer XB), QO = NOT QB (XO), and
* the complementary outputs from QO: O = QO after two inverters, OB = QO after a pass gate
* (always on) and one inverter
.subckt ibrim_pfd_half VDD VSS SB CLR Q O OB
* latch: Q = NOT((SB AND QB) OR CLR); pull-up (SB || QB) in series with CLR, pull-down
* (SB series QB) || CLR; QB = NOT Q (XB, the buffer)
XMPS pu SB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMPQ pu QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPC Q CLR pu VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMNS Q SB nl VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNQ nl QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNC Q CLR VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XB VDD VSS Q QB ibrim_pfd_inv wn=1.5u wp=1.5u
* outputs from QO = NOT QB (XO): O = QO after two inverters, OB = QO after a pass gate and one
* inverter (the output stage of the six-NAND flop, unchanged)
XO VDD VSS QB QO ibrim_pfd_inv wn=0.6u wp=1.2u
XI1 VDD VSS QO qq ibrim_pfd_inv wn=0.4u wp=0.8u
XI2 VDD VSS qq O ibrim_pfd_inv wn=0.8u wp=1.6u
XMNT QO VDD qt VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPT QO VSS qt VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XI3 VDD VSS qt OB ibrim_pfd_inv wn=0.8u wp=1.6u
* wire load estimate (removed once the block is drawn)
Cw_pu pu VSS 0.5f
Cw_qb QB VSS 1f
Cw_qq qq VSS 1f
Cw_qo QO VSS 1f
Cw_qt qt VSS 1f
.ends ibrim_pfd_half

.subckt ibrim_pfd_nand2 VDD VSS A B Y
XMNA Y A n VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMNB n B VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends ibrim_pfd_nand2

.subckt ibrim_pfd_nand2s VDD VSS A B Y
XMNA Y A n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB n B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends ibrim_pfd_nand2s

.subckt ibrim_pfd_inv VDD VSS A Y wn=0.8u wp=1.6u l=0.13u lp=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1
.ends ibrim_pfd_inv

* rising-edge set pulse, active low and self-timed: YB = NOT((A OR Y) AND A3), Y = NOT YB, the
* delay chain A1 = NOR(A, Y), A2 = NOT A1 (long), A3 = NOT A2: YB falls on A's rise, Y then holds
* it and the chain's input low whatever A does, and the pulse ends when A3 falls, one chain delay
* after the edge (not cut by a narrow A)
.subckt ibrim_pfd_edge VDD VSS A YB Y A3
XMN1A a1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN1Y a1 Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP1Y a1 Y p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP1A p1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2 VDD VSS a1 a2 ibrim_pfd_inv wn=0.4u wp=0.8u l=1.0u lp=1.0u
XD3 VDD VSS a2 A3 ibrim_pfd_inv wn=0.3u wp=0.6u
XMNA YB A nn VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMNY YB Y nn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN3 nn A3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMP3 YB A3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPA YB A pp VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPY pp Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XI VDD VSS YB Y ibrim_pfd_inv wn=0.4u wp=0.8u
* wire load estimate (removed once the block is drawn)
Cw_a1 a1 VSS 2f
Cw_a2 a2 VSS 2f
Cw_a3 A3 VSS 2f
.ends ibrim_pfd_edge
