* Test input: an ideal resistor, which is no kit device (it must fail).
.subckt t_cell VDD VSS A Y
R1 A Y 1k
.ends t_cell
