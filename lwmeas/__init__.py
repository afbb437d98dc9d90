"""Measurements on ngspice results for the Lullwake Listener benches."""
