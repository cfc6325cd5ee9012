"""Per-burst model of the APC comparator and loop."""
