import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Return the first plot of PATH as a dict of numpy arrays keyed by lower-case vector name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise RawError(f"{path}: complex plots are not read here")
    points = int(header.get("no. points", "-1"))
    if points <= 0:
        raise RawError(f"{path}: no points")
    width = len(names)

    if kind == "binary":
        # ngspice writes the scale and every vector as doubles
        need = points * width * 8
        body = data[position:position + need]
        if len(body) < need:
            raise RawError(f"{path}: truncated, {len(body)} of {need} bytes")
        table = np.frombuffer(body, dtype="<f8").reshape(points, width)
    else:
        values = data[position:].decode("latin-1").split()
        table = np.empty((points, width))
        index = 0
        try:
            for point in range(points):
                if int(values[index]) != point:
                    raise RawError(f"{path}: point {point} out of order")
                index += 1
                for column in range(width):
                    table[point, column] = float(values[index].split(",")[0])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: truncated or garbled at point {point}") from error

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def vector(plot, name):
    """Vector NAME of PLOT, failing plainly when the deck did not save it."""
    key = name.lower()
    if key not in plot:
        raise RawError(f"vector {name} not in the raw file (has {', '.join(sorted(plot))})")
    return plot[key]
