"""Baolift design scripts."""
