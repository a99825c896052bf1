"""Class-E design study: equations, loss budget, waveform solver and peak-voltage fit."""
