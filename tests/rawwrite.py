import numpy as np


def write_raw(path, vectors, truncate=0):
    """Write VECTORS (name -> array, 'time' first) as a binary transient plot, cut TRUNCATE bytes off the end,
    and return PATH."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    body = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names]).tobytes()
    if truncate:
        body = body[:-truncate]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(body)
    return path
