"""ngspice raw files: strict reader (binary and ascii) and a small writer.

A raw file holds one plot: a text header (Title, Date, Plotname, Flags, No. Variables, No. Points,
Variables), then either 'Binary:' and No. Points x No. Variables little-endian float64 values (two
each for a complex plot), point by point, or 'Values:' and the same numbers as text. Vector names
are returned in lower case. Anything that does not fit (a missing header line, a count that
disagrees, a short or over-long body, a second plot) raises RawFileError: a measure never reads a
half-written file as if it were whole.
"""

import numpy as np


class RawFileError(ValueError):
    """The file is not one whole ngspice raw plot."""


_REQUIRED = ("plotname", "flags", "no. variables", "no. points")


def _parse_header(lines):
    """lines: header lines up to (not including) 'Binary:'/'Values:'. Returns (info, names)."""
    info = {}
    names = []
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.strip() == "":
            i += 1
            continue
        if line.lower().startswith("variables:"):
            rest = line.split(":", 1)[1].strip()
            if rest:
                raise RawFileError("variable list on the 'Variables:' line")
            i += 1
            while i < len(lines) and lines[i].startswith(("\t", " ")) and lines[i].strip():
                fields = lines[i].split()
                if len(fields) < 3:
                    raise RawFileError(f"garbled variable line: {lines[i]!r}")
                if fields[0] != str(len(names)):
                    raise RawFileError(f"variable index out of order: {lines[i]!r}")
                names.append(fields[1].lower())
                i += 1
            continue
        if ":" not in line:
            raise RawFileError(f"garbled header line: {line!r}")
        key, value = line.split(":", 1)
        info[key.strip().lower()] = value.strip()
        i += 1
    for key in _REQUIRED:
        if key not in info:
            raise RawFileError(f"header has no '{key}' line")
    try:
        nvar = int(info["no. variables"])
        npts = int(info["no. points"])
    except ValueError as exc:
        raise RawFileError(f"garbled count in header: {exc}") from None
    if nvar < 1 or npts < 1:
        raise RawFileError("header counts no variable or no point")
    if len(names) != nvar:
        raise RawFileError(f"header says {nvar} variables, lists {len(names)}")
    if len(set(names)) != len(names):
        raise RawFileError("a vector name appears twice")
    flags = info["flags"].lower().split()
    if "real" not in flags and "complex" not in flags:
        raise RawFileError(f"unknown flags {info['flags']!r}")
    return {"plotname": info["plotname"], "complex": "complex" in flags,
            "nvar": nvar, "npts": npts}, names


def read_raw(path):
    """Read one ngspice raw plot. Returns {name (lower case): numpy array}."""
    with open(path, "rb") as fh:
        data = fh.read()
    if not data:
        raise RawFileError(f"{path}: empty file")
    marks = []
    for mark in (b"Binary:\n", b"Values:\n"):
        pos = data.find(mark)
        if pos >= 0:
            marks.append((pos, mark))
    if not marks:
        raise RawFileError(f"{path}: no 'Binary:' or 'Values:' line")
    pos, mark = min(marks)
    try:
        header = data[:pos].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header is not text") from None
    if not header.lower().startswith("title:"):
        raise RawFileError(f"{path}: header does not start with 'Title:'")
    info, names = _parse_header(header.splitlines())
    body = data[pos + len(mark):]
    width = 2 if info["complex"] else 1
    count = info["npts"] * info["nvar"] * width
    if mark == b"Binary:\n":
        need = 8 * count
        if len(body) < need:
            raise RawFileError(f"{path}: short file, {len(body)} of {need} data bytes")
        if len(body) > need:
            raise RawFileError(f"{path}: {len(body) - need} bytes after the plot "
                               "(a second plot is not read)")
        values = np.frombuffer(body, dtype="<f8", count=count)
    else:
        values = _ascii_values(body, info, path)
    table = values.reshape(info["npts"], info["nvar"] * width)
    out = {}
    for j, name in enumerate(names):
        if info["complex"]:
            out[name] = table[:, 2 * j] + 1j * table[:, 2 * j + 1]
        else:
            out[name] = table[:, j].copy()
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values in the data")
    return out


def _ascii_values(body, info, path):
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: ascii body is not text") from None
    nvar, npts = info["nvar"], info["npts"]
    tokens = text.split()
    values = []
    k = 0
    try:
        for p in range(npts):
            if k >= len(tokens) or tokens[k] != str(p):
                raise RawFileError(f"{path}: point {p} missing or out of order")
            k += 1
            for _ in range(nvar):
                tok = tokens[k]
                if info["complex"]:
                    re, im = tok.split(",")
                    values.extend((float(re), float(im)))
                else:
                    values.append(float(tok))
                k += 1
    except IndexError:
        raise RawFileError(f"{path}: short file, data ends in point {p}") from None
    except ValueError as exc:
        raise RawFileError(f"{path}: garbled value: {exc}") from None
    if k != len(tokens):
        raise RawFileError(f"{path}: data after the plot (a second plot is not read)")
    return np.array(values, dtype=float)


def write_raw(path, vectors, title="synthetic", ascii_format=False):
    """Write a real transient plot as ngspice does. vectors: {name: array}, 'time' first."""
    names = list(vectors)
    if not names or names[0] != "time":
        raise ValueError("the first vector must be 'time'")
    table = np.column_stack([np.asarray(vectors[n], dtype=float) for n in names])
    npts, nvar = table.shape
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = [f"Title: {title}", "Date: synthetic", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {nvar}", f"No. Points: {npts}", "Variables:"]
    for j, n in enumerate(names):
        lines.append(f"\t{j}\t{n}\t{kinds.get(n[0], 'voltage')}")
    head = ("\n".join(lines) + "\n").encode("ascii")
    with open(path, "wb") as fh:
        fh.write(head)
        if ascii_format:
            fh.write(b"Values:\n")
            for p in range(npts):
                row = [f" {p}\t{table[p, 0]:.15e}"] + [f"\t{x:.15e}" for x in table[p, 1:]]
                fh.write(("\n".join(row) + "\n\n").encode("ascii"))
        else:
            fh.write(b"Binary:\n")
            fh.write(table.astype("<f8").tobytes())
