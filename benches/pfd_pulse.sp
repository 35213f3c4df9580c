* ibrim pfd_pulse bench: ibrim_pfd driving ibrim_pump; reset (both-on) pulse width, UP/DN widths, the pump's net charge against the DIV - REF offset, and the detector latches' margin
*
* (The block list's pfd bench, benches/pfd.sp, finds the static phase error; this one is the
* PFD's own timing and dead zone, open loop.)
* Set-up as in ibrim_core: ibrim_pfd drives ibrim_pump (fed by ibrim_bias; I = 4, T = 0, EN high),
* whose OUT is held at 0.6 V by Vout (the loop capacitor's place; i(vout) > 0 is charge that the
* pump sources into OUT); the sampler (ibrim_sampler) loads REF and DIV as in ibrim_core, with the
* core's and the counter's wire estimates (6 fF each).
* REF and DIV come as the select counter makes them: each from a copy of the counter's output NOR
* (ibrim_selcnt_nor2 n0.6/p3, cells/ibrim_selcnt.sp), REF = NOR(REFM, VSS) and DIV = NOR(OWN,
* SELND), whose inputs come from ideal 40 ps edges through 100 ohm and two inverters (n0.5u/p1u,
* n1u/p2u). REF: 100 MHz, high for 5 ns. DIV rises when OWN falls (OWN low for 0.5 ns, as the
* ring's replica of its own edge at 1 GHz) and falls when SELND rises, which ends the window:
* SELND rises wsel after OWN falls, set by corner (200 / 282 / 133 ps at tt / ss / ff) so that
* DIV at the PFD's pin is as wide as the select counter makes it in the loop bench (233 / 336 /
* 159 ps; the figure div_ps is what this bench's DIV measured: 230.6 / 334.1 / 156.5 ps). Until
* 21 Dec DIV was a 250 ps pulse at every corner, which at ss cut the PFD's edge pulse and
* stalled the six-NAND flop then in the PFD (UP - DN +77.5 ps there, docs/notes/pfd-flop.md).
* EN rises at 0.5 ns through the first driver, so the first REF edge (2 ns, cycle 0, DIV with it)
* only arms the PFD: UP and DN must stay low in cycle 0 (checked). In cycle k (k = 1..5, REF
* rising at 10k + 2 ns) DIV rises at REF + offset, offsets -40, -10, 0, +10, +40 ps (positive:
* DIV later than REF). One
* transient, 61 ns, time step at most 10 ps (trap; a 5 ps step moved the charges by less than 3 %).
* Per cycle: UP and DN widths at VDD / 2, the net charge into OUT (integral of i(vout) from
* 10k + 1 ns to 10k + 11 ns), and each detector latch's margin: the time from its feedback node
* QB falling through VDD / 2 (the latch holds from there on) to the end of its edge pulse (the
* pulse node rising through VDD / 2).
* Figures: both_on_ps (mean of the UP and DN widths at zero offset, cycle 3: the reset delay,
* during which both switches are on), updn_skew_ps (UP width - DN width there), qnet0_fc (net
* charge at zero offset), gain_fc_per_ps (slope of charge against offset over -40..+40 ps),
* gain10_fc_per_ps (over -10..+10 ps: a dead zone would make it smaller than the wide slope),
* offset0_ps (-qnet0 / gain: the input offset at which the net charge is zero), div_ps (DIV's
* width at the PFD's pin, cycle 3), pulse_ps (width of the PFD's REF edge pulse at VDD / 2,
* cycle 3), qu_rise_ps (10-90 % rise of the UP latch's Q, cycle 3), flop_margin_ps (the least
* latch margin over both latches and cycles 1..5), arm_margin_ps (cycle 0: the time from the
* later of the two edge pulses' ends to the PFD's clear letting go; the arming edge sets
* nothing only while it is positive). The PFD's internal nodes read: refpb and divpb (the edge
* pulses, active low), qu (the UP latch's Q), xlu.qb and xld.qb (the latches' QB), clr.
* Every measure is checked (it must find its event; the gain must be positive; both margins must
* be positive; cycle 0 must hold no UP or DN pulse); a failed check prints ERROR, no figure, and
* quits with exit code 1. Table lines start with '*'.
.include cells/ibrim_bias.sp
.include cells/ibrim_pump.sp
.include cells/ibrim_pfd.sp
.include cells/ibrim_sampler.sp
.include cells/ibrim_selcnt.sp

* the corner from the supply (as benches/pfd.sp); wsel: SELND's rise after OWN's fall
.param ss_c={vdd < 1.17 ? 1 : 0} ff_c={vdd > 1.23 ? 1 : 0}
.param wsel={200e-12 + (282e-12 - 200e-12)*ss_c + (133e-12 - 200e-12)*ff_c}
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
Vown own_s 0 pwl(0 {vdd} 2.000n {vdd} 2.040n 0 2.500n 0 2.540n {vdd} 11.960n {vdd} 12.000n 0
+ 12.460n 0 12.500n {vdd} 21.990n {vdd} 22.030n 0 22.490n 0 22.530n {vdd} 32.000n {vdd}
+ 32.040n 0 32.500n 0 32.540n {vdd} 42.010n {vdd} 42.050n 0 42.510n 0 42.550n {vdd}
+ 52.040n {vdd} 52.080n 0 52.540n 0 52.580n {vdd})
Vseln seln_s 0 pwl(0 {vdd} 1.560n {vdd} 1.600n 0 {2.000e-9+wsel} 0 {2.040e-9+wsel} {vdd}
+ 11.520n {vdd} 11.560n 0 {11.960e-9+wsel} 0 {12.000e-9+wsel} {vdd} 21.550n {vdd} 21.590n 0
+ {21.990e-9+wsel} 0 {22.030e-9+wsel} {vdd} 31.560n {vdd} 31.600n 0 {32.000e-9+wsel} 0
+ {32.040e-9+wsel} {vdd} 41.570n {vdd} 41.610n 0 {42.010e-9+wsel} 0 {42.050e-9+wsel} {vdd}
+ 51.600n {vdd} 51.640n 0 {52.040e-9+wsel} 0 {52.080e-9+wsel} {vdd})
Ven en_s 0 pwl(0 0 0.5n 0 0.54n {vdd})
Rrefm refm_s refm_r 100
Xr1 vdd 0 refm_r refm_m ibrim_pfdb_inv1
Xr2 vdd 0 refm_m refm ibrim_pfdb_inv2
Rown own_s own_r 100
Xo1 vdd 0 own_r own_m ibrim_pfdb_inv1
Xo2 vdd 0 own_m own ibrim_pfdb_inv2
Rseln seln_s seln_r 100
Xs1 vdd 0 seln_r seln_m ibrim_pfdb_inv1
Xs2 vdd 0 seln_m selnd ibrim_pfdb_inv2
XRD refm 0 ref vdd 0 ibrim_selcnt_nor2 wn=0.6u wp=3u
XDN own selnd div vdd 0 ibrim_selcnt_nor2 wn=0.6u wp=3u
Ren en_s en_r 100
Xe1 vdd 0 en_r en_m ibrim_pfdb_inv1
Xe2 vdd 0 en_m en ibrim_pfdb_inv2
.subckt ibrim_pfdb_inv1 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends ibrim_pfdb_inv1
.subckt ibrim_pfdb_inv2 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ibrim_pfdb_inv2

.options method=trap
.save v(up) v(dn) v(ref) v(div) i(vout) v(xpfd.refpb) v(xpfd.divpb) v(xpfd.qu) v(xpfd.clr)
+ v(xpfd.xlu.qb) v(xpfd.xld.qb)

.control
let vddv = @vdd[dc]
let vth = vddv / 2
let v10 = 0.1 * vddv
let v90 = 0.9 * vddv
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
let nerr = 0
let nmg = 0
tran 1p 61n 0 10p
* cycle 0: the arming edge sets neither latch
let upmax = -1
let dnmax = -1
meas tran upmax max v(up) from=1n to=11n
meas tran dnmax max v(dn) from=1n to=11n
let tcl0 = -1
let tpe0u = -1
let tpe0d = -1
meas tran tcl0 when v(xpfd.clr)=$&vth fall=1 td=1n
meas tran tpe0u when v(xpfd.refpb)=$&vth rise=1 td=1n
meas tran tpe0d when v(xpfd.divpb)=$&vth rise=1 td=1n
let k = 1
while k < 6
  let ta = (10 * k + 1) * 1e-9
  let tb = ta + 10e-9
  let qk = 0
  let wuk = -1
  let wdk = -1
  let tpu = -1
  let tpd = -1
  let tcu = -1
  let tcd = -1
  meas tran qk integ i(vout) from=$&ta to=$&tb
  meas tran wuk trig v(up) val=$&vth td=$&ta rise=1 targ v(up) val=$&vth td=$&ta fall=1
  meas tran wdk trig v(dn) val=$&vth td=$&ta rise=1 targ v(dn) val=$&vth td=$&ta fall=1
  meas tran tpu when v(xpfd.refpb)=$&vth rise=1 td=$&ta
  meas tran tpd when v(xpfd.divpb)=$&vth rise=1 td=$&ta
  meas tran tcu when v(xpfd.xlu.qb)=$&vth fall=1 td=$&ta
  meas tran tcd when v(xpfd.xld.qb)=$&vth fall=1 td=$&ta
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
  let mu = 1e12 * (tpu - tcu)
  let md = 1e12 * (tpd - tcd)
  if mu < mg
    let mg = mu
  end
  if md < mg
    let mg = md
  end
  let q[k] = 1e15 * qk
  let wu[k] = 1e12 * wuk
  let wd[k] = 1e12 * wdk
  let o = offs[k]
  let a = q[k]
  let b = wu[k]
  let c = wd[k]
  echo "* cycle $&k, DIV - REF $&o ps: UP $&b ps, DN $&c ps, net charge $&a fC, latch margin UP $&mu ps, DN $&md ps"
  let k = k + 1
end
let pw = -1
let dw = -1
let qr = -1
meas tran pw trig v(xpfd.refpb) val=$&vth td=31n fall=1 targ v(xpfd.refpb) val=$&vth td=31n rise=1
meas tran dw trig v(div) val=$&vth td=31n rise=1 targ v(div) val=$&vth td=31n fall=1
meas tran qr trig v(xpfd.qu) val=$&v10 td=31n rise=1 targ v(xpfd.qu) val=$&v90 td=31n rise=1

if upmax >= vth
  echo "ERROR: pfd_pulse bench: UP rose in cycle 0 (the arming REF edge), to $&upmax V"
  quit 1
end
if dnmax >= vth
  echo "ERROR: pfd_pulse bench: DN rose in cycle 0 (the arming REF edge), to $&dnmax V"
  quit 1
end
if upmax < 0
  echo "ERROR: pfd_pulse bench: no UP level found in cycle 0"
  quit 1
end
if tcl0 < 1e-9
  echo "ERROR: pfd_pulse bench: the clear did not let go after the arming REF edge"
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
let tpe0 = tpe0u
if tpe0d > tpe0
  let tpe0 = tpe0d
end
let arm_margin = 1e12 * (tcl0 - tpe0)
if arm_margin <= 0
  echo "ERROR: pfd_pulse bench: the clear let go before the arming edge pulses ended (margin $&arm_margin ps)"
  quit 1
end
if nerr > 0
  echo "ERROR: pfd_pulse bench: $&nerr UP or DN pulse(s) not found in their cycle"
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
echo "arm_margin_ps = $&arm_margin"
.endc
.end
