"""Behavioural model of the fangm channel."""
