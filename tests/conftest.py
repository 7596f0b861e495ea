"""Shared helpers for the measurement tests."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_table(path, names, columns):
    """Write columns in ngspice wrdata form, with complex columns split in two."""
    header = []
    rows = []
    for name, column in zip(names, columns):
        header += [name, name] if any(isinstance(v, complex) for v in column) else [name]
    for values in zip(*columns):
        row = []
        for value in values:
            if isinstance(value, complex):
                row += [value.real, value.imag]
            else:
                row.append(value)
        rows.append(" ".join(f"{v:.10e}" for v in row))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    return path
