"""Measurements of the Iglisma modulator's bitstream and waveforms."""
