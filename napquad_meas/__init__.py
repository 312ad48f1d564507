"""Measurements of the napquad oscillator's waveforms."""
