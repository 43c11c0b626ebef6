"""Waveform and sample measurements shared by the Abbtrim benches."""
