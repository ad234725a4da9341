"""fatchop's error-and-noise model, its command bench and the held-phase tester."""
