"""Wolmark upset-immune cells for SG13G2 thick-oxide rows."""
