* Test input: a device whose area the reader does not know (it must fail).
.subckt t_cell VDD VSS A Y
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XQ1 Y A VSS npn13G2 Nx=1
.ends t_cell
