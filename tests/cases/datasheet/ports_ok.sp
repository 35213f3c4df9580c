* Test input: a top cell whose ports and directions are known: VDD B, VSS B, A I, Y O.
* .PININFO VDD:B VSS:B A:I
* .PININFO Y:O
.subckt t_top VDD VSS A
+ Y
XI1 A Y VDD VSS t_inv
.ends t_top
