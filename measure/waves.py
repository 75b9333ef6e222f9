# ------------------------------------------------------------------------------
# waves.py    Checked reading of ngspice wrdata files and rawfiles
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from .errors import WaveformError

# Time values are printed with 9 significant digits, so a requested span is
# allowed this relative slack at its ends.
SPAN_TOLERANCE = 1e-7


def _fold(name):
    return "".join(name.split()).lower()


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load_wrdata(path, names, min_points=2, span=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    names are the vectors given to wrdata, in order (compared without case or
    blanks). span is an optional (start, stop) in seconds that the time column
    must cover. Returns (time, columns), with columns keyed by the requested
    names. Every fault raises WaveformError naming the file.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")

    def fault(message):
        return WaveformError(f"{path}: {message}")

    # raw text
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise fault("file not found") from None
    except UnicodeDecodeError:
        raise fault("not a text file (bytes outside ASCII)") from None
    except OSError as error:
        raise fault(f"cannot be read ({error.strerror})") from None

    if not text.strip():
        raise fault("empty file")
    if not text.endswith("\n"):
        raise fault("last row is cut short (file does not end with a newline)")
    lines = text[:-1].split("\n")

    # header
    header = lines[0].split()
    expected = ["time"] + names
    if header and _is_number(header[0]):
        raise fault("no header of vector names (wrdata needs 'set wr_vecnames')")
    if [_fold(name) for name in header] != [_fold(name) for name in expected]:
        hint = ""
        if [_fold(name) for name in header].count("time") > 1:
            hint = " (one time column per vector, so 'set wr_singlescale' is missing)"
        raise fault(f"header '{' '.join(header)}' does not match the requested "
                    f"'{' '.join(expected)}'{hint}")

    # rows
    width = len(expected)
    data = np.empty((len(lines) - 1, width))
    for row, line in enumerate(lines[1:]):
        number = row + 2
        fields = line.split()
        if not fields:
            raise fault(f"line {number} is blank")
        if len(fields) != width:
            raise fault(f"line {number} has {len(fields)} fields, {width} expected")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise fault(f"line {number} holds a field that is not a number: "
                        f"'{line.strip()}'") from None

    # values
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise fault(f"line {row + 2} has a value that is not finite in column "
                    f"'{expected[column]}' ({data[row, column]})")

    time = data[:, 0]
    step = np.flatnonzero(np.diff(time) <= 0.0)
    if step.size:
        row = step[0] + 1
        raise fault(f"time does not increase at line {row + 2} "
                    f"({time[row - 1]:.9e} s, then {time[row]:.9e} s)")

    if len(time) < min_points:
        raise fault(f"{len(time)} points, at least {min_points} needed")

    if span is not None:
        start, stop = span
        slack = SPAN_TOLERANCE * max(abs(start), abs(stop))
        if time[0] > start + slack or time[-1] < stop - slack:
            raise fault(f"time runs from {time[0]:.6e} s to {time[-1]:.6e} s, "
                        f"which does not cover {start:.6e} s to {stop:.6e} s")

    columns = {name: data[:, index + 1].copy() for index, name in enumerate(names)}
    return time.copy(), columns


# ------------------------------------------------------------------------------
# Binary rawfiles
# ------------------------------------------------------------------------------

RAW_DATA = b"\nBinary:\n"


def _raw_header(lines, fault):
    """Header fields and the (index, name, type) of each variable."""
    fields, variables = {}, []
    listing = False
    for line in lines:
        if listing and line[:1].isspace():
            variables.append(line.split())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise fault(f"header line '{line}' does not parse")
        listing = key == "Variables"
        fields[key] = value.strip()

    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except KeyError as missing:
        raise fault(f"header has no '{missing.args[0]}' field") from None
    except ValueError:
        raise fault(f"header counts '{fields['No. Variables']}' and "
                    f"'{fields['No. Points']}' are not whole numbers") from None
    if "complex" in fields.get("Flags", "").lower():
        raise fault("complex data, only real data is read")
    if len(variables) != count:
        raise fault(f"{len(variables)} variables listed, {count} expected")
    for position, variable in enumerate(variables):
        if len(variable) < 3 or variable[0] != str(position):
            raise fault(f"variable line '{' '.join(variable)}' does not parse")
    if not variables or variables[0][1].lower() != "time":
        raise fault("first variable is not time")
    return count, points, [variable[1] for variable in variables]


def load_rawfile(path, names=None, min_points=2):
    """Read the first plot of an ngspice binary rawfile of real data.

    names are the vectors to return (compared without case or blanks), or
    None for every vector after time. Returns (time, columns), with columns
    keyed by the requested names, or by the rawfile's names when names is
    None. Every fault raises WaveformError naming the file.
    """
    path = Path(path)

    def fault(message):
        return WaveformError(f"{path}: {message}")

    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise fault("file not found") from None
    except OSError as error:
        raise fault(f"cannot be read ({error.strerror})") from None

    # header
    marker = data.find(RAW_DATA)
    if marker < 0:
        hint = " (an ASCII rawfile, so 'set filetype=binary' is missing)" \
            if b"\nValues:\n" in data else ""
        raise fault(f"no 'Binary:' line{hint}")
    lines = data[:marker].decode("latin-1").split("\n")
    count, points, variables = _raw_header(lines, fault)

    # values, one point after another with time first
    start = marker + len(RAW_DATA)
    size = count * points * 8
    if len(data) - start < size:
        raise fault(f"data cut short ({len(data) - start} bytes, {size} expected "
                    f"for {points} points of {count} variables)")
    table = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
    table = np.ascontiguousarray(table.reshape(points, count).T)

    # requested vectors
    index = {_fold(name): number for number, name in enumerate(variables)}
    if names is None:
        names = variables[1:]
    names = list(names)
    missing = [name for name in names if _fold(name) not in index]
    if missing:
        raise fault(f"no vector {', '.join(missing)}")
    columns = {name: table[index[_fold(name)]] for name in names}

    # checks
    time = table[0]
    if points < min_points:
        raise fault(f"{points} points, at least {min_points} needed")
    step = np.flatnonzero(np.diff(time) <= 0.0)
    if step.size:
        point = step[0] + 1
        raise fault(f"time does not increase at point {point} "
                    f"({time[point - 1]:.9e} s, then {time[point]:.9e} s)")
    for name, column in columns.items():
        if not np.isfinite(column).all():
            raise fault(f"vector '{name}' has a value that is not finite")
    return time, columns
