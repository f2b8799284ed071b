"""Behavioural model of haclna."""
