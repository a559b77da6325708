"""Figures of the mixer benches and of the bias's start-up and dc benches, from the files of their decks."""
