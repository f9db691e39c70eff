import numpy as np


def write_raw(path, vectors, truncate=0):
    """Write VECTORS (name -> array, 'time' or 'frequency' first) as a binary transient or AC plot, cut
    TRUNCATE bytes off the end, and return PATH. An AC plot is complex, its scale too, as ngspice writes it."""
    names = list(vectors)
    points = len(vectors[names[0]])
    ac = names[0] == "frequency"
    lines = ["Title: test case", "Date: none", f"Plotname: {'AC' if ac else 'Transient'} Analysis",
             f"Flags: {'complex' if ac else 'real'}", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = name if name in ("time", "frequency") else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    if ac:
        columns = []
        for name in names:
            values = np.asarray(vectors[name], dtype=complex)
            columns += [values.real, values.imag]
    else:
        columns = [vectors[name] for name in names]
    body = np.column_stack([np.asarray(column, dtype="<f8") for column in columns]).tobytes()
    if truncate:
        body = body[:-truncate]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(body)
    return path
