"""Gustrel receiver lane model."""
