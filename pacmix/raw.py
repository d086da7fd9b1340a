import numpy as np


class RawError(Exception):
    """The raw file is missing, truncated, garbled, or does not hold what the bench needs."""


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title, self.name, self.flags = title, name, flags
        self.names = names            # lower-case vector names, the scale first
        self.data = data              # {name: numpy array}

    @property
    def complex(self):
        return "complex" in self.flags

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.names)}")
        return self.data[key]

    @property
    def scale(self):
        return self.data[self.names[0]]


def _header(blob, start):
    """Parse one plot header from byte offset start; return fields and the offset of the data."""
    fields, names, pos = {}, [], start
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError("the header ends before its data block")
        line = blob[pos:end].decode("ascii", errors="strict").rstrip("\r")
        pos = end + 1
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            fields["format"] = key
            return fields, names, pos
        if key == "variables":
            try:
                count = int(fields["no. variables"])
            except (KeyError, ValueError):
                raise RawError("'Variables:' comes before a valid 'No. Variables:'") from None
            for index in range(count):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawError("the variable list is cut short")
                words = blob[pos:end].decode("ascii").split()
                pos = end + 1
                if len(words) < 3 or words[0] != str(index):
                    raise RawError(f"variable line {index} does not parse: {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        if not sep or key not in ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option", "offset"):
            raise RawError(f"header line does not parse: {line[:80]!r}")
        fields[key] = value.strip()


def read(path):
    """Every plot of an ngspice raw file, in order."""
    try:
        with open(path, "rb") as stream:
            blob = stream.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    if not blob:
        raise RawError(f"{path} is empty")
    plots, pos = [], 0
    while pos < len(blob):
        if not blob[pos:].strip():
            break
        try:
            fields, names, pos = _header(blob, pos)
        except UnicodeDecodeError:
            raise RawError(f"{path}: the header is not text") from None
        for need in ("plotname", "flags", "no. variables", "no. points"):
            if need not in fields:
                raise RawError(f"{path}: the header lacks '{need}'")
        try:
            nvar, npoint = int(fields["no. variables"]), int(fields["no. points"])
        except ValueError:
            raise RawError(f"{path}: the counts do not parse") from None
        if nvar != len(names) or nvar < 1 or npoint < 1:
            raise RawError(f"{path}: {nvar} variables and {npoint} points do not fit the header")
        is_complex = "complex" in fields["flags"].lower()
        width = 2 if is_complex else 1
        if fields["format"] == "binary":
            size = npoint * nvar * width * 8
            if pos + size > len(blob):
                raise RawError(f"{path}: the data block is truncated ({len(blob) - pos} of {size} bytes)")
            values = np.frombuffer(blob, dtype="<f8", count=npoint * nvar * width, offset=pos).copy()
            pos += size
            if is_complex:
                values = values.view(np.complex128)
            values = values.reshape(npoint, nvar)
        else:
            values, pos = _ascii_values(blob, pos, nvar, npoint, is_complex, path)
        if not np.all(np.isfinite(values)):
            raise RawError(f"{path}: the data hold values that are not finite")
        data = {name: values[:, index] for index, name in enumerate(names)}
        if not is_complex:
            scale = data[names[0]]
            if names[0] == "time" and np.any(np.diff(scale) <= 0):
                raise RawError(f"{path}: the time axis does not rise")
        plots.append(Plot(fields.get("title", ""), fields["plotname"], fields["flags"].lower(), names, data))
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _ascii_values(blob, pos, nvar, npoint, is_complex, path):
    lines = blob[pos:].decode("ascii", errors="replace").split("\n")
    values = np.zeros((npoint, nvar), dtype=complex if is_complex else float)
    row, used = 0, 0
    try:
        for point in range(npoint):
            for var in range(nvar):
                while not lines[used].strip():
                    used += 1
                words = lines[used].split()
                used += 1
                if var == 0:
                    if int(words[0]) != point:
                        raise ValueError
                    words = words[1:]
                text = words[0]
                if is_complex:
                    real, imag = text.split(",")
                    values[point, var] = complex(float(real), float(imag))
                else:
                    values[point, var] = float(text)
            row += 1
    except (IndexError, ValueError):
        raise RawError(f"{path}: the ascii data are cut short or garbled at point {row}") from None
    consumed = sum(len(line) + 1 for line in lines[:used])
    return values, pos + consumed


def plot(path, name=None, index=None):
    """One plot: by index, or the only/last one whose name starts with name (e.g. 'Transient')."""
    plots = read(path)
    if index is not None:
        if index >= len(plots):
            raise RawError(f"{path} holds {len(plots)} plots, not {index + 1}")
        return plots[index]
    found = [one for one in plots if name is None or one.name.lower().startswith(name.lower())]
    if not found:
        raise RawError(f"{path} has no plot named {name}")
    return found[-1]


def require_stop(plot_, stop, what="the run"):
    """R7: a run that ended early leaves a well-formed but short file; refuse it."""
    if plot_.names[0] != "time":
        raise RawError(f"{what}: the plot '{plot_.name}' has no time axis")
    last = float(plot_.scale[-1])
    if last < stop * (1 - 1e-6):
        raise RawError(f"{what} stopped at {last * 1e9:.4g} ns, before its stop time {stop * 1e9:.4g} ns")
