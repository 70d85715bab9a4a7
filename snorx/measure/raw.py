import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real plot, by lower-case name."""
    data = open(path, "rb").read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' line, so not an ngspice binary raw file")
    header = data[:marker].decode("ascii", errors="replace").split("\n")
    fields, names, in_variables = {}, [], False
    for line in header:
        if not line.strip():
            continue
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header gives no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: a complex plot; only real transient data is read")
    if len(names) != count or count < 1:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")

    body = data[marker + len(b"Binary:\n"):]
    expected = 8 * count * points
    if len(body) != expected or points < 2:
        raise RawError(f"{path}: {len(body)} bytes of data, {expected} expected for {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinite values")
    if names[0] == "time" and np.any(np.diff(values[:, 0]) <= 0):
        raise RawError(f"{path}: time does not increase")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
