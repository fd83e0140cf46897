"""Characterisation: delay and leakage measurements on extracted (or schematic) netlists."""
