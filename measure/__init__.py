"""Measurements of the hosta-charge benches."""
