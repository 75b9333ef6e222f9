# ------------------------------------------------------------------------------
# cpu.py    CPU time of a bench and its simulators
# ------------------------------------------------------------------------------
import resource


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_cpu():
    """Print the CPU time as a comment line, which doc/cpu.py adds up over a run."""
    print(f"# cpu {cpu_seconds():.1f} s", flush=True)
