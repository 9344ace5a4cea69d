"""Layout generators of plhv, one module per cell."""
