"""YAMTAC measurement and model code."""
