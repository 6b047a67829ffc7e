"""Falrin measurement code."""
