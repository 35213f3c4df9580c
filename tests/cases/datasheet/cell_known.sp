* Test input of tests/test_datasheet.py: a cell whose device areas are known (in um2):
* transistors 0.39 (XI1) + 2.34 (XI2, m=3) + 32 (XM1, m=4) + 1 (XM2) = 35.73; resistors 23;
* cap_cmim 200 (m=2); 16 devices; 1 wire-load capacitor.
.subckt t_inv A Y VDD VSS wn=1u wp=2u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends t_inv

.subckt t_cell VDD VSS A Y
XI1 A n VDD VSS t_inv
XI2 n Y VDD VSS t_inv wn=2u wp=4u m=3
XM1 Y A VSS VSS sg13_lv_nmos w=4u l=2u m=4
XM2 Y A VDD VDD sg13_lv_pmos
+ w=1u l=1u
XR1 a VSS VSS rppd w=1u l=23u
XC1 a VSS cap_cmim w=10u l=10u m=2
Cw_a a VSS 2f
.ends t_cell
