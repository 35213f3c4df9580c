* ibrim_outbuf: output clock buffer that drives 200 fF of clock spine.
*
* Topology: four static inverters in a chain (non-inverting, CLKOUT in phase with the ring's OUT),
* tapered by about 3 per stage: 0.5/1, 1.5/3, 4.5/9, 13.5/27 um (nmos/pmos, L = 0.13 um).
* Reasons for the sizes:
* - First stage 0.5/1 um: ~2.5 fF at IN (estimated from its gate area; not simulated), so the
*   ring's internal buffer (which drives OUT to the counter, the prescaler and this input) sees a
*   light load.
* - Taper of 3 (fan-out ~3 per stage) from ~2.5 fF to 200 fF over four stages: near the delay
*   optimum for this ratio (200/2.5 = 80, 80^(1/4) = 3) while keeping the chain non-inverting.
* - pmos twice the nmos width for equal rise and fall (hole mobility about half), so the duty
*   cycle of CLKOUT stays near 50 %.
* - Last stage 13.5/27 um in fingers of 4.5 um: rise/fall into 200 fF of 69/60 ps (10-90 %) at tt
*   and 97/85 ps at ss (outbuf bench, below), under a tenth of the 1 ns output period, so CLKOUT is a
*   full-swing clock at 1 GHz.
* Simulated (schematic, `make blocks CORNER=tt`, `CORNER=ss`, `CORNER=ff`: the outbuf bench,
* benches/outbuf.sp; IN a 1 GHz square wave through 100 ohm and two inverters sized as the ring's
* output buffer, 8 fF more on IN, 200 fF on OUT), tt / ss / ff:
*   delay IN to OUT (mean of rising and falling, at VDD / 2) 212.7 / 298.9 / 154.3 ps;
*   rise/fall 10-90 % 69.3/59.7, 97.0/85.4, 49.6/44.9 ps; duty 49.7 / 49.1 / 49.8 %;
*   supply power at 1 GHz 0.537 / 0.477 / 0.603 mW.
*   Not run by a committed bench: mismatch, temperatures other than the corners'.
*
* .PININFO VDD:B VSS:B IN:I OUT:O
.subckt ibrim_outbuf VDD VSS IN OUT
XN1 n1 IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 n1 IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XN3 n3 n2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XP3 n3 n2 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=2
XN4 OUT n3 VSS VSS sg13_lv_nmos w=13.5u l=0.13u ng=3
XP4 OUT n3 VDD VDD sg13_lv_pmos w=27u l=0.13u ng=6
* wire load estimate (removed once the block is drawn)
Cw_n1 n1 VSS 1f
Cw_n2 n2 VSS 2f
Cw_n3 n3 VSS 3f
Cw_out OUT VSS 5f
.ends ibrim_outbuf
