* Test input: a transistor with no w (it must fail).
.subckt t_cell VDD VSS A Y
XM1 Y A VSS VSS sg13_lv_nmos l=0.13u
.ends t_cell
