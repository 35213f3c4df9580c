* ibrim_bias (test input: a stand-in, never simulated)
