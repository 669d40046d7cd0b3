"""Layout primitives: one generator per file."""
