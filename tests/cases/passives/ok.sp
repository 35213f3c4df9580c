* Test input of tests/test_cell_passives.py: only the kit's passives and marked wire-load
* estimates (no finds). The comment line below names an ideal capacitor and is no element.
* C9 a VSS 1f
.subckt t_ok VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos
+ w=2u l=0.13u ng=1
XR1 Y r VSS rppd w=1u l=12u
XC1 r VSS cap_cmim w=4u l=4u
Cw_y Y VSS 2f
cw_r r VSS 1f ; a marked estimate in lower case
.ends t_ok
