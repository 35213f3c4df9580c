* ibrim pump_start bench: the pump's start in the logic's own sequence, on the lpf's 3 pF at lock
*
* Set-up as in ibrim_core: ibrim_pump (fed by ibrim_bias) drives CP of ibrim_lpf, whose VCTRL
* carries the ring's VCTRL input (ibrim_ring parked: EN, REF, SEL low, band 0, as on the chip
* until ring_en rises); UP, UPB, DN and DNB come from ibrim_pfd, held by its EN (the logic's
* ring_en) with REF a 100 MHz clock of 50 ps edges through 50 ohm and DIV low through 100 ohm (the
* parked counter's output). The trim code is the loop bench's (tt -3, ss -2, ff -2:
* benches/loop.sp's presets, the code that the calibration leaves there); with UP and DN off every
* trim unit goes to vrep (through nu or directly) whatever the code, which only sets where. The
* pump current code I runs over 2, 3, 5 and 7 (a control loop in the deck). VCTRL and CP start at the
* loop's lock point of the corner (tt 0.595 V, ss 0.777 V, ff 0.587 V: the loop's operating
* points in ibrim_pump's header), set by .ic, with CP equal to VCTRL (no charge share of a CP left
* elsewhere in standby: this bench reads the pump's own start).
* The enables step as the logic's flops step them (rtl/ibrim_ctrl.sv, the wake from STANDBY
* through PUMP_PREP): each is a source through 100 ohm and two inverters (n1u/p2u, n2u/p4u),
* timed at a REF edge plus the clock-to-Q of the kit's flop
* sg13g2_dfrbp_1 at that corner (its Liberty, CLK to Q at a 97 ps clock slew and 23 fF: rise
* 0.287 / 0.429 / 0.195 ns, fall 0.262 / 0.398 / 0.182 ns at typ / slow / fast; the clock tree's
* insertion delay is not included; the two inverters add about 40 ps, not subtracted):
*   REF edge 0 (5.5 ns): ISO falls (cap_iso 0), the pump still off;
*   REF edge 1: PEN rises (pump_en 1), the PFD and the ring still held;
*   REF edge P + 1 (P = prep, the logic's PREP_CYC = 24): EN rises (ring_en);
*   REF edge P + 2: the first REF edge after EN, P + 1 cycles after PEN rose (EN rises inside
*     REF edge P + 1's set pulse, and the PFD's enable latch, set by REF's level once that pulse
*     has ended, arms the PFD there, as ibrim_pfd's header gives it; this bench does not read
*     the latch): edge P + 2 is the first that can set UP.
* EN drives the PFD's EN pin directly, as the logic's flop, with no select counter: in ibrim_core
* EN reaches the PFD through the counter's enable retimer, which passes it in REF's low half after
* edge P + 1, so there the PFD arms on edge P + 2 and compares from P + 3 (the loop bench's launch
* from the second REF edge). The window read here therefore ends one reference cycle before the
* core's first comparing edge: the core adds one cycle of the ratio loop's settling, of the
* size that pump_settle_mv (xr's move over the window's last cycle) gives, and of the
* capacitor's leakage.
* Figures (the worst over the four codes, each code's on a table line):
*   pump_start_dv_mv: VCTRL at the first armed REF edge less VCTRL just before PEN rises, the
*     largest in magnitude (signed); the aim is at most 1 mV.
*   pump_settle_mv: the ratio loop's node xr at the first armed REF edge less xr one reference
*     cycle before it, the largest in magnitude: what the loop still moves when the PFD arms.
*   pump_start_dv_max_mv: the largest excursion of VCTRL from its value before PEN rises, over
*     the whole window.
* Every measure is checked (it must find its value); a failed check prints ERROR, no figure, and
* quits with exit code 1. Table lines start with '*'.
.include cells/ibrim_bias.sp
.include cells/ibrim_pump.sp
.include cells/ibrim_lpf.sp
.include cells/ibrim_pfd.sp
.include cells/ibrim_ring.sp

.param ss_c={vdd < 1.17 ? 1 : 0} ff_c={vdd > 1.23 ? 1 : 0}
.param tcq_r={0.287n + 0.142n*ss_c - 0.092n*ff_c} tcq_f={0.262n + 0.136n*ss_c - 0.080n*ff_c}
.param vc0={0.595 + 0.182*ss_c - 0.008*ff_c}
.param prep=24 tref0=5.5n tper=10n
.param vi2=0 vi1=1 vi0=0
* the trim T4..T0 (two's complement) as benches/loop.sp sets it: 11101 (-3) at tt, 11110 (-2) at
* ss and ff
.param vt4=1 vt3=1 vt2=1 vt1={ss_c + ff_c} vt0={1 - ss_c - ff_c}
.param tiso={tref0 + tcq_f} tpen={tref0 + tper + tcq_r} ten={tref0 + (prep + 1)*tper + tcq_r}
.param tarm={tref0 + (prep + 2)*tper}
.param tstop={tarm + 0.2n}
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias ibrim_bias
Xpfd vdd 0 ref div en up upb dn dnb ibrim_pfd
Xpump vdd 0 up upb dn dnb ibias i2 i1 i0 t4 t3 t2 t1 t0 pen cp ibrim_pump
Xlpf vdd 0 cp vctrl iso 0 ibrim_lpf
Xring vdd 0 vctrl 0 0 0 0 0 0 0 out fb own refm ibrim_ring
Cload_out out 0 10f
Cload_fb fb 0 3f
Cload_own own 0 5f
Cload_refm refm 0 5f
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f
Cw_cp cp 0 5f
Cw_vctrl vctrl 0 5f
Vref ref_s 0 pulse(0 {vdd} {tref0 - 25p} 50p 50p 4.95n {tper})
Rref ref_s ref 50
Vdiv div_s 0 0
Rdiv div_s div 100
VI2 i2 0 {vi2*vdd}
VI1 i1 0 {vi1*vdd}
VI0 i0 0 {vi0*vdd}
VT4 t4 0 {vt4*vdd}
VT3 t3 0 {vt3*vdd}
VT2 t2 0 {vt2*vdd}
VT1 t1 0 {vt1*vdd}
VT0 t0 0 {vt0*vdd}
* the logic's flops: ISO falls, PEN and EN rise, each through 100 ohm and two inverters
Viso iso_s 0 pwl(0 {vdd} {tiso} {vdd} {tiso + 40p} 0)
Riso iso_s iso_r 100
Xiso1 vdd 0 iso_r iso_m ibrim_psb_inv1
Xiso2 vdd 0 iso_m iso ibrim_psb_inv2
Vpen pen_s 0 pwl(0 0 {tpen} 0 {tpen + 40p} {vdd})
Rpen pen_s pen_r 100
Xpen1 vdd 0 pen_r pen_m ibrim_psb_inv1
Xpen2 vdd 0 pen_m pen ibrim_psb_inv2
Ven en_s 0 pwl(0 0 {ten} 0 {ten + 40p} {vdd})
Ren en_s en_r 100
Xen1 vdd 0 en_r en_m ibrim_psb_inv1
Xen2 vdd 0 en_m en ibrim_psb_inv2

.subckt ibrim_psb_inv1 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ibrim_psb_inv1
.subckt ibrim_psb_inv2 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends ibrim_psb_inv2

.ic v(vctrl)={vc0} v(cp)={vc0}
.options method=trap rshunt=1e12
.save v(vctrl) v(xpump.xr) v(pen) v(en) v(ref)
.tran 10p {tstop} 0 50p

.control
set num_threads=1
* the four pump current codes I = 2, 3, 5, 7 (I2 I1 I0)
compose c2 values 0 0 1 1
compose c1 values 1 1 0 1
compose c0 values 0 1 1 1
compose codes values 2 3 5 7
let dvv = vector(4)
let stv = vector(4)
let mxv = vector(4)
* scalars read from an analysis are made here first, so that they outlive its plot
let nerr = 0
let tpr = -1
let ter = -1
let tra = -1
let tpen0 = -1
let tarm0 = -1
let tlast = -1
let v0 = -1
let v1 = -1
let x0 = -99
let x1 = -99
let vmx = -1
let vmn = -1
let j = 0
while j < 4
  let a2 = c2[j]
  let a1 = c1[j]
  let a0 = c0[j]
  alterparam vi2 = $&a2
  alterparam vi1 = $&a1
  alterparam vi0 = $&a0
  reset
  run
  let tpr = -1
  let ter = -1
  let tra = -1
  meas tran tpr when v(pen)=0.6 rise=1
  meas tran ter when v(en)=0.6 rise=1
  meas tran tra when v(ref)=0.6 rise=1 td=$&ter
  if tpr < 0
    let nerr = nerr + 1
  end
  if ter < tpr
    let nerr = nerr + 1
  end
  if tra < ter
    let nerr = nerr + 1
  end
  if nerr > 0
    echo "ERROR: pump_start bench: no PEN or EN edge, or no REF edge after EN, at I = $&codes[$&j]"
    quit 1
  end
  let tpen0 = tpr - 0.5n
  let tarm0 = tra
  let tlast = tra - 10n
  let v0 = -1
  let v1 = -1
  let x0 = -99
  let x1 = -99
  let vmx = -1
  let vmn = -1
  meas tran v0 find v(vctrl) at=$&tpen0
  meas tran v1 find v(vctrl) at=$&tarm0
  meas tran x0 find v(xpump.xr) at=$&tlast
  meas tran x1 find v(xpump.xr) at=$&tarm0
  meas tran vmx max v(vctrl) from=$&tpen0 to=$&tarm0
  meas tran vmn min v(vctrl) from=$&tpen0 to=$&tarm0
  destroy all
  if v0 < 0
    let nerr = nerr + 1
  end
  if v1 < 0
    let nerr = nerr + 1
  end
  if x0 < -1
    let nerr = nerr + 1
  end
  if x1 < -1
    let nerr = nerr + 1
  end
  if vmn < 0
    let nerr = nerr + 1
  end
  if nerr > 0
    echo "ERROR: pump_start bench: a measure found no value at I = $&codes[$&j]"
    quit 1
  end
  let dvv[j] = 1e3 * (v1 - v0)
  let stv[j] = 1e3 * (x1 - x0)
  let up_mv = 1e3 * (vmx - v0)
  let dn_mv = 1e3 * (v0 - vmn)
  let mxv[j] = up_mv
  if dn_mv > up_mv
    let mxv[j] = -dn_mv
  end
  let d = dvv[j]
  let s = stv[j]
  let m = mxv[j]
  let ci = codes[j]
  let tpn = 1e9 * tpr
  let ten9 = 1e9 * ter
  echo "* I = $&ci: VCTRL $&v0 V before PEN (PEN at $&tpn ns, EN at $&ten9 ns), moved $&d mV by the first armed REF edge (largest excursion $&m mV); xr moved $&s mV over the last reference cycle"
  let j = j + 1
end
let wdv = dvv[0]
let wst = stv[0]
let wmx = mxv[0]
let j = 1
while j < 4
  if abs(dvv[j]) > abs(wdv)
    let wdv = dvv[j]
  end
  if abs(stv[j]) > abs(wst)
    let wst = stv[j]
  end
  if abs(mxv[j]) > abs(wmx)
    let wmx = mxv[j]
  end
  let j = j + 1
end
echo "pump_start_dv_mv = $&wdv"
echo "pump_settle_mv = $&wst"
echo "pump_start_dv_max_mv = $&wmx"
.endc
.end
