* Test input of tests/test_cell_passives.py: a .subckt with no .ends (the reader must fail).
.subckt t_open VDD VSS A Y
Cw_y Y VSS 1f
