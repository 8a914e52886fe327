"""Drawn cells of the clock source."""
