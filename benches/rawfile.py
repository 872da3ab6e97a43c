"""Reader for ngspice raw files (binary or ASCII, real data, one or more plots)."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read_plots(path):
    """Return every plot in the file as a dict of lower-case name to array."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        try:
            header, position = _read_header(data, position)
            reader = _read_binary if header["format"] == "binary" else _read_ascii
            columns, position = reader(data, position, header)
        except RawFileError as error:
            raise RawFileError(f"{path}, plot {len(plots)}: {error}") from None
        plots.append(dict(zip(header["names"], columns)))
    return plots


def read_raw(path, plot=None):
    """Return one transient plot as a dict of lower-case name to array.

    A file with several plots needs plot= (an index into read_plots).
    """
    plots = read_plots(path)
    if plot is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: {len(plots)} plots, choose one with plot=")
        plot = 0
    vectors = plots[plot]

    if "time" not in vectors:
        raise RawFileError(f"{path}: plot {plot} has no 'time' variable")
    if np.any(np.diff(vectors["time"]) < 0):
        raise RawFileError(f"{path}: plot {plot} has time running backwards")
    return vectors


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError("header ends without a data section")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_header(data, position):
    fields = {}
    line, position = _next_line(data, position)
    if not line.startswith("Title:"):
        raise RawFileError(f"expected 'Title:', found {line[:40]!r}")

    # Key: value lines up to the variable table
    while True:
        line, position = _next_line(data, position)
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"garbled header line {line[:40]!r}")
        if key == "Variables":
            break
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].lower().split()
    except (KeyError, ValueError) as error:
        raise RawFileError(f"header field missing or not a number: {error}") from None
    if count < 1 or points < 1:
        raise RawFileError(f"{count} variables and {points} points")
    if "complex" in flags or "real" not in flags:
        raise RawFileError(f"flags {fields['Flags']!r}, only real data is read")

    # variable table, then the data keyword
    names = []
    while True:
        line, position = _next_line(data, position)
        if line in ("Binary:", "Values:"):
            break
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise RawFileError(f"garbled variable line {line[:40]!r}")
        names.append(words[1].lower())
    if len(names) != count:
        raise RawFileError(f"header says {count} variables, table lists {len(names)}")
    if len(set(names)) != len(names):
        raise RawFileError("a variable name appears twice")

    header = {"names": names, "points": points}
    header["format"] = "binary" if line == "Binary:" else "ascii"
    return header, position


def _read_binary(data, position, header):
    count = len(header["names"])
    size = 8 * count * header["points"]
    if position + size > len(data):
        raise RawFileError(
            f"truncated: {len(data) - position} data bytes, header needs {size}")
    rows = np.frombuffer(data, dtype="<f8", count=count * header["points"], offset=position)
    rows = rows.reshape(header["points"], count)
    return [rows[:, k].copy() for k in range(count)], position + size


def _read_ascii(data, position, header):
    count = len(header["names"])
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    words = data[position:end].split()

    # each point is its index followed by one value per variable
    expected = (count + 1) * header["points"]
    if len(words) != expected:
        raise RawFileError(f"{len(words)} numbers in the values section, expected {expected}")
    try:
        table = np.array(words, dtype=float).reshape(header["points"], count + 1)
    except ValueError:
        raise RawFileError("a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(header["points"])):
        raise RawFileError("point indices out of sequence")
    return [table[:, k + 1].copy() for k in range(count)], end
