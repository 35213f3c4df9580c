* ibrim lpf bench: ibrim_lpf droop over 100 us of standby, its ISO-edge step, the preset, on-resistance and capacitance
*
* Set-up as in ibrim_core: CP is the pump's OUT (ibrim_pump fed by ibrim_bias, I = 4, T = 0, UP and
* DN idle) and VCTRL drives the ring's VCTRL input (ibrim_ring parked: EN, REF, SEL low, band 0).
* ISO and PRE come from ideal 40 ps edges through 100 ohm and two inverters (n1u/p2u, n2u/p4u);
* the lpf has its own supply source Vddl (its supply current is i(vddl)). A second, separate lpf
* (Xr, ISO and PRE low) with sources on both its ports gives the switch's on-resistance and the
* node's capacitance. The initial VCTRL of each transient is set by .ic (parameter vc0) on VCTRL
* and CP alone; the transient starts from the operating point with those nodes held.
* Runs:
*   1. Standby droop (pump EN low, ISO rises at 10 ns, vc0 = 0.6 V, 100 us + 100 ns): iso_step_mv
*      = VCTRL(100 ns) - VCTRL(5 ns), the charge of the ISO edge; droop_mv = VCTRL(100.1 us) -
*      VCTRL(100 ns), 100 us with ISO high; cp_end_v = CP at the end (CP floats on the gated pump).
*      The same from vc0 = 0.35 V and 0.85 V (table lines).
*   2. Preset (pump EN low, ISO low, vc0 = 0.3 V, PRE rises at 10 ns, 3 us): pre_v = VCTRL at the
*      end, pre_ratio = pre_v / VDD, pre_settle_us = time from the PRE edge until VCTRL is within
*      1 mV of pre_v, pre_ua = lpf supply current with PRE high (mean over 2.5-3 us) minus with PRE
*      low (mean over 1-9 ns; point values of a source's current ring under trap).
*   3. Xr: on-resistance CP-VCTRL (VCTRL 1 mV above CP, CP swept 0.30-0.90 V): ron_max_ohm and
*      the VCTRL at which it peaks; c_pf = capacitance at VCTRL (AC 1 MHz, CP and VCTRL joined).
* Every measure is checked (it must find its event, values in range); a failed check prints
* ERROR, no figure, and quits with exit code 1. Table lines start with '*'.
.include cells/ibrim_bias.sp
.include cells/ibrim_pump.sp
.include cells/ibrim_lpf.sp
.include cells/ibrim_ring.sp

.param vc0 = 0.6 tiso = 1 tpre = 1
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Xbias vdd 0 ibias ibrim_bias
Xpump vdd 0 0 vdd 0 vdd ibias vdd 0 0 0 0 0 0 0 pen cp ibrim_pump
Vpen pen 0 0
Xlpf vddl 0 cp vctrl iso pre ibrim_lpf
Xring vdd 0 vctrl 0 0 0 0 0 0 0 out fb own refm ibrim_ring
Cload_out out 0 10f
Cload_fb fb 0 3f
Cload_own own 0 5f
Cload_refm refm 0 5f
* ISO and PRE drivers: source through 100 ohm, two inverters
Viso iso_s 0 pwl(0 0 {tiso} 0 {tiso + 40p} {vdd})
Riso iso_s iso_r 100
Xiso1 vdd 0 iso_r iso_m ibrim_lpfb_inv1
Xiso2 vdd 0 iso_m iso ibrim_lpfb_inv2
Vpre pre_s 0 pwl(0 0 {tpre} 0 {tpre + 40p} {vdd})
Rpre pre_s pre_r 100
Xpre1 vdd 0 pre_r pre_m ibrim_lpfb_inv1
Xpre2 vdd 0 pre_m pre ibrim_lpfb_inv2
* on-resistance and capacitance instance
Xr vdd 0 cpr vcr 0 0 ibrim_lpf
Vcpr cpr 0 dc 0.6 ac 1
Vron vcr cpr 1m

.subckt ibrim_lpfb_inv1 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ibrim_lpfb_inv1
.subckt ibrim_lpfb_inv2 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends ibrim_lpfb_inv2

.ic v(vctrl)={vc0} v(cp)={vc0}
.options method=trap
.save v(vctrl) v(cp) i(vddl) i(vcpr) i(vron)

.control
let vddv = @vdd[dc]
* scalars read from an analysis are made here first, so that they outlive its plot
let va = -1
let vb = -1
let vc = -1
let vcp = -1
let vp = -1
let ia = 0
let ib = 0
let ts = -1
let ron = -1
let np = 0
let rlo = -1
let rhi = -1
let vron = -1
let cx = -1
let nerr = 0

* ---- 1. standby droop from 0.6, 0.35, 0.85 V
compose starts values 0.6 0.35 0.85
let stepv = vector(3)
let droopv = vector(3)
let cpv = vector(3)
let j = 0
while j < 3
  let v0 = starts[j]
  alterparam vc0 = $&v0
  alterparam tiso = 10n
  reset
  tran 1n 100.1u 0 0.5u
  let va = -1
  let vb = -1
  let vc = -1
  let vcp = -1
  meas tran va find v(vctrl) at=5n
  meas tran vb find v(vctrl) at=100n
  meas tran vc find v(vctrl) at=100.1u
  meas tran vcp find v(cp) at=100.1u
  destroy all
  if va < 0
    let nerr = nerr + 1
  end
  if vb < 0
    let nerr = nerr + 1
  end
  if vc < 0
    let nerr = nerr + 1
  end
  if vcp < 0
    let nerr = nerr + 1
  end
  if abs(va - v0) > 0.01
    echo "ERROR: lpf bench: VCTRL at 5 ns is $&va V, not near the start $&v0 V"
    let nerr = nerr + 1
  end
  let stepv[j] = 1e3 * (vb - va)
  let droopv[j] = 1e3 * (vc - vb)
  let cpv[j] = vcp
  let s1 = stepv[j]
  let s2 = droopv[j]
  echo "* standby from $&v0 V: ISO-edge step $&s1 mV, VCTRL change over 100 us $&s2 mV, CP at the end $&vcp V"
  let j = j + 1
end
if nerr > 0
  echo "ERROR: lpf bench: a standby measure found no value"
  quit 1
end

* ---- 2. preset from 0.3 V (ISO low, PRE rises at 10 ns)
alterparam vc0 = 0.3
alterparam tiso = 1
alterparam tpre = 10n
reset
tran 1n 3u 0 5n
let vp = -1
meas tran vp find v(vctrl) at=3u
meas tran ia avg i(vddl) from=1n to=9n
meas tran ib avg i(vddl) from=2.5u to=3u
let vthr = vp - 1e-3
let ts = -1
meas tran ts when v(vctrl)=$&vthr cross=last
destroy all
if vp < 0
  echo "ERROR: lpf bench: no preset value"
  quit 1
end
if ts < 10n
  echo "ERROR: lpf bench: VCTRL did not reach 1 mV of the preset"
  quit 1
end
let pre_ratio = vp / vddv
let pre_settle_us = 1e6 * (ts - 10n)
let pre_ua = 1e6 * (ia - ib)
if pre_ua < 0
  echo "ERROR: lpf bench: the supply current fell when PRE rose ($&pre_ua uA)"
  quit 1
end
echo "* preset: VCTRL $&vp V at 3 us ($&pre_ratio of VDD); within 1 mV $&pre_settle_us us after PRE rises; supply current with PRE high $&pre_ua uA more than with PRE low"

* ---- 3. on-resistance over CP = 0.30-0.90 V and the capacitance at 0.6 V (instance Xr)
dc vcpr 0.3 0.9 0.01
let ir = i(vron)
let np = length(ir)
let rr = 1e-3 / abs(ir)
let ron = vecmax(rr)
let k = 0
while k < np
  if rr[k] >= ron
    let vron = 0.3 + 0.01 * k
  end
  let k = k + 1
end
let rlo = rr[0]
let rhi = rr[np - 1]
destroy all
if np < 61
  echo "ERROR: lpf bench: on-resistance sweep has $&np points"
  quit 1
end
echo "* on-resistance CP-VCTRL: $&rlo ohm at 0.30 V, $&rhi ohm at 0.90 V, peak $&ron ohm at $&vron V"
ac lin 1 1e6 1e6
let cx = -imag(i(vcpr)) / (2 * pi * 1e6)
destroy all
let c_pf = 1e12 * cx
if c_pf < 0.5
  echo "ERROR: lpf bench: capacitance $&c_pf pF is not the loop capacitor"
  quit 1
end

let a = stepv[0]
let b = droopv[0]
let c = cpv[0]
echo "iso_step_mv = $&a"
echo "droop_mv = $&b"
echo "cp_end_v = $&c"
echo "pre_v = $&vp"
echo "pre_ratio = $&pre_ratio"
echo "pre_settle_us = $&pre_settle_us"
echo "pre_ua = $&pre_ua"
echo "ron_max_ohm = $&ron"
echo "c_pf = $&c_pf"
.endc
.end
