"""First-cut sizing: hand equations and the capacitances they take from the extraction."""
