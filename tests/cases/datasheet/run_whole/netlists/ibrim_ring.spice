* ibrim_ring, extracted by Magic (test input: a stand-in, never simulated)
