"""Waveform measures for the Liaison OOK transmitter benches."""
