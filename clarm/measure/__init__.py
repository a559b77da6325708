"""Figures of the mixer benches, read from the waveforms that their decks write."""
