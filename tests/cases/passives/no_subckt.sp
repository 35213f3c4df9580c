* Test input of tests/test_cell_passives.py: no .subckt at all (the reader must fail).
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
