"""Sampled loop model of Tulvane: DCO table, plant, logic, loop and the figures at one corner."""
