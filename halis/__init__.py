"""HALIS measurement scripts."""
