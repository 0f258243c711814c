"""Reader for ngspice raw files, binary and ascii, one or more plots."""

import numpy as np


class RawFileError(Exception):
    pass


class Plot:
    """One analysis in a raw file, with its vectors by name."""

    def __init__(self, title, name, flags, names, types, vectors):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.types = types
        self.vectors = vectors

    @property
    def is_complex(self):
        return "complex" in self.flags

    def key(self, name):
        """Stored name for NAME, ignoring case; 'out' also finds 'v(out)' and back."""
        wanted = name.strip().lower()
        lowered = {stored.lower(): stored for stored in self.names}
        candidates = [wanted, f"v({wanted})"]
        if wanted.startswith("v(") and wanted.endswith(")"):
            candidates.append(wanted[2:-1])
        for candidate in candidates:
            if candidate in lowered:
                return lowered[candidate]
        return None

    def __contains__(self, name):
        return self.key(name) is not None

    def __getitem__(self, name):
        stored = self.key(name)
        if stored is None:
            raise RawFileError(
                f"no vector '{name}' in plot '{self.name}' (has: {', '.join(self.names)})"
            )
        return self.vectors[stored]


def _header(data, position, path):
    """Parse header lines up to 'Binary:' or 'Values:'; return fields, variables, kind, new position."""
    fields = {}
    variables = []
    expected_variables = None
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if expected_variables is not None and len(variables) < expected_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise RawFileError(f"{path}: garbled variable line '{line}'")
            variables.append((parts[1], parts[2]))
            continue

        if line.strip() in ("Binary:", "Values:"):
            return fields, variables, line.strip()[:-1].lower(), position

        if ":" not in line:
            if not line.strip():
                continue
            raise RawFileError(f"{path}: garbled header line '{line}'")
        key, value = line.split(":", 1)
        key = key.strip().lower()
        fields[key] = value.strip()
        if key == "variables":
            try:
                expected_variables = int(fields["no. variables"])
            except (KeyError, ValueError):
                raise RawFileError(f"{path}: 'Variables:' without a valid 'No. Variables'")


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: missing or bad '{key}' field")
    if value <= 0:
        raise RawFileError(f"{path}: '{key}' is {value}, the plot is empty")
    return value


def _binary_values(data, position, points, width, is_complex, path):
    doubles = points * width * (2 if is_complex else 1)
    end = position + 8 * doubles
    if end > len(data):
        raise RawFileError(
            f"{path}: truncated binary data ({len(data) - position} of {8 * doubles} bytes)"
        )
    values = np.frombuffer(data, dtype="<f8", count=doubles, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, width), end


def _ascii_number(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: garbled value '{text}'")


def _ascii_values(data, position, points, width, is_complex, path):
    values = np.empty((points, width), dtype=complex if is_complex else float)
    for point in range(points):
        for column in range(width):
            while True:
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: truncated ascii data at point {point}")
                line = data[position:end].decode("latin-1")
                position = end + 1
                if line.strip():
                    break
            parts = line.split()
            if column == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise RawFileError(f"{path}: garbled data line '{line.strip()}' at point {point}")
                text = parts[1]
            else:
                if len(parts) != 1 or not line[:1].isspace():
                    raise RawFileError(f"{path}: garbled data line '{line.strip()}' at point {point}")
                text = parts[0]
            values[point, column] = _ascii_number(text, is_complex, path)
    return values, position


def read(path):
    """Read every plot in an ngspice raw file."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}")
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        if not data[position:].lstrip().startswith(b"Title:"):
            raise RawFileError(f"{path}: expected 'Title:' at byte {position}, the file is garbled")

        fields, variables, kind, position = _header(data, position, path)
        width = _count(fields, "no. variables", path)
        points = _count(fields, "no. points", path)
        if len(variables) != width:
            raise RawFileError(f"{path}: {len(variables)} variables listed, header says {width}")
        flags = fields.get("flags", "").lower().split()
        if "unpadded" in flags:
            raise RawFileError(f"{path}: unpadded plots are not supported")
        is_complex = "complex" in flags

        if kind == "binary":
            values, position = _binary_values(data, position, points, width, is_complex, path)
        else:
            values, position = _ascii_values(data, position, points, width, is_complex, path)

        names = [name for name, _ in variables]
        if len(set(name.lower() for name in names)) != len(names):
            raise RawFileError(f"{path}: repeated vector names in plot '{fields.get('plotname')}'")
        vectors = {name: values[:, column].copy() for column, name in enumerate(names)}
        types = {name: kind_name for name, kind_name in variables}
        plots.append(Plot(fields.get("title", ""), fields.get("plotname", ""), flags, names, types, vectors))

    return plots


def vectors(path, names, plot=None):
    """Return {name: array} for NAMES from one plot of the file.

    Without PLOT (an index or a plot name), exactly one plot must hold all NAMES.
    """
    plots = read(path)
    if plot is not None:
        if isinstance(plot, int):
            if not -len(plots) <= plot < len(plots):
                raise RawFileError(f"{path}: no plot {plot}, the file has {len(plots)}")
            chosen = plots[plot]
        else:
            matches = [one for one in plots if one.name.lower() == plot.lower()]
            if len(matches) != 1:
                raise RawFileError(f"{path}: {len(matches)} plots named '{plot}'")
            chosen = matches[0]
    else:
        matches = [one for one in plots if all(name in one for name in names)]
        if not matches:
            missing = [name for name in names if not any(name in one for one in plots)]
            held = "; ".join(f"{one.name}: {', '.join(one.names)}" for one in plots)
            if missing:
                raise RawFileError(f"{path}: no vector {', '.join(missing)} ({held})")
            raise RawFileError(f"{path}: no single plot holds {', '.join(names)} ({held})")
        if len(matches) > 1:
            raise RawFileError(f"{path}: {len(matches)} plots hold {', '.join(names)}, name one")
        chosen = matches[0]
    return {name: chosen[name] for name in names}
