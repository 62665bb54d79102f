"""Himara: 4-bit, 100 MS/s flash ADC macro on IHP SG13G2; the project's Python code."""
