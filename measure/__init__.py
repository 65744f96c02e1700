"""Measurements on ingate's simulated waveforms."""
