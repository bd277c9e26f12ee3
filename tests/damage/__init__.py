"""Damaged copies of the cells and the checks that must catch them (python3 -m tests.damage)."""
