* ibrim pfd_pulse bench: ibrim_pfd driving ibrim_pump; reset (both-on) pulse width, UP/DN widths and the pump's net charge against the DIV - REF offset
*
* (The block list's pfd bench, benches/pfd.sp, finds the static phase error; this one is the
* PFD's own timing and dead zone, open loop.)
* Set-up as in ibrim_core: ibrim_pfd drives ibrim_pump (fed by ibrim_bias; I = 4, T = 0, EN high),
* whose OUT is held at 0.6 V by Vout (the loop capacitor's place; i(vout) > 0 is charge that the
* pump sources into OUT). REF and DIV come from ideal 40 ps edges through 100 ohm and two inverters
* (n0.5u/p1u, n1u/p2u): REF 100 MHz, high for 5 ns; DIV a 250 ps pulse. EN rises at 0.5 ns through
* the same driver, so the first REF edge (2 ns, cycle 0, DIV with it) only arms the PFD. In cycle
* k (k = 1..5, REF rising at 10k + 2 ns) DIV rises at REF + offset, offsets -40, -10, 0, +10,
* +40 ps (positive: DIV later than REF). One transient, 61 ns, time step at most 10 ps (trap;
* a 5 ps step moved the charges by less than 3 %).
* Per cycle: UP and DN widths at VDD / 2, and the net charge into OUT (integral of i(vout) from
* 10k + 1 ns to 10k + 11 ns).
* Figures: both_on_ps (mean of the UP and DN widths at zero offset, cycle 3: the reset delay,
* during which both switches are on), updn_skew_ps (UP width - DN width there), qnet0_fc (net
* charge at zero offset), gain_fc_per_ps (slope of charge against offset over -40..+40 ps),
* gain10_fc_per_ps (over -10..+10 ps: a dead zone would make it smaller than the wide slope),
* offset0_ps (-qnet0 / gain: the input offset at which the net charge is zero), refp_ps (width of
* the PFD's internal REF edge pulse at VDD / 2), qu_rise_ps (10-90 % rise of the UP flop's Q).
* Every measure is checked (it must find its event; the gain must be positive); a failed check
* prints ERROR, no figure, and quits with exit code 1. Table lines start with '*'.
.include cells/ibrim_bias.sp
.include cells/ibrim_pump.sp
.include cells/ibrim_pfd.sp

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias ibrim_bias
Xpfd vdd 0 ref div en up upb dn dnb ibrim_pfd
Xpump vdd 0 up upb dn dnb ibias vdd 0 0 0 0 0 0 0 vdd out ibrim_pump
Vout out 0 0.6
Vref ref_s 0 pwl(0 0 2.000n 0 2.040n {vdd} 7.000n {vdd} 7.040n 0 12.000n 0 12.040n {vdd}
+ 17.000n {vdd} 17.040n 0 22.000n 0 22.040n {vdd} 27.000n {vdd} 27.040n 0 32.000n 0
+ 32.040n {vdd} 37.000n {vdd} 37.040n 0 42.000n 0 42.040n {vdd} 47.000n {vdd} 47.040n 0
+ 52.000n 0 52.040n {vdd} 57.000n {vdd} 57.040n 0)
Vdiv div_s 0 pwl(0 0 2.000n 0 2.040n {vdd} 2.250n {vdd} 2.290n 0 11.960n 0 12.000n {vdd}
+ 12.210n {vdd} 12.250n 0 21.990n 0 22.030n {vdd} 22.240n {vdd} 22.280n 0 32.000n 0
+ 32.040n {vdd} 32.250n {vdd} 32.290n 0 42.010n 0 42.050n {vdd} 42.260n {vdd} 42.300n 0
+ 52.040n 0 52.080n {vdd} 52.290n {vdd} 52.330n 0)
Ven en_s 0 pwl(0 0 0.5n 0 0.54n {vdd})
Rref ref_s ref_r 100
Xr1 vdd 0 ref_r ref_m ibrim_pfdb_inv1
Xr2 vdd 0 ref_m ref ibrim_pfdb_inv2
Rdiv div_s div_r 100
Xd1 vdd 0 div_r div_m ibrim_pfdb_inv1
Xd2 vdd 0 div_m div ibrim_pfdb_inv2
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
.save v(up) v(dn) v(ref) v(div) i(vout) v(xpfd.refp) v(xpfd.qu)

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
let rp = -1
let qr = -1
let nerr = 0
tran 1p 61n 0 10p
let k = 1
while k < 6
  let ta = (10 * k + 1) * 1e-9
  let tb = ta + 10e-9
  let qk = 0
  let wuk = -1
  let wdk = -1
  meas tran qk integ i(vout) from=$&ta to=$&tb
  meas tran wuk trig v(up) val=$&vth td=$&ta rise=1 targ v(up) val=$&vth td=$&ta fall=1
  meas tran wdk trig v(dn) val=$&vth td=$&ta rise=1 targ v(dn) val=$&vth td=$&ta fall=1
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
  let q[k] = 1e15 * qk
  let wu[k] = 1e12 * wuk
  let wd[k] = 1e12 * wdk
  let o = offs[k]
  let a = q[k]
  let b = wu[k]
  let c = wd[k]
  echo "* cycle $&k, DIV - REF $&o ps: UP $&b ps, DN $&c ps, net charge $&a fC"
  let k = k + 1
end
let rp = -1
let qr = -1
meas tran rp trig v(xpfd.refp) val=$&vth td=31n rise=1 targ v(xpfd.refp) val=$&vth td=31n fall=1
meas tran qr trig v(xpfd.qu) val=$&v10 td=31n rise=1 targ v(xpfd.qu) val=$&v90 td=31n rise=1
destroy all
if nerr > 0
  echo "ERROR: pfd_pulse bench: $&nerr UP or DN pulse(s) not found in their cycle"
  quit 1
end
if rp <= 0
  echo "ERROR: pfd_pulse bench: no REF edge pulse inside the PFD"
  quit 1
end
if qr <= 0
  echo "ERROR: pfd_pulse bench: no rise of the UP flop's Q"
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
let refp_ps = 1e12 * rp
let qu_rise_ps = 1e12 * qr
echo "both_on_ps = $&both_on"
echo "updn_skew_ps = $&skew"
echo "qnet0_fc = $&q0"
echo "gain_fc_per_ps = $&gain"
echo "gain10_fc_per_ps = $&gain10"
echo "offset0_ps = $&off0"
echo "refp_ps = $&refp_ps"
echo "qu_rise_ps = $&qu_rise_ps"
.endc
.end
