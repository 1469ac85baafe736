"""Spodex byte PHY: benches, measurements and plots."""
