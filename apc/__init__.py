"""Measurement and model code of the burst-mode APC macro."""
