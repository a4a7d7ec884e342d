"""LACON: analog layout primitives for SKY130."""
