* Test input: a subcircuit with no .ends (it must fail).
.subckt t_cell VDD VSS A Y
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
