"""Continuous-time delta-sigma loop design by S-figure selection."""
