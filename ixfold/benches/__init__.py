"""Benches that signoff runs as commands on the extracted netlists."""
