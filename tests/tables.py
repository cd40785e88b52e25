"""Writes wrdata-style tables for the measurement and plot tests."""

import numpy as np


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
