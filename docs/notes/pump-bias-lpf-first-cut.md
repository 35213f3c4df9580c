# Pump, bias and loop filter: first cut (schematic)

Cells: `cells/ibrim_pump.sp`, `cells/ibrim_bias.sp`, `cells/ibrim_lpf.sp`. All figures below come
from ngspice runs of these schematics (estimated 2 fF wire loads included), at the three corners
of the kit headers (tt 1.20 V 27 C; ss 1.14 V 125 C, passives wcs; ff 1.26 V -40 C, passives bcs)
unless a temperature is given. Nothing here is extracted from a layout. No mismatch run was made.

## Design failures met, causes, fixes

| # | What failed | Cause | Fix |
|---|---|---|---|
| 1 | Trim not monotonic: T = -1 gave +2.75 units instead of -1 (UP unit 1.18 %, DN unit 0.91 % of Icp). | The UP trim pmos (0.6u wide) and DN trim nmos (0.48u) were ratioed against 6u / 3u wide sources; the narrow devices carry a different current per width. | Every source is built of equal fingers: UP source and its diode 100 x 0.6u/1u, trim 1/2/4/8 fingers of the same; nmos units 6 x 0.5u/2u, DN trim 0.48u/2u. Units now 0.98-1.00 % on both sides at every corner and code. |
| 2 | UP/DN mismatch 3.1 % at ff (1.4 % tt). | The UP reference bank (copy A) had its drain at the pmos diode (0.67-0.77 V) while the DN bank (copy B) sat below OUT by the steering-switch drop (112 mV with 4u switches); this nmos loses about 2 % of current per 100 mV of Vds. | Steering switches 12u, code switches 4u per unit, and an always-on copy of the DN steering switch (XSAR) in the UP reference path. Now +0.30 % tt, -0.82 % ss, +2.34 % ff at I = 4. |
| 3 | Net charge -2.1 fC per cycle with 100 ps UP and DN pulses at tt (UP alone 6.7 fC, DN alone 8.8 fC). | With the switch gates driven straight from the input pins, the pmos steering switch conducts only in the bottom ~20 % of its gate swing, so the slow input edges shortened the UP pulse more than the DN pulse. | One local inverter per switch gate (ibrim_pump_drv), with the pmos/nmos ratio of these inverters chosen for balance (pmos 4.5u: +0.52 fC, 5.5u: +0.18 fC, 7u: -0.15 fC; 6u kept). |
| 4 | A two-inverter local driver swallowed the 100 ps pulse at ss (charge 0.01 fC) and unbalanced tt (UP 3.5 fC, DN 6.7 fC). | Two more gate delays (about 45 ps each at ss) on a 100 ps pulse. | Back to one inverter per gate. |
| 5 | At ss, 100 ps pulses still give +1.36 fC per cycle (UP alone about 5 fC, DN alone about 2 fC). | Runt pulses: after the bench's two inverters a 100 ps pulse reaches only about 1.0 V of 1.14 V at ss, and the nmos and pmos switches cut such runts differently. | Not fixed in the pump. With 150 ps pulses the ss figure is -0.13 fC. The PFD reset pulse should be at least about 150 ps at ss (see Open points). |
| 6 | Replica node error of +20...+30 mV at OUT = 0.35 V and -25 mV at 0.85 V (single-stage complementary OTA); net charge +2.6 fC at 0.35 V and -1.8 fC (tt) / -4.2 fC (ss) at 0.85 V with 150 ps pulses. | The replica node carries the UP-DN difference current, which grows with the distance from 0.6 V; a single stage with ~0.3 mS cannot hold the node against it. | Two-stage op-amp (complementary input stage, pmos common-source output with a 60 uA sink). Error now < 6 mV over 0.3-0.9 V at tt; charge +0.78 / -0.24 fC (tt) and +0.08 / -0.54 fC (ss) at 0.35 / 0.85 V. |
| 7 | The two-stage buffer rang (100 % overshoot, ~8 ns period) with a 0.2 pF Miller capacitor and 1 kohm. | Low phase margin: the output pole (replica node plus the switch-node capacitance, about 0.5 pF) was close to the unity-gain frequency. | Miller 0.6 pF with about 3 kohm in series, output sink raised to 60 uA: overshoot <= 6.5 % for a 20 mV step at 0.35/0.6/0.85 V, every corner. |
| 8 | Widening the output pmos (32u, 48u, 96u single finger) made the buffer's high end worse. | In this model a single pmos finger wider than about 16-20 um has a |Vt| about 0.08 V higher (12 uA in 24u: Vsg 0.484 V as one finger, 0.40-0.41 V as 3-80 fingers). | pmos devices split into fingers of 12u or less (output 6 x 4u). |
| 9 | Buffer systematic offset +6 mV. | Mirror imbalance: stage-1 output at 0.70 V against mirror diodes at 0.61 V (pmos) and 0.41 V (nmos, L = 1u). | pmos loads 2 x 4u/1u, nmos loads 2u/2u: 0.3-2.5 mV around 0.5-0.7 V. |
| 10 | LPF: VCTRL rose 19 mV in 100 us at ss, 125 C with a 12u pmos in the switch. | The pmos junction on VCTRL leaks from its n-well (VDD): about 53 pA per um of width at ss 125 C (77 pA/um at ff 125 C), independent of finger count and of the gate voltage. | pmos cut to 8u, nmos 12u: 12.5 mV at ss 125 C. |
| 11 | LPF on-resistance 937 ohm (tt) instead of the 881 ohm estimated with a single-finger nmos. | 6u fingers have a higher Vt than one 12u finger. | pmos 8u: 760 ohm peak at tt. |
| 12 | Bench: OUT fell 32 mV in the first 100 ns of the pulse transient. | The first pulse deck started from uic (all internal nodes at 0). | Transients start from the operating point with `.ic` on the load capacitor only. |

