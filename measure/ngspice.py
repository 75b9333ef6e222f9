# ------------------------------------------------------------------------------
# ngspice.py    Batch ngspice runs with log and output checks
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from .errors import SimulationError

# Whole words only, so figure names such as count_error in echo lines pass.
LOG_FAULTS = (
    re.compile(r"\berrors?\b", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"\btimestep too small\b", re.IGNORECASE),
    # d_cosim reports a library that it cannot load as a message and runs on with its
    # outputs stuck at their reset value
    re.compile(r"\bfailed to load\b", re.IGNORECASE),
)

# When gmin and source stepping both fail, ngspice runs a short transient and takes its
# end as the operating point. It logs that only as a warning and two notes, and the end
# state need not be a DC solution. A failed gmin stepping alone is no fault, because
# source stepping can still converge.
OPERATING_POINT_FAULTS = (
    re.compile(r"\bsource stepping failed\b", re.IGNORECASE),
    re.compile(r"\btransient op (started|finished)\b", re.IGNORECASE),
)

UIC = re.compile(r"^\s*\.?tran\b.*\buic\b", re.IGNORECASE | re.MULTILINE)


def log_faults(log, operating_point=True):
    """Lines of an ngspice log that report an error, an abort or a timestep fault.

    With operating_point set, lines that show the operating point fell back to
    a transient are reported too.
    """
    patterns = LOG_FAULTS + (OPERATING_POINT_FAULTS if operating_point else ())
    return [line.strip() for line in log.splitlines()
            if any(pattern.search(line) for pattern in patterns)]


def asks_operating_point(deck):
    """False when the deck's transient line has uic, which skips the operating point."""
    joined = re.sub(r"\n\s*\+", " ", deck)
    return UIC.search(joined) is None


def run_ngspice(deck, folder, name="run", outputs=(), program="ngspice"):
    """Write deck to folder/name.sp, run 'ngspice -b' in folder and return the log.

    The log is also kept as folder/name.log. outputs are files, relative to
    folder, that the run must leave non-empty. A deck whose tran line lacks
    uic fails when its operating point fell back to a transient. There is no
    time-out.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")

    # Outputs of an earlier run in this folder are removed first, to avoid
    # passing a run that wrote nothing on stale data.
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    # run
    try:
        completed = subprocess.run([program, "-b", deck_path.name], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   check=False)
    except FileNotFoundError:
        raise SimulationError(f"{deck_path}: program '{program}' not found") from None
    log = completed.stdout.decode("utf-8", errors="replace")
    log_path.write_text(log)

    # checks
    if completed.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with code "
                              f"{completed.returncode} (log in {log_path})")
    faults = log_faults(log, asks_operating_point(deck))
    if faults:
        more = f" and {len(faults) - 1} more" if len(faults) > 1 else ""
        raise SimulationError(f"{deck_path}: log reports '{faults[0]}'{more} "
                              f"(log in {log_path})")
    for output in outputs:
        target = folder / output
        if not target.is_file():
            raise SimulationError(f"{deck_path}: output {target} is missing")
        if target.stat().st_size == 0:
            raise SimulationError(f"{deck_path}: output {target} is empty")
    return log
