"""Bench support for the Goovan sign-off benches: ngspice runs, mismatch and edge measurements."""
