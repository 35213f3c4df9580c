* ibrim_pump (test input: a stand-in, never simulated)
