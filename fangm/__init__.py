"""Measurements and behavioural model of the fangm activity-sensor channel."""
