"""ISHEL measurements."""
