# ngspice raw file reader

import os

import numpy as np

from .errors import MeasureError

REQUIRED_FIELDS = ("plotname", "flags", "no. variables", "no. points")


class Waveforms:
    """One plot of a raw file.

    `time` holds the scale vector of a transient plot and is None for any
    other plot, whose scale (frequency, sweep) is in `scale`. Vectors are
    looked up by name, case-insensitively, with or without the v() around a
    node name, and a branch current answers to both "i(vvdd)" and
    "vvdd#branch".
    """

    def __init__(self, path, title, plotname, flags, names, types, data):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.types = types
        self._data = dict(zip(names, data))
        self.scale = data[0]
        self.time = data[0].real if types[0] == "time" else None

        # build lookup aliases, exact names winning
        self._aliases = {}
        for name in names:
            for alias in _aliases(name):
                self._aliases.setdefault(alias, name)
        for name in names:
            self._aliases[name] = name

    def __getitem__(self, key):
        name = self._aliases.get(str(key).strip().lower())
        if name is None:
            raise MeasureError(
                f"{self.path}: no vector named {key!r} in plot "
                f"'{self.plotname}' (vectors: {', '.join(self.names)})")
        return self._data[name]

    def __contains__(self, key):
        return str(key).strip().lower() in self._aliases

    def __repr__(self):
        return (f"Waveforms({self.path!r}, plot={self.plotname!r}, "
                f"points={len(self.scale)}, vectors={self.names})")


def _aliases(name):
    if name.startswith("v(") and name.endswith(")"):
        return [name[2:-1]]
    if name.startswith("i(") and name.endswith(")"):
        return [name[2:-1] + "#branch"]
    if name.endswith("#branch"):
        return ["i(" + name[:-len("#branch")] + ")"]
    if "(" not in name:
        return ["v(" + name + ")"]
    return []


