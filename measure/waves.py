# ----------------------------------------------------------------------
# waves.py  Reader for ngspice wrdata tables
# ----------------------------------------------------------------------
"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import numpy as np


class WaveError(ValueError):
    pass


def read_table(path):
    """Return {name: array} from a wrdata file with one header line of names."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    """A column by name, case-insensitive, failing loudly where it is missing."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise WaveError(f"no column {name} in table (has {', '.join(table)})")
