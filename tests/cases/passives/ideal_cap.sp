* Test input of tests/test_cell_passives.py: an ideal capacitor as a dummy load (one find).
.subckt t_dummy VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
Cw_y Y VSS 1f
Cdum Y VSS 20f
.ends t_dummy