## Measurements

### ibrim_pump (ideal 20 uA into IBIAS unless noted)

UP and DN current against OUT, I = 4, DC with UP (or DN) held on (deck `iv_<corner>_i4`):

| OUT (V) | 0.10 | 0.20 | 0.30 | 0.35 | 0.50 | 0.60 | 0.70 | 0.85 | 0.90 | 1.00 | 1.10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Iup tt (uA) | 101.2 | 101.1 | 101.1 | 101.1 | 100.9 | 100.7 | 100.2 | 98.8 | 97.9 | 94.1 | 70.9 |
| Idn tt (uA) | 57.8 | 87.0 | 94.7 | 96.1 | 99.1 | 100.4 | 101.1 | 101.3 | 101.3 | 101.4 | 101.4 |
| Iup ss (uA) | 98.4 | 98.3 | 98.3 | 98.3 | 98.1 | 97.9 | 97.3 | 95.1 | 92.8 | 76.1 | 28.8 |
| Idn ss (uA) | 46.4 | 76.3 | 91.2 | 94.3 | 97.8 | 98.7 | 99.0 | 99.2 | 99.2 | 99.3 | 99.4 |
| Iup ff (uA) | 105.1 | 105.1 | 105.0 | 105.0 | 104.9 | 104.6 | 104.1 | 102.7 | 102.0 | 100.1 | 94.8 |
| Idn ff (uA) | 67.0 | 91.5 | 95.7 | 97.1 | 100.5 | 102.2 | 103.5 | 104.0 | 104.1 | 104.1 | 104.2 |

Control window (both currents within 10 % of their value at 0.6 V, 5 mV steps):

| I code | tt | ss | ff |
|---|---|---|---|
| 4 | 0.230-1.030 V | 0.280-0.945 V | 0.210-1.10 V (end of sweep) |
| 0 | 0.225-1.090 V | 0.275-1.020 V | 0.210-1.10 V (end of sweep) |
| 7 | 0.230-0.995 V | 0.280-0.900 V | 0.210-1.075 V |

The low end is set by the DN bank (its Vds follows OUT), the high end by the UP source.

