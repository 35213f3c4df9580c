* Test input of tests/test_cell_passives.py: a lower-case ideal resistor, an inductor, a resistor
* with a wire-load name and a capacitor whose nodes and value are on continuation lines: four
* finds, in that order.
.subckt t_rl VDD VSS A Y
r1 A n 1k
L1 n Y 1n
Rw_y Y VSS 10
C5
+ Y VSS
+ 3f
XC1 Y VSS cap_cmim w=4u l=4u
.ends t_rl
