"""Measurements on simulation output: the figures the benches report to sign-off."""