Current for each I code at OUT = 0.6 V (deck `code_<corner>`), Iup / Idn in uA, UP/DN - 1:

| I | tt | ss | ff |
|---|---|---|---|
| 0 | 20.62 / 20.17, +2.25 % | 20.09 / 19.85, +1.22 % | 21.45 / 20.51, +4.58 % |
| 1 | 40.95 / 40.29, +1.63 % | 39.87 / 39.63, +0.60 % | 42.56 / 40.99, +3.83 % |
| 2 | 61.05 / 60.37, +1.12 % | 59.42 / 59.36, +0.09 % | 63.42 / 61.43, +3.24 % |
| 3 | 80.96 / 80.41, +0.69 % | 78.75 / 79.05, -0.38 % | 84.10 / 81.85, +2.75 % |
| 4 | 100.72 / 100.42, +0.30 % | 97.88 / 98.69, -0.82 % | 104.63 / 102.24, +2.34 % |
| 5 | 120.32 / 120.38, -0.06 % | 116.80 / 118.28, -1.25 % | 125.02 / 122.60, +1.97 % |
| 6 | 139.77 / 140.31, -0.39 % | 135.51 / 137.82, -1.68 % | 145.28 / 142.93, +1.64 % |
| 7 | 159.09 / 160.21, -0.70 % | 153.99 / 157.33, -2.12 % | 165.42 / 163.24, +1.34 % |

Trim unit (UP: from T = 0 to T = 15, /15; DN: T4 alone, /16), at OUT = 0.6 V:

| I | tt UP / DN | ss UP / DN | ff UP / DN |
|---|---|---|---|
| 0 | 0.206 uA (0.998 %) / 0.201 uA (0.994 %) | 0.200 (0.997 %) / 0.196 (0.990 %) | 0.214 (0.998 %) / 0.205 (1.000 %) |
| 4 | 1.000 uA (0.993 %) / 0.991 uA (0.987 %) | 0.970 (0.991 %) / 0.968 (0.981 %) | 1.040 (0.994 %) / 1.016 (0.994 %) |
| 7 | 1.574 uA (0.989 %) / 1.574 uA (0.983 %) | 1.514 (0.983 %) / 1.535 (0.975 %) | 1.641 (0.992 %) / 1.616 (0.990 %) |

T = +1 adds exactly one unit; T = -1 gives -0.87 units (tt, I = 4; -0.34 to -1.22 over corners and
codes), T = -8 gives -7.9: the code is monotonic.

EN low, OUT leakage (I = 4, OUT at 0.6 V): with the switches steered to OUT 0.62 nA (tt), 3.7 nA
(ss), 0.08 nA (ff); with them steered to the replica node 9 pA (tt), 0.64 nA (ss), 21 pA (ff).

Net charge per cycle, UP and DN pulsing together every 10 ns into 3 pF held near 0.6 V, pulses
from ideal sources through 100 ohm and two inverters (nmos 1u/pmos 2u, then 2u/4u), complementary
pairs, I = 4, T = 0, mean over cycles 5-20 (deck `q_<corner>_en<EN>_w<width>`):

| Pulse width | EN | tt | ss | ff |
|---|---|---|---|---|
| 100 ps | high | +0.097 fC | +1.36 fC (runt pulses) | +0.40 fC |
| 100 ps | low | +0.090 fC | +0.022 fC | +0.37 fC |
| 150 ps | high | +0.121 fC | -0.131 fC | +0.67 fC |
| 150 ps | low | +0.155 fC | +0.043 fC | +0.38 fC |

With EN low the sources are off, so what remains is the switch charge of the gates; what the
currents add at EN high (EN high minus EN low, 150 ps) is -0.03 fC (tt), -0.17 fC (ss) and
+0.29 fC (ff, where UP is 2.3 % above DN). +0.1 fC at 100 uA is a
static offset of 1 ps; one trim unit is 0.1 fC at 100 ps. With the bias cell instead of the ideal
source (tt, 100 ps): +0.100 fC. Away from 0.6 V (150 ps, EN high): +0.78 fC at 0.35 V and
-0.24 fC at 0.85 V (tt); +0.08 fC and -0.54 fC (ss).

