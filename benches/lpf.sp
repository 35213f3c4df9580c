* ibrim lpf bench: ibrim_lpf droop over 100 us of standby, standby's entry step, the preset, on-resistance and capacitance
*
* Set-up as in ibrim_core: CP is the pump's OUT (ibrim_pump fed by ibrim_bias, I = 4, T = 0, UP and
* DN idle) and VCTRL drives the ring's VCTRL input (ibrim_ring parked: EN, REF, SEL low, band 0).
* ISO, PEN (the pump's EN) and PRE come from ideal 40 ps edges through 100 ohm and two inverters
* (n1u/p2u, n2u/p4u); the lpf has its own supply source Vddl (its supply current is i(vddl)). A
* second, separate lpf (Xr, ISO and PRE low) with sources on both its ports gives the switch's
* on-resistance and the node's capacitance. The initial VCTRL of each transient is set by .ic
* (parameter vc0) on VCTRL and CP alone; the transient starts from the operating point with those
* nodes held.
* Runs:
*   1. Standby droop (pump EN low throughout, ISO rises at 10 ns, vc0 = 0.6 V, 100 us + 100 ns):
*      VCTRL(100 ns) - VCTRL(5 ns), the charge of the ISO edge alone with the pump gated (a table
*      line); droop_mv = VCTRL(100.1 us) - VCTRL(100 ns), 100 us with ISO high; cp_end_v = CP at
*      the end (CP floats on the gated pump). The same from vc0 = 0.35 V and 0.85 V (table lines).
*   2. Standby's entry as the logic makes it (rtl/ibrim_ctrl.sv, STANDBY: ring_en falls a
*      reference cycle before pump_en and cap_iso, so the ring is parked and the PFD idle, UP and
*      DN off, when they change): the pump on (PEN high) and ISO low from the operating point at
*      vc0 = the loop's lock VCTRL of the corner (tt 0.595 V, ss 0.777 V, ff 0.587 V: the loop's
*      operating points in ibrim_pump's header; the corner told by the supply, as the pump_start
*      bench does), then at a REF edge (5 ns) PEN falls and ISO rises, each a flop's clock-to-Q
*      later (the kit's sg13g2_dfrbp_1 at that corner, its Liberty at a 97 ps clock slew and
*      23 fF: rise 0.287 / 0.429 / 0.195 ns, fall 0.262 / 0.398 / 0.182 ns at typ / slow / fast,
*      as the pump_start bench takes them). iso_step_mv = VCTRL(8 ns) - VCTRL(5 ns), signed:
*      the step that the entry's two edges leave on the isolated capacitor, from which the droop
*      starts (the model's wake, ibrim.model.wake_vctrl, takes the same step as the model bench
*      measures it at each point). Table lines: ISO's edge alone (PEN held high) at the lock
*      VCTRL, and the entry from 0.35, 0.6 and 0.85 V.
*   3. Preset (pump EN low, ISO low, vc0 = 0.3 V, PRE rises at 10 ns, 3 us): pre_v = VCTRL at the
*      end, pre_ratio = pre_v / VDD, pre_settle_us = time from the PRE edge until VCTRL is within
*      1 mV of pre_v, pre_ua = lpf supply current with PRE high (mean over 2.5-3 us) minus with PRE
*      low (mean over 1-9 ns; point values of a source's current ring under trap).
*   4. Xr: on-resistance CP-VCTRL (VCTRL 1 mV above CP, CP swept 0.30-0.90 V): ron_max_ohm and
*      the VCTRL at which it peaks; c_pf = capacitance at VCTRL (AC 1 MHz, CP and VCTRL joined).
* Every measure is checked (it must find its event, values in range); a failed check prints
* ERROR, no figure, and quits with exit code 1. Table lines start with '*'.
.include cells/ibrim_bias.sp
.include cells/ibrim_pump.sp
.include cells/ibrim_lpf.sp
.include cells/ibrim_ring.sp

.param vc0 = 0.6 tiso = 1 tpre = 1 tpen = 1 pena = 0 penb = 0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Xbias vdd 0 ibias ibrim_bias
Xpump vdd 0 0 vdd 0 vdd ibias vdd 0 0 0 0 0 0 0 pen cp ibrim_pump
Xlpf vddl 0 cp vctrl iso pre ibrim_lpf
Xring vdd 0 vctrl 0 0 0 0 0 0 0 out fb own refm ibrim_ring
Cload_out out 0 10f
Cload_fb fb 0 3f
Cload_own own 0 5f
Cload_refm refm 0 5f
* ISO, PEN and PRE drivers: source through 100 ohm, two inverters
Viso iso_s 0 pwl(0 0 {tiso} 0 {tiso + 40p} {vdd})
Riso iso_s iso_r 100
Xiso1 vdd 0 iso_r iso_m ibrim_lpfb_inv1
Xiso2 vdd 0 iso_m iso ibrim_lpfb_inv2
Vpen pen_s 0 pwl(0 {pena*vdd} {tpen} {pena*vdd} {tpen + 40p} {penb*vdd})
Rpen pen_s pen_r 100
Xpen1 vdd 0 pen_r pen_m ibrim_lpfb_inv1
Xpen2 vdd 0 pen_m pen ibrim_lpfb_inv2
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
.save v(vctrl) v(cp) v(iso) v(pen) i(vddl) i(vcpr) i(vron)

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

* ---- 2. standby's entry: PEN falls and ISO rises a flop's clock-to-Q after the REF edge at 5 ns
* the corner, told by the supply (tt 1.20 V, ss 1.14 V, ff 1.26 V): the loop's lock VCTRL and the
* flops' clock-to-Q (rise, fall)
let vlock = 0.595
let tcqr = 0.287n
let tcqf = 0.262n
if vddv < 1.17
  let vlock = 0.777
  let tcqr = 0.429n
  let tcqf = 0.398n
end
if vddv > 1.23
  let vlock = 0.587
  let tcqr = 0.195n
  let tcqf = 0.182n
end
let tedge = 5n
let vhalf = vddv / 2
let tiso_e = tedge + tcqr
let tpen_e = tedge + tcqf
* cases: the entry at the lock VCTRL, ISO's edge alone there (PEN held high), the entry from
* 0.35, 0.6 and 0.85 V
compose evs values 0 0 0.35 0.6 0.85
let evs[0] = vlock
let evs[1] = vlock
compose epb values 0 1 0 0 0
let estep = vector(5)
let ta = -1
let tb = -1
let vb = -1
let va = -1
let v1 = -1
let j = 0
while j < 5
  let v0 = evs[j]
  let pb = epb[j]
  alterparam vc0 = $&v0
  alterparam tiso = $&tiso_e
  alterparam tpen = $&tpen_e
  alterparam pena = 1
  alterparam penb = $&pb
  reset
  tran 2p 9n 0 5p
  let ta = -1
  let tb = -1
  let v1 = -1
  let vb = -1
  let va = -1
  meas tran ta when v(iso)=$&vhalf rise=1
  meas tran v1 find v(vctrl) at=1n
  meas tran vb find v(vctrl) at=5n
  meas tran va find v(vctrl) at=8n
  if pb < 0.5
    meas tran tb when v(pen)=$&vhalf fall=1
  else
    let tb = tpen_e
  end
  destroy all
  if ta < tedge
    let nerr = nerr + 1
  end
  if tb < tedge
    let nerr = nerr + 1
  end
  if v1 < 0
    let nerr = nerr + 1
  end
  if vb < 0
    let nerr = nerr + 1
  end
  if va < 0
    let nerr = nerr + 1
  end
  if ta > 8n
    let nerr = nerr + 1
  end
  if tb > 8n
    let nerr = nerr + 1
  end
  if nerr > 0
    echo "ERROR: lpf bench: standby's entry from $&v0 V: an edge or a measure found no value"
    quit 1
  end
  if abs(vb - v0) > 0.01
    echo "ERROR: lpf bench: VCTRL at the entry's REF edge is $&vb V, not near the start $&v0 V"
    quit 1
  end
  let estep[j] = 1e3 * (va - vb)
  let s1 = estep[j]
  let s0 = 1e3 * (vb - v1)
  let tai = 1e12 * (ta - tedge)
  let tbi = 1e12 * (tb - tedge)
  if pb < 0.5
    echo "* standby's entry from $&v0 V: step $&s1 mV on the isolated VCTRL (ISO at VDD/2 $&tai ps, PEN $&tbi ps after the REF edge); VCTRL moved $&s0 mV over the 4 ns before the edge"
  else
    echo "* ISO's edge alone (PEN held high) from $&v0 V: step $&s1 mV on the isolated VCTRL (ISO at VDD/2 $&tai ps after the REF edge)"
  end
  let j = j + 1
end
let iso_step_mv = estep[0]
let iso_alone = estep[1]
let pen_part = estep[0] - estep[1]
echo "* standby's entry at the lock VCTRL $&vlock V: $&iso_step_mv mV, of which ISO's edge alone $&iso_alone mV and PEN's edge with it $&pen_part mV"
alterparam pena = 0
alterparam penb = 0
alterparam tpen = 1

* ---- 3. preset from 0.3 V (ISO low, PRE rises at 10 ns)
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

* ---- 4. on-resistance over CP = 0.30-0.90 V and the capacitance at 0.6 V (instance Xr)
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

let b = droopv[0]
let c = cpv[0]
echo "iso_step_mv = $&iso_step_mv"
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
