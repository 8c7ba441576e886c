"""Bucket-Pair measurements: turn ngspice waveforms and sweeps into the specification's figures."""
