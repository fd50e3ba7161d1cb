"""Hatpulse measurement package: ngspice raw reader (raw), PSD tool (psd) and the func
bench's bit-error count (func)."""
