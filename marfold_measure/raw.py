"""Reader for ngspice raw files, ASCII or binary, real or complex."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """The plots of a raw file as a list of (plotname, {vector name in lower case: numpy array})."""
    data = open(path, "rb").read()
    if not data:
        raise RawError(f"{path}: empty file")
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _plot(path, data, offset)
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b" ", b"\t", b"\r"):
            offset += 1
    return plots


def _plot(path, data, offset):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = data[offset:end].decode("ascii", "replace")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line")
                names.append(words[1].lower())
            continue
        if key in ("values", "binary"):
            break
        header[key] = value.strip()
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the number of variables or points") from None
    if count != len(names) or count == 0:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")
    complex_values = "complex" in header.get("flags", "").lower()
    if key == "binary":
        width = count * (2 if complex_values else 1)
        size = points * width * 8
        if offset + size > len(data):
            raise RawError(f"{path}: binary data cut short")
        block = np.frombuffer(data, dtype="<f8", count=points * width, offset=offset).reshape(points, width)
        offset += size
        if complex_values:
            block = block[:, 0::2] + 1j * block[:, 1::2]
    else:
        block, offset = _ascii_values(path, data, offset, count, points, complex_values)
    vectors = {name: block[:, column].copy() for column, name in enumerate(names)}
    if complex_values and names:
        vectors[names[0]] = vectors[names[0]].real
    return (header.get("plotname", ""), vectors), offset


def _ascii_values(path, data, offset, count, points, complex_values):
    block = np.zeros((points, count), dtype=complex if complex_values else float)
    lines = iter(data[offset:].split(b"\n"))
    used = offset
    for point in range(points):
        for column in range(count):
            for line in lines:
                used += len(line) + 1
                if line.strip():
                    break
            else:
                raise RawError(f"{path}: values cut short at point {point}")
            words = line.split()
            word = words[1] if column == 0 else words[0]
            try:
                if complex_values:
                    real, imaginary = word.split(b",")
                    block[point, column] = complex(float(real), float(imaginary))
                else:
                    block[point, column] = float(word)
            except ValueError:
                raise RawError(f"{path}: unreadable value {word!r} at point {point}") from None
    return block, min(used, len(data))


def last(path):
    """The vectors of the last plot in the file."""
    return read(path)[-1][1]
