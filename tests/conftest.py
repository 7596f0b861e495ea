"""Shared helpers for the measurement tests."""

import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parent / "cases"


def clean_log(folder):
    """Put an ngspice log whose operating point converged into a run folder, unless it has one."""
    log = Path(folder) / "run.log"
    if not log.exists():
        shutil.copy(CASES / "ngspice_gmin.log", log)
    return log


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
