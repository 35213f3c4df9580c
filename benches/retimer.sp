* ibrim retimer bench: the select counter's enable retimer (ENI, the logic's ring_en, sampled at REF's falling edge and delayed) against REF, at one corner
*
* Block: ibrim_selcnt (cells/ibrim_selcnt.sp), its retimer part: REF and ENI in, ENR out, the
* counter's EN tied to ENR as in ibrim_core. The counter's other inputs are static and parked
* (CLK and FB low, N = 10, OWN and REFM high as with the ring parked, FREE low). ENR carries the
* EN net's load in ibrim_core (ring, counter, prescaler, PFD and output buffer inputs and the
* core's wire estimate) as a capacitor, Cenr: 35 fF, the value at which ENR's rise at tt here
* (2.18 ns after REF's fall) matched the whole-loop deck's at tt (benches/loop.sp, a development
* run of 36 ns, ENR 2.178 ns after REF's fall, on the drawn ring's extraction).
* REF: 100 MHz, 50 ps edges through 50 ohm, as in the loop bench; its first rising edge at
* 0.5 ns. ENI: 50 ps edges through 50 ohm, five changes, each to be passed at the next REF fall
* (edge k rises at 0.5 + 10 k ns and falls 5 ns later):
*   1. rises tcq after REF edge 0 (the logic's ring_en flop, sg13g2_dfrbp_1's clock-to-Q in the
*      kit's Liberty: 0.287 / 0.429 / 0.195 ns at tt / ss / ff, told by the supply);
*   2. falls tcq after REF edge 2 (standby through the same path);
*   3. rises 1 ns before REF edge 4 (inside REF's low half: held off to that edge's fall);
*   4. falls at REF edge 6 itself (a clock-to-Q of zero: the master opens as the slave shuts);
*   5. rises at REF edge 8 itself.
* Figures (`name = number`; two `retimer:` lines list the five delays and margins), times at
* half the supply:
*   rise_delay_ns   ENR's rise after REF's fall, event 1
*   fall_delay_ns   ENR's fall after REF's fall, event 2
*   early_delay_ns  event 3's ENR rise after REF edge 4's fall
*   hold_delay_ns   the smaller of events 4 and 5, each after its REF edge's fall
*   low_margin_ns   the least time from an ENR change to the next REF rising edge (events 1 to 5)
*   min_delay_ns    the least of the five delays after REF's fall (the aim: above about 1 ns, where
*                   the parked ring waits for the next REF edge)
* Every ENR change must be found, once each (five crossings in all, none in REF's high half: every
* delay must be positive and every margin positive); otherwise the bench prints ERROR, no
* figure, and quits with exit code 1.
.include cells/ibrim_selcnt.sp
.param ss_c={vdd < 1.17 ? 1 : 0} ff_c={vdd > 1.23 ? 1 : 0}
.param tcq={0.287n + 0.142n*ss_c - 0.092n*ff_c}
Vdd vdd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
Rref ref_src ref 50
* ENI's source: each edge starts 25 ps before its mid-rail time (50 ps edges)
Veni eni_src 0 pwl(0 0 {0.5n + tcq} 0 {0.55n + tcq} {vdd} {20.5n + tcq} {vdd} {20.55n + tcq} 0
+ 39.5n 0 39.55n {vdd} 60.5n {vdd} 60.55n 0 80.5n 0 80.55n {vdd})
Reni eni_src eni 50
Xsc vdd 0 0 0 vdd 0 enr sel div vdd vdd refd 0 ref eni enr ibrim_selcnt
Cenr enr 0 35f
Cref ref 0 2f
.options rshunt=1e12
.tran 1p 100n 0 5p

.control
let vddv = @vdd[dc]
let vth = vddv / 2
let nerr = 0
run
let tf = vector(10)
let tr = vector(10)
let k = 0
while k < 10
  let kk = k + 1
  let tfk = -1
  let trk = -1
  meas tran tfk when v(ref)=$&vth fall=$&kk
  meas tran trk when v(ref)=$&vth rise=$&kk
  let tf[k] = tfk
  let tr[k] = trk
  if tfk < 0
    let nerr = nerr + 1
  end
  if trk < 0
    let nerr = nerr + 1
  end
  let k = k + 1
end
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
let e5 = -1
meas tran e1 when v(enr)=$&vth rise=1
meas tran e2 when v(enr)=$&vth fall=1
meas tran e3 when v(enr)=$&vth rise=2
meas tran e4 when v(enr)=$&vth fall=2
meas tran e5 when v(enr)=$&vth rise=3
* every crossing of ENR counted on the whole record: five expected
let sb = v(enr) gt vth
let nsb = length(sb)
let dsb = sb[1,nsb-1] - sb[0,nsb-2]
let ncross = mean(abs(dsb)) * (nsb - 1)
echo retimer: ENR crossings on the record: $&ncross
if abs(ncross - 5) > 0.5
  echo "ERROR: retimer bench: $&ncross ENR crossings, five expected"
  let nerr = nerr + 1
end
* event i is passed at REF fall ki (0-based: edges 0, 2, 4, 6, 8) and the next rise is ki + 1
let ev = vector(5)
let ev[0] = e1
let ev[1] = e2
let ev[2] = e3
let ev[3] = e4
let ev[4] = e5
let dl = vector(5)
let mg = vector(5)
let i = 0
while i < 5
  let ki = 2 * i
  let dl[i] = (ev[i] - tf[ki]) * 1e9
  let mg[i] = (tr[ki + 1] - ev[i]) * 1e9
  if ev[i] < 0
    echo "ERROR: retimer bench: ENR change $&i not found"
    let nerr = nerr + 1
  end
  if dl[i] <= 0
    echo "ERROR: retimer bench: ENR change $&i before its REF fall"
    let nerr = nerr + 1
  end
  if mg[i] <= 0
    echo "ERROR: retimer bench: ENR change $&i after the next REF rise"
    let nerr = nerr + 1
  end
  let i = i + 1
end
if nerr > 0
  echo "ERROR: retimer bench: $&nerr failed checks"
  quit 1
end
let hold = dl[3]
if dl[4] < hold
  let hold = dl[4]
end
let lowm = mg[0]
let mind = dl[0]
let i = 1
while i < 5
  if mg[i] < lowm
    let lowm = mg[i]
  end
  if dl[i] < mind
    let mind = dl[i]
  end
  let i = i + 1
end
let r1 = dl[0]
let r2 = dl[1]
let r3 = dl[2]
echo retimer: ENR after the REF fall, events 1 to 5, ns: $&dl
echo retimer: next REF rise after ENR, events 1 to 5, ns: $&mg
echo "rise_delay_ns = $&r1"
echo "fall_delay_ns = $&r2"
echo "early_delay_ns = $&r3"
echo "hold_delay_ns = $&hold"
echo "low_margin_ns = $&lowm"
echo "min_delay_ns = $&mind"
.endc
.end
