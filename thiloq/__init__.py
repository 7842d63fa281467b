"""Thiloq's own measurements on simulated waveforms."""
