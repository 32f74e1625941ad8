"""Our own layout checks, run beside signoff."""
