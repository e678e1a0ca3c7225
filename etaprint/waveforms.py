"""Tables written by ngspice's wrdata with a single time scale and vector names."""

import numpy as np


class WaveformError(Exception):
    pass


class Waveforms:
    """Columns of a wrdata table, looked up by node name without the v( ) wrapper."""

    def __init__(self, names, data):
        self.names = names
        self.data = data
        self.index = {name: i for i, name in enumerate(names)}

    @property
    def time(self):
        return self.data[:, 0]

    def __contains__(self, node):
        return _key(node) in self.index

    def __getitem__(self, node):
        key = _key(node)
        if key not in self.index:
            raise WaveformError(f"node {node} is not in the table")
        return self.data[:, self.index[key]]


def _key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    if not header or _key(header[0]) != "time":
        raise WaveformError(f"{path} has no header line starting with time")
    if not rows:
        raise WaveformError(f"{path} holds no samples")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path} line {number} has {len(row)} fields, the header {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} holds a field that is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path} has a time column that does not increase")

    return Waveforms([_key(name) for name in header], data)
