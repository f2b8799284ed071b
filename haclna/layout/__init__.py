"""Drawn core of haclna."""
