"""Measurement code for the marfold testbenches: waveform reading, loop gain and device stress."""
