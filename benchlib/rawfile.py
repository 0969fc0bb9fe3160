"""Read ngspice binary raw files (real transient data)."""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """{vector name in lower case: numpy array} of the last plot in the file."""
    data = open(path, "rb").read()
    plots, position = [], 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise RawFileError(f"{path}: the header ends early")
            line = data[position:end].decode("latin-1")
            position = end + 1
            if line.startswith("Binary:"):
                break
            if line.startswith("Values:"):
                raise RawFileError(f"{path}: ascii raw files are not read here")
            if ":" in line and not line.startswith("\t"):
                key, _, value = line.partition(":")
                header[key.strip().lower()] = value.strip()
            elif line.startswith("\t") and "variables" in header:
                names.append(line.split()[1].lower())
        count = int(header.get("no. variables", 0))
        points = int(header.get("no. points", 0))
        if count == 0 or len(names) != count:
            raise RawFileError(f"{path}: the variable list is garbled")
        if "complex" in header.get("flags", "").lower():
            raise RawFileError(f"{path}: complex data is not read here")
        size = count * points * 8
        if position + size > len(data):
            raise RawFileError(f"{path}: the data ends early")
        block = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
        position += size
        plots.append(dict(zip(names, block.T.copy())))
    if not plots:
        raise RawFileError(f"{path}: no plot")
    return plots[-1]
