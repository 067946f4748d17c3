"""Primitive cells of the library: one generator a file, each a function make(...) -> Cell."""
