* Test input: a port with no direction in .PININFO (it must fail).
* .PININFO VDD:B VSS:B A:I
.subckt t_top VDD VSS A Y
.ends t_top
