* ibrim pfd_pulse bench: ibrim_pfd driving ibrim_pump; reset (both-on) pulse width, UP/DN widths, the pump's net charge against the DIV - REF offset, the detector latches' margin, and the PFD's start from EN
*
* (The block list's pfd bench, benches/pfd.sp, finds the static phase error; this one is the
* PFD's own timing and dead zone, open loop.)
* Set-up as in ibrim_core: ibrim_pfd drives ibrim_pump (fed by ibrim_bias; I = 4, T = 0, EN high),
* whose OUT is held at 0.6 V by Vout (the loop capacitor's place; i(vout) > 0 is charge that the
* pump sources into OUT); the sampler (ibrim_sampler) loads REF and DIV as in ibrim_core, with the
* core's and the counter's wire estimates (6 fF each).
* REF and DIV come as the ring's replicas and the select counter make them: each from a copy of
* the counter's output NOR (ibrim_selcnt_nor2 n0.6/p3, cells/ibrim_selcnt.sp), REF = NOR(REFM,
* VSS) and DIV = NOR(OWN, SELND). REFM and OWN are NAND2(edge, EN), as the ring's replicas are
* NAND3(REF, VDD, EN) and NAND3(fbo, VDD, EN) (the same EN net as the PFD's in ibrim_core; the
* gate at the ring's nand3h sizes, nmos 2u, pmos 1.25u), fed by ideal 40 ps edges through 100
* ohm and an inverter (n0.5u/p1u); SELND through 100 ohm and two inverters (n0.5u/p1u,
* n1u/p2u). So REF and DIV cannot rise at the PFD before EN: when EN comes after the reference's
* edge, REF (and DIV with it) rises a NAND and a NOR after EN. REF: 100 MHz, high for 5 ns. DIV
* rises when OWN falls (OWN low for 0.5 ns, as the ring's replica of its own edge at 1 GHz) and
* falls when SELND rises, which ends the window: SELND rises wsel after OWN falls, set by corner
* (200 / 282 / 133 ps at tt / ss / ff), set on 21 Dec so that DIV at the PFD's pin was as wide
* as the select counter made it in the loop bench then (233 / 336 / 159 ps; div_ps is what this
* bench's DIV measures).
* EN as the logic raises it: ring_en is a flop clocked by clk_ref, so EN rises (at the PFD's pin
* and at the replica gates) the flop's clock-to-Q after the reference's edge at the gates' input
* (the ring's REF pin in ibrim_core; the clock tree's insertion delay and the wiring are not
* included): sg13g2_dfrbp_1, CLK rise to Q rise at a clock slew of 0.0966 ns into 0.0234 pF, from
* the kit's Liberty (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C), 287 / 429 / 195 ps at tt
* / ss / ff (the corner told by the supply, as benches/loop.sp does). Two 3 ns calibration runs
* first measure EN's driver delay (with the gates on EN and held open), the reference's edge at
* the gates' input and REF's at the PFD's pin, so that EN's edge is placed where it is meant to
* be. EN rises after the reference, so the first REF edge (cycle 0, DIV with it) rises
* after EN, and it only arms the PFD: UP and DN must stay low in cycle 0 (checked); cycle 0's OWN
* pulse and SELND's window end later by the clock-to-Q (ts0), so that DIV is as wide there as in
* the other cycles. Until 21 Dec EN rose 1 to 1.5 ns before REF and the gates were inverters.
* In cycle k (k = 1..5, REF rising at 10k + 2 ns) DIV rises at REF + offset, offsets -40, -10, 0,
* +10, +40 ps (positive: DIV later than REF). The main transient, 61 ns, time step at most 10 ps
* (trap; a 5 ps step moved the charges by less than 3 %), as every run here.
* Per cycle: UP and DN widths at VDD / 2, the net charge into OUT (integral of i(vout) from
* 10k + 1 ns to 10k + 11 ns), each detector latch's margin (the time from its feedback node QB
* falling through VDD / 2, the latch holding from there on, to the end of its edge pulse, the
* pulse node rising through VDD / 2), the clear's high time (CLR's reset pulse, rise to fall
* at VDD / 2), and the clear's end (CLR falling through VDD / 2) less the later of the two edge
* pulses' ends (rising through VDD / 2).
* The EN sweep (truncated enables): seven runs with EN's rise at REF + dt at the PFD's pins, dt
* = -1.0, -0.5, -0.25, 0, +0.1, +0.25, +0.5 ns about REF's 50 % point at cycle 0 as the
* calibration run reads it, with the replica gates held open (REF independent of EN: the PFD
* alone, EN anywhere about REF's edge; `--at swgate=1` runs the sweep with the gates on EN, as in
* ibrim_core, where REF then follows a late EN), each 14.5 ns (REF edges 0 and 1), or 24.5 ns
* where REF edge 0 did not arm the PFD (edges 0 to 2); each table line gives dt and the run's own
* EN - REF at the pins. The arming edge is the first REF edge after which the enable latch holds
* (ENA above VDD / 2 at 9 ns, before REF edge 1, in a sweep point's run, at 3.9 ns in a halving's
* 4.5 ns run: edge 0, else edge 1; until 22 Dec at 3.9 ns in both, which a late gated REF with a
* long set pulse at ss passes before ENA rises). Per point:
*   the enable latch's set margin: on the arming edge, the time from ENAB falling through VDD / 2
*     (the latch holds) to ENSET rising through VDD / 2 (the set through ENSET's NAND ends);
*     negative where the latch held only after its set had ended;
*   the clear's release margin: on the arming edge, the time from the later of REF's and DIV's
*     edge pulses ending (rising through VDD / 2) to the clear letting go (CLR falling through
*     VDD / 2); negative where the arming edge could set a detector latch;
*   where REF edge 0 did not arm the PFD: EN's rise less the end of that edge's pulse (refp
*     falling through VDD / 2), negative where EN rose inside the pulse and the latch still lost
*     it (a truncated enable);
*   the arming margin: the least of these (negative: the arming failed, or its edge was decided
*     by a race inside REF's pulse);
*   UP or DN above VDD / 2 from 1 ns to the end of the arming cycle (an unanswered pulse);
*   the clear's high time in the first comparing cycle after the arming edge.
* Where the arming edge changes from edge 0 to edge 1 between two sweep points, six halvings of
* that interval (runs of 4.5 ns, REF edge 0 only) find the EN - REF at which it changes (the
* enable latch's race) and add their arming margins to the sweep's.
* Figures: both_on_ps (mean of the UP and DN widths at zero offset, cycle 3: the reset delay,
* during which both switches are on), updn_skew_ps (UP width - DN width there), qnet0_fc (net
* charge at zero offset), gain_fc_per_ps (slope of charge against offset over -40..+40 ps),
* gain10_fc_per_ps (over -10..+10 ps: a dead zone would make it smaller than the wide slope),
* offset0_ps (-qnet0 / gain: the input offset at which the net charge is zero), div_ps (DIV's
* width at the PFD's pin, cycle 3), pulse_ps (width of the PFD's REF edge pulse at VDD / 2,
* cycle 3), qu_rise_ps (10-90 % rise of the UP latch's Q, cycle 3), flop_margin_ps (the least
* latch margin over both latches and cycles 1..5), dn_margin_ps (DN's least, which is the least:
* DN's pulse is cut by DIV's fall), arm_margin_ps (cycle 0: the clear's release margin on the
* enabling edge; the enabling edge sets nothing only while it is positive), en_lead_ps (cycle 0:
* REF's rise at the PFD's pin less EN's, at VDD / 2), arming_margin_ps (the least arming margin of
* the EN sweep and its halvings), arming_pulses (the sweep points whose arming cycle held an UP
* or DN pulse), enable_race_ps (EN - REF at the PFD's pins at which the arming edge changes,
* within 2 ps; printed only where it lies inside the sweep), clear_high_ps (the largest clear
* high time over cycles 1..5 and the sweep's comparing cycles), clear_margin_ps (dn_margin_ps -
* clear_high_ps: an edge that comes as the clear starts still sets its latch after the clear
* only while this is positive), pulse_end_margin_ps (the least, over cycles 1..5, of the clear's
* end less the later edge pulse's end: a set pulse still on when the clear ends would set its
* latch again). The PFD's internal nodes read: refpb and divpb (the edge pulses, active low),
* refp (REF's pulse, active high), enset, ena and enab (the enable latch), qu (the UP latch's
* Q), xlu.qb and xld.qb (the latches' QB), clr.
* Every measure is checked (it must find its event; the gain must be positive; the latch and
* cycle 0 margins and pulse_end_margin_ps must be positive; cycle 0 must hold no UP or DN pulse
* and must arm the PFD); a failed check prints ERROR, no figure, and quits with exit code 1. The
* sweep's margins are printed as they come, negative or not. Table lines start with '*'.
.include cells/ibrim_bias.sp
.include cells/ibrim_pump.sp
.include cells/ibrim_pfd.sp
.include cells/ibrim_sampler.sp
.include cells/ibrim_selcnt.sp

* the corner from the supply (as benches/pfd.sp); wsel: SELND's rise after OWN's fall
.param ss_c={vdd < 1.17 ? 1 : 0} ff_c={vdd > 1.23 ? 1 : 0}
.param wsel={200e-12 + (282e-12 - 200e-12)*ss_c + (133e-12 - 200e-12)*ff_c}
* set by the control section (alterparam): ten, EN's source edge; ts0, the shift of cycle 0's OWN
* and SELND ends (the gated edge's lateness); geng, the replica gates on EN; swgate: the EN sweep
* with the gates on EN (1) or held open (0)
.param ten=0.5n ts0=0 geng=1 swgate=0
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias ibrim_bias
Xpfd vdd 0 ref div en up upb dn dnb ibrim_pfd
Xpump vdd 0 up upb dn dnb ibias vdd 0 0 0 0 0 0 0 vdd out ibrim_pump
Xsamp vdd 0 ref div early ibrim_sampler
Vout out 0 0.6
Cearly early 0 10f
Cw_ref ref 0 6f
Cw_div div 0 6f
Vrefm refm_s 0 pwl(0 {vdd} 2.000n {vdd} 2.040n 0 7.000n 0 7.040n {vdd} 12.000n {vdd} 12.040n 0
+ 17.000n 0 17.040n {vdd} 22.000n {vdd} 22.040n 0 27.000n 0 27.040n {vdd} 32.000n {vdd}
+ 32.040n 0 37.000n 0 37.040n {vdd} 42.000n {vdd} 42.040n 0 47.000n 0 47.040n {vdd}
+ 52.000n {vdd} 52.040n 0 57.000n 0 57.040n {vdd})
Vown own_s 0 pwl(0 {vdd} 2.000n {vdd} 2.040n 0 {2.500e-9+ts0} 0 {2.540e-9+ts0} {vdd}
+ 11.960n {vdd} 12.000n 0 12.460n 0 12.500n {vdd} 21.990n {vdd} 22.030n 0 22.490n 0 22.530n {vdd}
+ 32.000n {vdd} 32.040n 0 32.500n 0 32.540n {vdd} 42.010n {vdd} 42.050n 0 42.510n 0 42.550n {vdd}
+ 52.040n {vdd} 52.080n 0 52.540n 0 52.580n {vdd})
Vseln seln_s 0 pwl(0 {vdd} 1.560n {vdd} 1.600n 0 {2.000e-9+wsel+ts0} 0 {2.040e-9+wsel+ts0} {vdd}
+ 11.520n {vdd} 11.560n 0 {11.960e-9+wsel} 0 {12.000e-9+wsel} {vdd} 21.550n {vdd} 21.590n 0
+ {21.990e-9+wsel} 0 {22.030e-9+wsel} {vdd} 31.560n {vdd} 31.600n 0 {32.000e-9+wsel} 0
+ {32.040e-9+wsel} {vdd} 41.570n {vdd} 41.610n 0 {42.010e-9+wsel} 0 {42.050e-9+wsel} {vdd}
+ 51.600n {vdd} 51.640n 0 {52.040e-9+wsel} 0 {52.080e-9+wsel} {vdd})
Ven en_s 0 pwl(0 0 {ten} 0 {ten+40p} {vdd})
Rrefm refm_s refm_r 100
Xr1 vdd 0 refm_r refm_m ibrim_pfdb_inv1
Xr2 vdd 0 refm_m eng refm ibrim_pfdb_nand2
Rown own_s own_r 100
Xo1 vdd 0 own_r own_m ibrim_pfdb_inv1
Xo2 vdd 0 own_m eng own ibrim_pfdb_nand2
Rseln seln_s seln_r 100
Xs1 vdd 0 seln_r seln_m ibrim_pfdb_inv1
Xs2 vdd 0 seln_m selnd ibrim_pfdb_inv2
XRD refm 0 ref vdd 0 ibrim_selcnt_nor2 wn=0.6u wp=3u
XDN own selnd div vdd 0 ibrim_selcnt_nor2 wn=0.6u wp=3u
Ren en_s en_r 100
Xe1 vdd 0 en_r en_m ibrim_pfdb_inv1
Xe2 vdd 0 en_m en ibrim_pfdb_inv2
* the replica gates' enable: EN itself (geng = 1, as in ibrim_core) or held high (geng = 0)
Rgen en eng {1/(geng + 1e-12)}
Rgvd vdd eng {1/(1 - geng + 1e-12)}
Vswg swg_n 0 {swgate}
Rswg swg_n 0 1meg
.subckt ibrim_pfdb_inv1 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends ibrim_pfdb_inv1
.subckt ibrim_pfdb_inv2 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ibrim_pfdb_inv2
.subckt ibrim_pfdb_nand2 VDD VSS A B Y
XMNA Y A n VSS sg13_lv_nmos w=2u l=0.13u
XMNB n B VSS VSS sg13_lv_nmos w=2u l=0.13u
XMPA Y A VDD VDD sg13_lv_pmos w=1.25u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=1.25u l=0.13u
.ends ibrim_pfdb_nand2

.options method=trap
.save v(up) v(dn) v(ref) v(div) i(vout) v(xpfd.refpb) v(xpfd.divpb) v(xpfd.qu) v(xpfd.clr)
+ v(xpfd.xlu.qb) v(xpfd.xld.qb) v(en) v(refm_m) v(xpfd.refp) v(xpfd.enset) v(xpfd.ena)
+ v(xpfd.enab)

.control
let vddv = @vdd[dc]
let vth = vddv / 2
let v10 = 0.1 * vddv
let v90 = 0.9 * vddv
let swg = @vswg[dc]
* the logic flop's clock-to-Q at the corner (told by the supply)
let tcq = 287e-12
if vddv < 1.17
  let tcq = 429e-12
end
if vddv > 1.23
  let tcq = 195e-12
end
let offs = vector(6)
let offs[1] = -40
let offs[2] = -10
let offs[3] = 0
let offs[4] = 10
let offs[5] = 40
let q = vector(6)
let wu = vector(6)
let wd = vector(6)
let mg = 1e6
let mgd = 1e6
let chmax = -1
let pem = 1e6
let nerr = 0
let nmg = 0
let den1 = -1
let den0 = -1
let trm = -1
let tr0 = -1
let dts = vector(7)
let dts[0] = -1.0
let dts[1] = -0.5
let dts[2] = -0.25
let dts[3] = 0
let dts[4] = 0.1
let dts[5] = 0.25
let dts[6] = 0.5
let kav = vector(7)
let nsw = 7
let jend = 7
let lo = 0
let hi = 0
let loa = 0
let hia = 0
let amg = 1e6
let npul = 0
let nbad = 0
* (a vector made after a tran lives in that run's plot: what outlives a run is made here)
let k = 0
let jj = 0
let i = 0
let k0 = 0
let k1 = 0
let dt = 0
let tst = 0
let ts = 0
let tenp = 0
let ka = 0
let tka = 0
let tw = 0
let m = 0
let mmiss = 0
let mset = 0
let mrel = 0
let full = 0
let tcm = 0
let pul = 0
let ch = 0
let d = 0
let dta = 0
let both_on = 0
let skew = 0
let q0 = 0
let gain = 0
let gain10 = 0
let off0 = 0
let div_ps = 0
let pulse_ps = 0
let qu_rise_ps = 0
let arm_margin = 0
let en_ref = 0
let en_lead = 0
let setm0 = 0
let clear_margin = 0
let race = 0
* calibration, 3 ns: EN's driver delay (the gates on EN and held open) and the cycle 0 edges
let g = 1
while g >= 0
  alterparam geng = $&g
  alterparam ten = 0.5n
  alterparam ts0 = 0
  reset
  tran 1p 3n 0 10p
  let tc1 = -1
  let tc2 = -1
  let tc3 = -1
  meas tran tc1 when v(en)=$&vth rise=1
  meas tran tc2 when v(refm_m)=$&vth rise=1 td=1n
  meas tran tc3 when v(ref)=$&vth rise=1 td=1n
  if tc1 < 0.5e-9
    let nerr = nerr + 1
  end
  if tc2 < 1e-9
    let nerr = nerr + 1
  end
  if tc3 < 1e-9
    let nerr = nerr + 1
  end
  if g > 0.5
    let den1 = tc1 - 0.52e-9
    let trm = tc2
  else
    let den0 = tc1 - 0.52e-9
    let tr0 = tc3
  end
  let g = g - 1
end
if nerr > 0
  echo "ERROR: pfd_pulse bench: an edge of the calibration run not found"
  quit 1
end
* the main run: EN the flop's clock-to-Q after the reference's edge at the replica gates' input
let tenm = trm + tcq - den1 - 20e-12
alterparam geng = 1
alterparam ten = $&tenm
alterparam ts0 = $&tcq
reset
tran 1p 61n 0 10p
* cycle 0: the enabling edge sets neither latch
let upmax = -1
let dnmax = -1
meas tran upmax max v(up) from=1n to=11n
meas tran dnmax max v(dn) from=1n to=11n
let tcl0 = -1
let tpe0u = -1
let tpe0d = -1
let ena0 = -1
let ten0 = -1
let tre0 = -1
let tes0 = -1
let teb0 = -1
meas tran tcl0 when v(xpfd.clr)=$&vth fall=1 td=1n
meas tran tpe0u when v(xpfd.refpb)=$&vth rise=1 td=1n
meas tran tpe0d when v(xpfd.divpb)=$&vth rise=1 td=1n
meas tran ena0 find v(xpfd.ena) at=9n
meas tran ten0 when v(en)=$&vth rise=1
meas tran tre0 when v(ref)=$&vth rise=1 td=1n
meas tran tes0 when v(xpfd.enset)=$&vth rise=1 td=1n
meas tran teb0 when v(xpfd.enab)=$&vth fall=1 td=1n
let k = 1
while k < 6
  let ta = (10 * k + 1) * 1e-9
  let tb = ta + 10e-9
  let qk = 1e3
  let wuk = -1
  let wdk = -1
  let tpu = -1
  let tpd = -1
  let tcu = -1
  let tcd = -1
  let chk = -1
  let tce = -1
  meas tran qk integ i(vout) from=$&ta to=$&tb
  meas tran wuk trig v(up) val=$&vth td=$&ta rise=1 targ v(up) val=$&vth td=$&ta fall=1
  meas tran wdk trig v(dn) val=$&vth td=$&ta rise=1 targ v(dn) val=$&vth td=$&ta fall=1
  meas tran tpu when v(xpfd.refpb)=$&vth rise=1 td=$&ta
  meas tran tpd when v(xpfd.divpb)=$&vth rise=1 td=$&ta
  meas tran tcu when v(xpfd.xlu.qb)=$&vth fall=1 td=$&ta
  meas tran tcd when v(xpfd.xld.qb)=$&vth fall=1 td=$&ta
  meas tran chk trig v(xpfd.clr) val=$&vth td=$&ta rise=1 targ v(xpfd.clr) val=$&vth td=$&ta fall=1
  meas tran tce when v(xpfd.clr)=$&vth fall=1 td=$&ta
  if qk > 1
    let nerr = nerr + 1
  end
  if wuk <= 0
    let nerr = nerr + 1
  end
  if wdk <= 0
    let nerr = nerr + 1
  end
  if wuk > 5e-9
    let nerr = nerr + 1
  end
  if wdk > 5e-9
    let nerr = nerr + 1
  end
  if chk <= 0
    let nerr = nerr + 1
  end
  if tpu < ta
    let nmg = nmg + 1
  end
  if tpd < ta
    let nmg = nmg + 1
  end
  if tcu < ta
    let nmg = nmg + 1
  end
  if tcd < ta
    let nmg = nmg + 1
  end
  if tce < ta
    let nmg = nmg + 1
  end
  let tpl = tpu
  if tpd > tpl
    let tpl = tpd
  end
  let pe = 1e12 * (tce - tpl)
  if pe < pem
    let pem = pe
  end
  let mu = 1e12 * (tpu - tcu)
  let md = 1e12 * (tpd - tcd)
  let ch = 1e12 * chk
  if mu < mg
    let mg = mu
  end
  if md < mg
    let mg = md
  end
  if md < mgd
    let mgd = md
  end
  if ch > chmax
    let chmax = ch
  end
  let q[k] = 1e15 * qk
  let wu[k] = 1e12 * wuk
  let wd[k] = 1e12 * wdk
  let o = offs[k]
  let a = q[k]
  let b = wu[k]
  let c = wd[k]
  echo "* cycle $&k, DIV - REF $&o ps: UP $&b ps, DN $&c ps, net charge $&a fC, latch margin UP $&mu ps, DN $&md ps, clear high $&ch ps, clear end after the pulses $&pe ps"
  let k = k + 1
end
let pw = -1
let dw = -1
let qr = -1
meas tran pw trig v(xpfd.refpb) val=$&vth td=31n fall=1 targ v(xpfd.refpb) val=$&vth td=31n rise=1
meas tran dw trig v(div) val=$&vth td=31n rise=1 targ v(div) val=$&vth td=31n fall=1
meas tran qr trig v(xpfd.qu) val=$&v10 td=31n rise=1 targ v(xpfd.qu) val=$&v90 td=31n rise=1

if upmax >= vth
  echo "ERROR: pfd_pulse bench: UP rose in cycle 0 (the enabling REF edge), to $&upmax V"
  quit 1
end
if dnmax >= vth
  echo "ERROR: pfd_pulse bench: DN rose in cycle 0 (the enabling REF edge), to $&dnmax V"
  quit 1
end
if upmax < 0
  echo "ERROR: pfd_pulse bench: no UP level found in cycle 0"
  quit 1
end
if dnmax < 0
  echo "ERROR: pfd_pulse bench: no DN level found in cycle 0"
  quit 1
end
if ena0 < vth
  echo "ERROR: pfd_pulse bench: the enabling REF edge did not set the enable latch"
  quit 1
end
if tcl0 < 1e-9
  echo "ERROR: pfd_pulse bench: the clear did not let go after the enabling REF edge"
  quit 1
end
if tcl0 > 11e-9
  echo "ERROR: pfd_pulse bench: the clear did not let go in cycle 0"
  quit 1
end
if tpe0u < 1e-9
  echo "ERROR: pfd_pulse bench: no REF edge pulse in cycle 0"
  quit 1
end
if tpe0d < 1e-9
  echo "ERROR: pfd_pulse bench: no DIV edge pulse in cycle 0"
  quit 1
end
if tpe0d > 11e-9
  echo "ERROR: pfd_pulse bench: no DIV edge pulse in cycle 0"
  quit 1
end
if ten0 < 1e-9
  echo "ERROR: pfd_pulse bench: EN's edge not found"
  quit 1
end
if tre0 < 1e-9
  echo "ERROR: pfd_pulse bench: REF's cycle 0 edge not found"
  quit 1
end
if tes0 < 1e-9
  echo "ERROR: pfd_pulse bench: the enable latch's set not found in cycle 0"
  quit 1
end
if teb0 < 1e-9
  echo "ERROR: pfd_pulse bench: the enable latch's hold not found in cycle 0"
  quit 1
end
let tpe0 = tpe0u
if tpe0d > tpe0
  let tpe0 = tpe0d
end
let arm_margin = 1e12 * (tcl0 - tpe0)
if arm_margin <= 0
  echo "ERROR: pfd_pulse bench: the clear let go before the enabling edge pulses ended (margin $&arm_margin ps)"
  quit 1
end
if nerr > 0
  echo "ERROR: pfd_pulse bench: $&nerr UP, DN, clear or charge measure(s) not found in their cycle"
  quit 1
end
if nmg > 0
  echo "ERROR: pfd_pulse bench: $&nmg latch or pulse edge(s) not found in their cycle"
  quit 1
end
if mg <= 0
  echo "ERROR: pfd_pulse bench: a detector latch had not flipped when its edge pulse ended (margin $&mg ps)"
  quit 1
end
if pem <= 0
  echo "ERROR: pfd_pulse bench: an edge pulse outlasted the clear, which sets its latch again (margin $&pem ps)"
  quit 1
end
if pw <= 0
  echo "ERROR: pfd_pulse bench: no REF edge pulse inside the PFD"
  quit 1
end
if dw <= 0
  echo "ERROR: pfd_pulse bench: no DIV pulse"
  quit 1
end
if qr <= 0
  echo "ERROR: pfd_pulse bench: no rise of the UP latch's Q"
  quit 1
end
let both_on = (wu[3] + wd[3]) / 2
let skew = wu[3] - wd[3]
let q0 = q[3]
let gain = (q[5] - q[1]) / 80
let gain10 = (q[4] - q[2]) / 20
if gain <= 0
  echo "ERROR: pfd_pulse bench: charge does not grow with DIV - REF (gain $&gain fC/ps): a swapped edge"
  quit 1
end
let off0 = -q0 / gain
let div_ps = 1e12 * dw
let pulse_ps = 1e12 * pw
let qu_rise_ps = 1e12 * qr
let en_ref = 1e12 * (ten0 - trm)
let en_lead = 1e12 * (tre0 - ten0)
let setm0 = 1e12 * (tes0 - teb0)
echo "* cycle 0: EN $&en_ref ps after the reference at the replica gates, $&en_lead ps before REF at the PFD; enable latch set margin $&setm0 ps, clear release margin $&arm_margin ps"

* the EN sweep: EN at REF + dt at the PFD's pins, each a run of 14.5 ns (the edges of cycles 0 and
* 1), or 24.5 ns (cycles 0 to 2) where REF edge 0 did not arm the PFD;
* then, where the arming edge changes between two points, six halvings of 4.5 ns runs
let jj = 0
while jj < jend
  if jj < nsw
    let dt = dts[jj] * 1e-9
    let tst = 14.5e-9
  else
    let dt = (lo + hi) / 2
    let tst = 4.5e-9
  end
  let ts = 0
  if swg > 0.5
    let ts = tr0 + dt - trm
    if ts < 0
      let ts = 0
    end
  end
  let tenp = tr0 + dt - den0 - 20e-12
  if swg > 0.5
    let tenp = tr0 + dt - den1 - 20e-12
  end
  alterparam geng = $&swg
  alterparam ten = $&tenp
  alterparam ts0 = $&ts
  reset
  tran 1p $&tst 0 10p
  let en39 = -1
  let tka = 3.9e-9
  if jj < nsw
    let tka = 9e-9
  end
  meas tran en39 find v(xpfd.ena) at=$&tka
  if en39 < 0
    let nbad = nbad + 1
  end
  let ka = 1
  if en39 > vth
    let ka = 0
  end
  if ka > 0.5
    if jj < nsw
      tran 1p 24.5n 0 10p
    end
  end
  let te = -1
  let tr = -1
  meas tran te when v(en)=$&vth rise=1
  meas tran tr when v(ref)=$&vth rise=1 td=1n
  if te < 0.5e-9
    let nbad = nbad + 1
  end
  if tr < 1e-9
    let nbad = nbad + 1
  end
  let dta = 1e12 * (te - tr)
  let tw = (10 * ka + 1) * 1e-9
  let m = 1e6
  if ka > 0.5
    let trf = -1
    meas tran trf when v(xpfd.refp)=$&vth fall=1 td=1n
    if trf < 1e-9
      let nbad = nbad + 1
    end
    let m = 1e12 * (te - trf)
    let mmiss = m
  end
  let mset = 0
  let mrel = 0
  if jj < nsw
    let kav[jj] = ka
  end
  let full = 0
  if ka < 0.5
    let full = 1
  end
  if jj < nsw
    let full = 1
  end
  if full > 0.5
    let tsr = -1
    let tbf = -1
    let tcf = -1
    let tpr = -1
    let tdr = -1
    meas tran tsr when v(xpfd.enset)=$&vth rise=1 td=$&tw
    meas tran tbf when v(xpfd.enab)=$&vth fall=1 td=$&tw
    meas tran tcf when v(xpfd.clr)=$&vth fall=1 td=$&tw
    meas tran tpr when v(xpfd.refpb)=$&vth rise=1 td=$&tw
    meas tran tdr when v(xpfd.divpb)=$&vth rise=1 td=$&tw
    if tsr < tw
      let nbad = nbad + 1
    end
    if tbf < tw
      let nbad = nbad + 1
    end
    if tcf < tw
      let nbad = nbad + 1
    end
    if tpr < tw
      let nbad = nbad + 1
    end
    if tdr < tw
      let nbad = nbad + 1
    end
    let tpe = tpr
    if tdr > tpe
      let tpe = tdr
    end
    let mset = 1e12 * (tsr - tbf)
    let mrel = 1e12 * (tcf - tpe)
    if mset < m
      let m = mset
    end
    if mrel < m
      let m = mrel
    end
  end
  if m < amg
    let amg = m
  end
  if jj < nsw
    let tcm = tw + 10e-9
    let upa = -1
    let dna = -1
    let chk = -1
    let wuc = -1
    let wdc = -1
    meas tran upa max v(up) from=1n to=$&tcm
    meas tran dna max v(dn) from=1n to=$&tcm
    meas tran chk trig v(xpfd.clr) val=$&vth td=$&tcm rise=1 targ v(xpfd.clr) val=$&vth td=$&tcm fall=1
    meas tran wuc trig v(up) val=$&vth td=$&tcm rise=1 targ v(up) val=$&vth td=$&tcm fall=1
    meas tran wdc trig v(dn) val=$&vth td=$&tcm rise=1 targ v(dn) val=$&vth td=$&tcm fall=1
    if upa < 0
      let nbad = nbad + 1
    end
    if dna < 0
      let nbad = nbad + 1
    end
    if chk <= 0
      let nbad = nbad + 1
    end
    if wuc <= 0
      let nbad = nbad + 1
    end
    if wdc <= 0
      let nbad = nbad + 1
    end
    let pul = 0
    if upa >= vth
      let pul = 1
    end
    if dna >= vth
      let pul = 1
    end
    let npul = npul + pul
    let ch = 1e12 * chk
    if ch > chmax
      let chmax = ch
    end
    let d = dts[jj]
    echo "* EN sweep, EN - REF $&d ns ($&dta ps at the pins): armed by REF edge $&ka, enable latch set margin $&mset ps, clear release margin $&mrel ps, arming margin $&m ps, UP or DN in the arming cycle $&pul, clear high $&ch ps"
  else
    if ka > 0.5
      echo "* EN race search, EN - REF $&dta ps: not armed by REF edge 0 (EN rose $&mmiss ps after its pulse ended), arming margin $&m ps"
      let hi = dt
      let hia = dta
    else
      echo "* EN race search, EN - REF $&dta ps: armed by REF edge 0, enable latch set margin $&mset ps, clear release margin $&mrel ps, arming margin $&m ps"
      let lo = dt
      let loa = dta
    end
  end
  if jj = nsw - 1
    let i = 0
    while i < nsw - 1
      let k0 = kav[i]
      let k1 = kav[i + 1]
      if k0 > k1
        let nbad = nbad + 1
      end
      if k1 > k0
        let lo = dts[i] * 1e-9
        let hi = dts[i + 1] * 1e-9
        let loa = dts[i] * 1e3
        let hia = dts[i + 1] * 1e3
        let jend = nsw + 6
      end
      let i = i + 1
    end
  end
  let jj = jj + 1
end
if nbad > 0
  echo "ERROR: pfd_pulse bench: $&nbad edge(s) of the EN sweep not found (or the arming edge went back)"
  quit 1
end
let clear_margin = mgd - chmax
echo "both_on_ps = $&both_on"
echo "updn_skew_ps = $&skew"
echo "qnet0_fc = $&q0"
echo "gain_fc_per_ps = $&gain"
echo "gain10_fc_per_ps = $&gain10"
echo "offset0_ps = $&off0"
echo "div_ps = $&div_ps"
echo "pulse_ps = $&pulse_ps"
echo "qu_rise_ps = $&qu_rise_ps"
echo "flop_margin_ps = $&mg"
echo "dn_margin_ps = $&mgd"
echo "arm_margin_ps = $&arm_margin"
echo "en_lead_ps = $&en_lead"
echo "arming_margin_ps = $&amg"
echo "arming_pulses = $&npul"
echo "clear_high_ps = $&chmax"
echo "clear_margin_ps = $&clear_margin"
echo "pulse_end_margin_ps = $&pem"
if jend > nsw
  let race = (loa + hia) / 2
  echo "enable_race_ps = $&race"
else
  echo "* the arming edge is REF edge 0 over the whole sweep"
end
.endc
.end
