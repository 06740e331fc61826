"""Measurements taken from the fangm benches' waveforms, and the post scripts that print them as figures."""