Replica node minus OUT (UP and DN steered to the replica node, I = 4, deck `rep_<corner>`):

| OUT (V) | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|
| tt (mV) | 35.4 | 5.3 | 2.5 | 2.0 | 1.6 | 1.2 | 0.4 | -1.7 | -19.9 |
| ss (mV) | 28.5 | 2.3 | 0.4 | 0.3 | 0.3 | 0.2 | -1.3 | -17.4 | -79.3 |
| ff (mV) | 101.2 | 28.1 | 6.2 | 4.1 | 3.3 | 2.7 | 2.0 | 0.4 | -1.9 |

Step response of the replica buffer to a 20 mV step on OUT (deck `step_<corner>_<V>`): overshoot
1.0-3.7 % (tt), 0.2-1.4 % (ss), 2.9-6.5 % (ff) at 0.35, 0.6 and 0.85 V.

Bias, pump and LPF together at tt (UP and DN idle, I = 4, deck `all3`): 376 uA from VDD (0.45 mW).

Supply current of the pump from VDD (IBIAS current not included), UP and DN idle, OUT = 0.6 V:
159 / 320 / 440 uA at I = 0 / 4 / 7 (tt); 154 / 312 / 428 uA (ss); 164 / 329 / 452 uA (ff);
EN low 119 uA (tt), 114 uA (ss), 123 uA (ff), of which the replica buffer takes 120 uA. 320 uA at
1.2 V is 0.38 mW.

### ibrim_bias

IBIAS into a copy of the pump's reference diode (6 x 0.5u/2u), op (deck `bias_op_<corner>_<T>`):

| Corner, T | IBIAS | V(IBIAS) | Start-up current (XMS1) | Supply |
|---|---|---|---|---|
| tt 27 C | 19.75 uA | 0.513 V | 0.58 uA | 59.9 uA |
| ss 125 C | 23.56 uA | 0.615 V | 0.32 uA | 71.4 uA |
| ff -40 C | 18.18 uA | 0.447 V | 0.96 uA | 55.4 uA |
| tt -40 C | 15.01 uA | 0.480 V | 0.74 uA | 45.7 uA |
| tt 125 C | 28.52 uA | 0.598 V | 0.45 uA | 86.3 uA |
| ss -40 C | 12.42 uA | 0.515 V | 0.54 uA | 37.9 uA |
| ff 125 C | 34.56 uA | 0.586 V | 0.58 uA | 104.5 uA |

XMS3 carries less than 0.1 pA once the core runs. Supply dependence at tt: 19.25 uA at 1.14 V,
20.23 uA at 1.26 V.

Start-up, VDD ramping 0 -> vdd (deck `bias_ramp_<corner>_<ramp>`): every corner reaches the
operating current. 90 % of the final current is reached 38 ns (tt), 59 ns (ss) and 19 ns (ff)
after the end of a 100 ns ramp; with a 1 us ramp it is reached during the ramp, 0.82 us (tt),
0.92 us (ss) and 0.81 us (ff) after its start. Bias and pump together (UP held on, I = 4,
deck `sys_ramp_<corner>`, 100 ns ramp): 99.5 uA (tt), 114.1 uA (ss), 95.7 uA (ff) at OUT, 90 %
reached 57 / 81 / 36 ns after the ramp.

### ibrim_lpf

Capacitor 3.006 pF at typ (two 31.6 x 31.6 um cap_cmim; about +10 % at wcs, -10 % at bcs).

On-resistance CP-VCTRL, ISO low (deck `lpf_ron_<corner>`): peak over VCTRL 0.3-0.9 V is 760 ohm
at 0.70 V (tt), 1112 ohm at 0.65 V (ss), 449 ohm at 0.75 V (ff); 96 ohm at 0.3 V and 436 ohm at
0.9 V (tt).

VCTRL step on an ISO edge (ISO through 100 ohm and two inverters; deck `lpf_inj_<corner>_<V>_<cp>`):

