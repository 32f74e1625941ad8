"""Device primitives and cells, drawn with klayout.db."""
