"""Threshold model of sprowl, fed by block simulations."""