def read_raw(path, plot=None):
    """Read one plot of an ngspice raw file, binary or ASCII.

    With `plot` left as None the last transient plot in the file is returned.
    Otherwise `plot` selects the last plot whose name starts with it, ignoring
    case (for example "operating point" or "ac").
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: raw file not found")
    with open(path, "rb") as handle:
        content = handle.read()
    if not content.strip():
        raise MeasureError(f"{path}: raw file is empty")

    # parse every plot in turn
    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        waves, position = _read_plot(path, content, position)
        plots.append(waves)

    # pick the plot
    if plot is None:
        chosen = [waves for waves in plots if waves.time is not None]
        if not chosen:
            raise MeasureError(
                f"{path}: no transient plot (plots: "
                f"{', '.join(waves.plotname for waves in plots)})")
    else:
        wanted = plot.strip().lower()
        chosen = [waves for waves in plots
                  if waves.plotname.lower().startswith(wanted)]
        if not chosen:
            raise MeasureError(
                f"{path}: no plot named {plot!r} (plots: "
                f"{', '.join(waves.plotname for waves in plots)})")
    return chosen[-1]


def _next_line(path, content, position):
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    try:
        line = content[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(
            f"{path}: garbled header, non-text bytes at offset {position}")
    return line.rstrip("\r"), end + 1


def _read_plot(path, content, position):
    # read header fields
    fields = {}
    line, position = _next_line(path, content, position)
    if not line.startswith("Title:"):
        raise MeasureError(
            f"{path}: garbled header, expected 'Title:' at the start of a "
            f"plot but found {line[:40]!r}")
    fields["title"] = line.partition(":")[2].strip()
    while True:
        if position >= len(content):
            raise MeasureError(
                f"{path}: header ends before 'Binary:' or 'Values:'")
        line, position = _next_line(path, content, position)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasureError(f"{path}: garbled header line {line[:40]!r}")
        if key == "variables":
            break
        fields[key] = value.strip()

    missing = [key for key in REQUIRED_FIELDS if key not in fields]
    if missing:
        raise MeasureError(
            f"{path}: header lacks required field(s) {', '.join(missing)}")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise MeasureError(
            f"{path}: garbled header, bad 'No. Variables' "
            f"{fields['no. variables']!r} or 'No. Points' "
            f"{fields['no. points']!r}")
    if count < 1 or points < 0:
        raise MeasureError(
            f"{path}: header gives {count} variables and {points} points")
    flags = fields["flags"].lower()
    complex_data = "complex" in flags

    # read the variable list
    names, types = [], []
    for index in range(count):
        line, position = _next_line(path, content, position)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise MeasureError(
                f"{path}: garbled variable line {index}: {line[:40]!r}")
        names.append(parts[1].lower())
        types.append(parts[2].lower())

    # read the data section
    line, position = _next_line(path, content, position)
    marker = line.strip().lower()
    if marker == "binary:":
        data, position = _binary_values(
            path, content, position, count, points, complex_data)
    elif marker == "values:":
        data, position = _ascii_values(
            path, content, position, count, points, complex_data)
    else:
        raise MeasureError(
            f"{path}: expected 'Binary:' or 'Values:' after {count} "
            f"variables, found {line[:40]!r}")

    waves = Waveforms(path, fields["title"], fields["plotname"],
                      fields["flags"], names, types, data)
    if waves.time is not None:
        _check_time(path, waves.time)
    return waves, position


def _binary_values(path, content, position, count, points, complex_data):
    width = 2 if complex_data else 1
    point_bytes = 8 * width * count
    available = len(content) - position
    if available < point_bytes * points:
        whole, partial = divmod(available, point_bytes)
        raise MeasureError(
            f"{path}: truncated data, {whole} of {points} points present"
            + (f" and a partial point of {partial} bytes" if partial else ""))
    raw = np.frombuffer(content, dtype="<f8", count=width * count * points,
                        offset=position)
    raw = raw.reshape(points, count * width)
    if complex_data:
        table = raw[:, 0::2] + 1j * raw[:, 1::2]
    else:
        table = raw.copy()
    data = [table[:, index] for index in range(count)]
    return data, position + point_bytes * points


def _ascii_values(path, content, position, count, points, complex_data):
    # find the end of this plot
    end = content.find(b"\nTitle:", position - 1)
    end = len(content) if end < 0 else end + 1
    tokens = content[position:end].split()

    per_point = count + 1
    if len(tokens) < per_point * points or len(tokens) % per_point:
        whole, partial = divmod(len(tokens), per_point)
        raise MeasureError(
            f"{path}: truncated data, {whole} of {points} points present"
            + (f" and a partial point of {partial} values" if partial else ""))
    if len(tokens) > per_point * points:
        raise MeasureError(
            f"{path}: {len(tokens) // per_point} points in the data but "
            f"'No. Points' says {points}")

    # convert real data in one pass, and locate a bad point only on failure
    if not complex_data:
        try:
            table = np.array(tokens[:per_point * points]).astype(float)
            table = table.reshape(points, per_point)
            if np.array_equal(table[:, 0], np.arange(points)):
                table = table[:, 1:]
                data = [table[:, index] for index in range(count)]
                return data, end
        except ValueError:
            pass

    table = np.empty((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        row = tokens[point * per_point:(point + 1) * per_point]
        if row[0] != str(point).encode():
            raise MeasureError(
                f"{path}: garbled data, point {point} is numbered "
                f"{row[0].decode(errors='replace')!r}")
        try:
            if complex_data:
                for index, token in enumerate(row[1:]):
                    real, _, imag = token.partition(b",")
                    table[point, index] = complex(float(real), float(imag))
            else:
                table[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise MeasureError(
                f"{path}: garbled data, bad number in point {point}")
    data = [table[:, index] for index in range(count)]
    return data, end


def _check_time(path, time):
    if not np.all(np.isfinite(time)):
        bad = int(np.argmin(np.isfinite(time)))
        raise MeasureError(f"{path}: non-finite time at point {bad}")
    steps = np.diff(time)
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0)) + 1
        raise MeasureError(
            f"{path}: time is not monotonic, it falls at point {bad} "
            f"({time[bad - 1]:.6g} s to {time[bad]:.6g} s)")
