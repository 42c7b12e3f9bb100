"""char: the characteriser of the BOSK cells, from the extracted netlists to Liberty."""
