# ----------------------------------------------------------------------------
# table.py  ngspice wrdata reader
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy

from readers.log import LogError


def read_table(path, names, scale=False):
    """Header and numeric rows of an ngspice wrdata file written with
    wr_vecnames and wr_singlescale.

    The header must list exactly the names, after a scale column of any
    name when scale is set. Raises LogError when the file is missing or
    empty, on another header, and on a short, non-numeric or non-finite row.
    """
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: waveform missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise LogError(f"{path}: waveform empty")

    header = lines[0].split()
    named = header[1:] if scale else header
    if named != list(names):
        raise LogError(f"{path}: columns {named}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise LogError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LogError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise LogError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    return header, numpy.array(rows).reshape(len(rows), len(header))


def read_columns(path, names, scale=False, least=3):
    """Columns of a wrdata file keyed by name, at least `least` rows of them.

    With scale, the file was written with wr_singlescale: its first column
    (time or frequency) is returned under "scale" and must increase.
    Raises LogError as read_table does.
    """
    header, table = read_table(path, names, scale=scale)
    if len(table) < least:
        raise LogError(f"{path}: {len(table)} data rows")
    if not scale:
        return {name: table[:, index] for index, name in enumerate(header)}
    if numpy.any(numpy.diff(table[:, 0]) <= 0.0):
        raise LogError(f"{path}: scale does not increase")
    columns = {name: table[:, index + 1] for index, name in enumerate(names)}
    columns["scale"] = table[:, 0]
    return columns


