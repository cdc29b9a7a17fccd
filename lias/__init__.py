"""LIAS regulator design scripts."""
