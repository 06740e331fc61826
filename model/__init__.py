"""Behavioural model of the fangm channel: the rectifier and averager equations."""
