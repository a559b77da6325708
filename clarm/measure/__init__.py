"""Figures of the mixer benches and of the bias's start-up bench, read from the waveforms that their decks write."""
