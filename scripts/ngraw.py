import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Return the first plot of PATH as a dict of numpy arrays keyed by lower-case vector name. A complex
    plot gives complex vectors and a real scale."""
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
    is_complex = "complex" in flags
    points = int(header.get("no. points", "-1"))
    if points <= 0:
        raise RawError(f"{path}: no points")
    width = len(names)

    if kind == "binary":
        # ngspice writes the scale and every vector as doubles, or as pairs of doubles in a complex plot
        parts = 2 if is_complex else 1
        need = points * width * parts * 8
        body = data[position:position + need]
        if len(body) < need:
            raise RawError(f"{path}: truncated, {len(body)} of {need} bytes")
        table = np.frombuffer(body, dtype="<f8").reshape(points, width * parts)
        if is_complex:
            table = table[:, 0::2] + 1j * table[:, 1::2]
    else:
        values = data[position:].decode("latin-1").split()
        table = np.empty((points, width), dtype=complex if is_complex else float)
        index = 0
        try:
            for point in range(points):
                if int(values[index]) != point:
                    raise RawError(f"{path}: point {point} out of order")
                index += 1
                for column in range(width):
                    if is_complex:
                        real, imaginary = values[index].split(",")
                        table[point, column] = complex(float(real), float(imaginary))
                    else:
                        table[point, column] = float(values[index].split(",")[0])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: truncated or garbled at point {point}") from error

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    plot = {name: table[:, column].copy() for column, name in enumerate(names)}
    if is_complex:
        plot[names[0]] = plot[names[0]].real
    return plot


def vector(plot, name):
    """Vector NAME of PLOT, failing plainly when the deck did not save it."""
    key = name.lower()
    if key not in plot:
        raise RawError(f"vector {name} not in the raw file (has {', '.join(sorted(plot))})")
    return plot[key]
