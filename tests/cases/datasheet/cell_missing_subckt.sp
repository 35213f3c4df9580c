* Test input: an instance of a subcircuit that the file does not define (it must fail).
.subckt t_cell VDD VSS A Y
XI1 A Y VDD VSS t_elsewhere
.ends t_cell