| Corner | VCTRL | CP a 100 fF node: rise / fall | CP driven through 100 ohm: rise / fall |
|---|---|---|---|
| tt | 0.60 V | -0.86 / +0.86 mV | -1.20 / +1.20 mV |
| tt | 0.35 V | -1.10 / +1.10 mV | -1.60 / +1.60 mV |
| tt | 0.85 V | -0.93 / +0.93 mV | -0.93 / +0.93 mV |
| ss | 0.60 V | -0.80 / +0.82 mV | -1.02 / +1.02 mV |
| ff | 0.60 V | -0.94 / +0.94 mV | -1.42 / +1.42 mV |
| ff | 0.35 V | -1.57 / +1.58 mV | -2.06 / +2.06 mV |

(Rise = ISO rising, isolation; fall = ISO falling, reconnection. The two cancel.)

VCTRL change over 100 us with ISO high (VCTRL starts at 0.6 V unless given; deck
`lpf_droop_<corner>_<V>_<cp>`):

| Corner | CP floating (100 fF) | CP = VCTRL | CP at VSS | CP at VDD |
|---|---|---|---|---|
| tt 27 C | +0.03 mV | +0.03 mV | -11.4 mV | +5.1 mV |
| ss 125 C | +12.5 mV | +12.5 mV | -66.3 mV | +52.3 mV |

CP floating, other starting points: +0.11 mV (0.35 V) and -0.08 mV (0.85 V) at tt; +18.1 mV
(0.35 V) and +7.1 mV (0.85 V) at ss 125 C. At 125 C with tt and ff models (VCTRL 0.6 V, CP
floating): +16.5 mV and +21.9 mV. With CP floating, CP itself drifts to 0.87 V (ss 125 C) in
100 us. The LPF draws no static current (only its inverter's leakage).

## Open points

- The 100 ps pulse test is in the runt regime at ss (+1.36 fC). The PFD reset delay should give
  pulses of about 150 ps or more at ss; at 150 ps the pump's net charge is -0.13 fC (ss).
- UP/DN mismatch is corner-dependent (+2.3 % ff, -0.8 % ss at I = 4; up to +4.6 % at I = 0, ff),
  because the UP reference drain follows VDD - Vsg of the pmos diode. The trim (-16..+15 units of
  1 %) covers it; no mismatch (random) run was made.
- The bias current is not temperature-compensated: 15.0 uA at -40 C to 28.5 uA at 125 C (tt),
  12.4 uA (ss, -40 C) to 34.6 uA (ff, 125 C). Icp and the loop's beta follow it.
- In standby the pump output (CP) floats and drifts (to 0.87 V in 100 us at ss 125 C with 100 fF);
  on reconnection it shares charge with VCTRL (about C_CP / 3 pF of the drift, a few mV).
- The replica node tracks OUT to within 6 mV only over about 0.3-0.9 V (tt), 0.3-0.85 V (ss),
  0.4-1.0 V (ff); beyond, charge sharing grows.
- Long one-sided pulses (acquisition) pull the replica node: the buffer sinks at most 60 uA.

## Decks (scratch, not part of the project)

Each deck includes one corner header and the cell files above; stimuli are ideal sources
through 100 ohm and inverters, code pins static.
`iv_<c>_i<I>` (UP/DN held on, OUT swept 0.1-1.1 V), `code_<c>` (every I code and trim code at
OUT = 0.6 V, EN-low leakage), `idle_<c>_i<I>` (supply current), `rep_<c>` and `step_<c>_<V>`
(replica buffer), `q_<c>_en<EN>_w<ps>`, `qv_<c>_v<V>_w150` (charge per cycle, 2 ps step, 200 ns
and 120 ns), `bias_op_<c>_<T>`, `bias_ramp_<c>_<ramp>`, `sys_ramp_<c>`, `lpf_ron_<c>`,
`lpf_inj_<c>_<V>_<cp>`, `lpf_droop_<c>_<V>_<cp>`, `all3` (the three cells in one operating point).
