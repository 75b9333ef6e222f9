# ------------------------------------------------------------------------------
# waves.py    Checked reading of ngspice wrdata files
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
