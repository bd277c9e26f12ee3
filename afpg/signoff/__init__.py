"""Cell and library sign-off checks."""
