# ------------------------------------------------------------------------------
# detector_bench.py    Deck, vernier sequence and decision of the detector
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from measure import (MeasureError, SimulationError, WaveformError, crossings,  # noqa: E402
                     held_value, least_magnitude, load_wrdata, nearest_crossing,
                     run_ngspice, search_near, settled_swing, value_at)
from measure.cpu import report_cpu  # noqa: E402

PS = 1e-12
PERIOD = 1e-9
EDGE = 100 * PS
STEP = 9.9 * PS
SWING = 0.4
READ_DELAY = 400 * PS
FULL_SWING = 0.9
MAX_STEP = 2 * PS

# first A edge, and how far the run goes past the next strobing edge after its last one
LEAD = 60 * PS
TAIL = 20 * PS

# least distance between the stop time and a source breakpoint
STOP_CLEARANCE = 5 * PS

# stop time off the grid of maximum steps, and the move of every edge and the stop time
# and the maximum step for the one rerun of a run that failed on a numerical fault
OFF_GRID = 0.37 * MAX_STEP
RETRY_SHIFT = 0.29 * PS
RETRY_STEP = 1 * PS

# hold window of an earlier cycle, used for its settled swing
HOLD_MARGIN = 100 * PS

# maximum steps of a supply ramp, each after a timestep failure of the one before
RAMP_STEPS = ("50p", "10p", "2p")

# threshold search: first bracket, widest bracket and resolution
# The first bracket holds the nominal threshold and about two sigma of mismatch, so
# most searches take eight runs, and the rest one more and a step.
REACH = 3.2 * PS
LIMIT = 16 * PS
RESOLUTION = 0.1 * PS

CELLS = ("detector",)

# the bench's own bias and the pad load of the detector that shares each pad, taken from
# cells/ where the sign-off netlist of a drawn detector alone lacks them
SURROUNDINGS = ("bias", "lvc")
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# slave outputs, strobe pulse and gain2 outputs are ports inside the detector,
# so ngspice names them after the detector's nets
PADS = ("v(a)", "v(b)")
LATCH = ("v(xdet.qp)", "v(xdet.qn)")
PULSE = ("v(xdet.stp)", "v(xdet.stn)")
GAIN = ("v(xdet.g2p)", "v(xdet.g2n)")


def vernier(skew, sense=1):
    """Skews of the three strobed cycles that end with a decision at skew.

    The earlier cycles lie one and two steps above skew, as in operation, or below it
    for a sense of -1, which makes the last decision a change from 0.
    """
    return (skew + 2 * sense * STEP, skew + sense * STEP, skew)


# ------------------------------------------------------------------------------
# Pad waveforms
# ------------------------------------------------------------------------------

def corners(edges, period):
    """Times of the ramp corners of a 50 % duty clock with rising 50 % crossings at edges."""
    times = []
    for edge in edges:
        times += [edge - EDGE / 2, edge + EDGE / 2,
                  edge + period / 2 - EDGE / 2, edge + period / 2 + EDGE / 2]
    return times


def clock(edges, period, swing):
    """PWL points of that clock, swinging about VTH."""
    low = f"{{vdd-0.5-{swing / 2:.6g}}}"
    high = f"{{vdd-0.5+{swing / 2:.6g}}}"
    levels = [low] + [low, high, high, low] * len(edges)
    times = [0.0] + corners(edges, period)
    return " ".join(f"{time:.6e} {level}" for time, level in zip(times, levels))


def stop_time(earliest, breakpoints):
    """First instant from earliest that keeps clear of every source breakpoint.

    A breakpoint within a few femtoseconds of the stop time makes ngspice fail
    with a timestep too small at the last point, so the stop is moved past it.
    Steps of the maximum size can also land a few yoctoseconds short of a stop time
    on their grid, which runs from time zero (8 of 30 samples at tt stopped at
    3.080 ns, and the same run passed with its stop at 3.08029 ns and failed at
    3.081 ns), so the stop is moved off that grid by a share of a step.
    """
    end = earliest
    for point in sorted(breakpoints):
        if abs(point - end) < STOP_CLEARANCE:
            end = point + STOP_CLEARANCE
    steps = end / MAX_STEP
    if abs(steps - round(steps)) < 0.2:
        end += OFF_GRID
    return float(f"{end:.6e}")


# ------------------------------------------------------------------------------
# One transient run
# ------------------------------------------------------------------------------

class Run:
    """Waveforms of one run, with its strobing edges found at the pins."""

    def __init__(self, time, waves, skews, edges_a, edges_b, period, level, slew=SWING / EDGE):
        self.time = time
        self.waves = waves
        self.skews = skews
        self.period = period
        self.slew = slew
        self.difference = waves[LATCH[0]] - waves[LATCH[1]]

        self.edges_a = [nearest_crossing(time, waves["v(a)"], level, edge, "rising", name="pad A")
                        for edge in edges_a]
        self.strobes = [nearest_crossing(time, waves["v(b)"], level, edge, "rising", name="pad B")
                        for edge in edges_b]
        self.pin_skews = [b - a for a, b in zip(self.edges_a, self.strobes)]

    @property
    def pin_offset(self):
        """Skew at the pins minus skew at the sources, last cycle."""
        return self.pin_skews[-1] - self.skews[-1]

    def next_strobe(self, cycle=-1):
        """Strobing edge after a cycle, one period on for the last cycle."""
        cycle %= len(self.strobes)
        if cycle + 1 < len(self.strobes):
            return self.strobes[cycle + 1]
        return self.strobes[cycle] + self.period

    def read(self, cycle=-1):
        """Held QP-QN of a cycle, the value of least magnitude from READ_DELAY after
        its strobing edge to the next one. A sign change there raises MeasureError."""
        window = (self.strobes[cycle] + READ_DELAY, self.next_strobe(cycle))
        return held_value(self.time, self.difference, window)

    def decision(self, cycle=-1):
        return int(self.read(cycle) > 0.0)

    def hold_dip(self, cycle=-1):
        """Least |QP-QN| over a whole cycle, strobing edge to the next, that decided
        like the cycle before it."""
        cycle %= len(self.strobes)
        if cycle == 0:
            raise MeasureError("the first cycle has no earlier decision to hold")
        if self.decision(cycle) != self.decision(cycle - 1):
            raise MeasureError(f"cycle {cycle + 1} decided unlike cycle {cycle}, so its "
                               f"output does not hold")
        window = (self.strobes[cycle], self.next_strobe(cycle))
        return least_magnitude(self.time, self.difference, window)

    def pulse_start(self, cycle=-1):
        """Rising zero crossing of STP-STN after a strobing edge."""
        if PULSE[0] not in self.waves:
            raise MeasureError("the strobe pulse was not saved in this run")
        start = self.strobes[cycle]
        return crossings(self.time, self.pulse_wave(), 0.0, "rising",
                         (start, start + self.period / 2), name="STP-STN")[0]

    def pulse(self, cycle=-1):
        """Rising and falling zero crossings of STP-STN after a strobing edge."""
        rise = self.pulse_start(cycle)
        fall = crossings(self.time, self.pulse_wave(), 0.0, "falling", (rise, rise + self.period),
                         name="STP-STN")[0]
        return rise, fall

    def pulse_wave(self):
        return self.waves[PULSE[0]] - self.waves[PULSE[1]]

    def hold_swing(self, cycle):
        """Settled |QP-QN| of a cycle before the last, from its pulse end to the next edge."""
        window = (self.pulse(cycle)[1] + HOLD_MARGIN, self.strobes[cycle + 1])
        if window[1] <= window[0]:
            raise MeasureError(f"cycle {cycle + 1} has no hold window left after its pulse")
        return settled_swing(self.time, *(self.waves[name] for name in LATCH), window)

    def swing_ratio(self, cycle=-1):
        """Held |QP-QN| over the settled swing of the same sign.

        The swing comes from the latest earlier cycle that decided the same
        way, else from the latest earlier cycle.
        """
        cycle %= len(self.strobes)
        if cycle == 0:
            raise MeasureError("the first cycle has no earlier cycle to give its settled swing")
        read = self.read(cycle)
        earlier = list(range(cycle - 1, -1, -1))
        alike = [index for index in earlier if self.decision(index) == int(read > 0.0)]
        return abs(read) / self.hold_swing((alike or earlier)[0])

    def gain_sample(self, cycle=-1):
        """Held input difference of a cycle and gain2's QP-QN at its rising strobe pulse.

        The input difference is the skew at the pins times the edges' slew rate, the
        difference that the pads hold while both slew. The pads themselves are no
        measure at the pulse, which at the slow corners starts after both edges end.
        """
        instant = self.pulse_start(cycle)
        held = self.pin_skews[cycle] * self.slew
        gain = value_at(self.time, self.waves[GAIN[0]] - self.waves[GAIN[1]], instant, "G2P-G2N")
        return held, gain


def hold_dip_min(runs):
    """Least hold dip of the last cycle over the runs whose last two cycles decided alike."""
    dips = [run.hold_dip() for run in runs if run.decision(-1) == run.decision(-2)]
    if not dips:
        raise MeasureError("no run decided alike in its last two cycles, so no hold dip")
    return min(dips)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def last_values(raw):
    """Node voltages at the last point of an ASCII rawfile."""
    try:
        head, body = raw.split("Values:\n", 1)
        names = []
        listing = head.split("Variables:\n", 1)[1]
        for line in listing.splitlines():
            fields = line.split()
            if len(fields) >= 3:
                names.append(fields[1])
        count = int(re.search(r"(?m)^No\. Points:\s*(\d+)", head).group(1))
        tokens = body.split()
        if len(tokens) != count * (len(names) + 1):
            raise MeasureError("the rawfile is cut short")
        last = [float(token) for token in tokens[-len(names):]]
    except (IndexError, ValueError, AttributeError):
        raise MeasureError("the rawfile is not an ASCII rawfile") from None
    values = {}
    for name, value in zip(names, last):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node != "time" and "#" not in node and not node.startswith("i("):
            values[node] = value
    if not values:
        raise MeasureError("the rawfile holds no node voltage")
    return values


def detector_is_extracted(netlist):
    """True when the detector of a sign-off netlist is the extracted one, not the schematic.

    The schematic detector only instantiates the leaf cells. The extracted one holds the
    devices themselves and the wiring capacitors that Magic writes as C elements, which a
    flat netlist without parasitics lacks. The detector comes from the sign-off netlist
    alone: a second definition from cells/ would silently replace the extracted one.
    """
    body = re.search(r"(?ims)^\s*\.subckt\s+detector\b(.*?)^\s*\.ends", netlist)
    if not body:
        raise MeasureError("the netlist holds no detector")
    instances = re.findall(r"(?im)^\s*x\S*\s.*?\b(lvc|gain1|gain2|strobe|latch|cml2cmos)\s*$",
                           body.group(1))
    capacitors = re.findall(r"(?im)^\s*c\S*\s+\S+\s+\S+\s+\S+", body.group(1))
    return bool(capacitors) and not instances


def numerical_fault(error, log_path):
    """True for a fault of the time steps, not of the circuit, which a shifted run avoids.

    ngspice can stop with a timestep too small where a step lands a few yoctoseconds
    short of a breakpoint or of the stop time (8 of 30 samples at tt in one CI run, at
    3.08 ns), and at 2 ps steps it once wrote one time point twice at a breakpoint. One
    sample at ss_hot failed at 2 ps steps on a strobing edge with the edges moved too,
    and passed at 1 ps steps.
    """
    if isinstance(error, WaveformError):
        return "time does not increase" in str(error)
    if not isinstance(error, SimulationError):
        return False
    try:
        log = Path(log_path).read_text(errors="replace")
    except OSError:
        return False
    return "timestep too small" in log.lower()


def run_retried(deck, folder, name, output, probes, repeated, min_points=100,
                steps=(MAX_STEP, RETRY_STEP)):
    """Run a transient deck and read its wrdata output, once more after a numerical fault.

    deck(shift, step) returns (text, end, extra) for a run moved shift later at maximum
    steps of step. The first run takes no shift and the first of steps, the rerun
    RETRY_SHIFT and the second. repeated(text) is called once for the rerun, with a
    line for the journal. Returns (time, waves, extra) of the run that passed.
    """
    path = Path(folder) / output
    for shift, step in zip((0.0, RETRY_SHIFT), steps):
        text, end, extra = deck(shift, step)
        try:
            run_ngspice(text, folder, name, outputs=[output])
            time, waves = load_wrdata(path, probes, min_points=min_points, span=(0.0, end))
            break
        except (SimulationError, WaveformError) as error:
            if shift or not numerical_fault(error, Path(folder) / f"{name}.log"):
                raise
            repeated(f"{name}: {str(error).splitlines()[0][:80]}, run again "
                     f"{RETRY_SHIFT / PS:.2f} ps later at {steps[1] / PS:g} ps steps")
    path.unlink()
    return time, waves, extra


def run_ramp(deck, folder, name, outputs, repeated):
    """Run a supply-ramp deck, deck(step) for its maximum step, with a finer step after a
    timestep failure. repeated(text) is called once for every rerun.

    About one mismatch sample in 30 stops with a timestep too small within the first
    100 ps of a ramp at 50 ps steps, while the same sample ramps at 10 ps steps. The
    model's clock block with the junction-area fault stopped at 10 ps steps too, on a
    NaN in an HBT's temperature at 10 ps, and ramped at 2 ps steps.
    """
    for step in RAMP_STEPS:
        try:
            return run_ngspice(deck(step), folder, name, outputs=outputs)
        except SimulationError:
            log = (Path(folder) / f"{name}.log").read_text(errors="replace")
            if step == RAMP_STEPS[-1] or "timestep too small" not in log.lower():
                raise
            repeated(f"{name}: timestep too small at {step} steps, ramp run again")
    raise MeasureError("no ramp step is given")


def write_start_values(raw, path, statement):
    """Write the last node voltages of an ASCII rawfile as statement lines (.ic or .nodeset)
    to path, remove the rawfile and return the number of nodes."""
    values = last_values(Path(raw).read_text())
    Path(raw).unlink()
    Path(path).write_text("".join(f"{statement} v({node})={value:.6g}\n"
                                  for node, value in values.items()))
    return len(values)


class Bench:
    """One detector bench at one corner and sample, run from the signoff environment."""

    def __init__(self, name):
        self.name = name
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
            self.seed = os.environ.get("SIGNOFF_SEED", "")
            pdk = os.environ["PDK_ROOT"]
        except KeyError as error:
            raise MeasureError(f"environment variable {error.args[0]} is not set") from None
        self.level = self.vdd - 0.5
        self.stdcell = os.path.join(pdk, STDCELL)
        self.runs = 0
        self.reruns = 0
        self.start_values = None
        self.journal = self.folder / f"{name}.journal"
        self.journal.write_text(f"{name} at {self.corner} seed {self.seed or '-'}\n")
        self.check_netlist()

    def check_netlist(self):
        try:
            text = Path(self.netlist).read_text()
        except OSError as error:
            raise MeasureError(f"{self.netlist}: {error.strerror}") from None
        found = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
        missing = [cell for cell in CELLS if cell not in found]
        if missing:
            raise MeasureError(f"{self.netlist} lacks the cells {', '.join(missing)}")
        self.extracted = detector_is_extracted(text)
        self.surroundings = "".join(f".include {ROOT}/cells/{cell}.spice\n"
                                    for cell in SURROUNDINGS if cell not in found)

    def note(self, text):
        with self.journal.open("a") as journal:
            journal.write(text + "\n")

    def repeated(self, text):
        """Count a run repeated after a numerical fault, and journal it."""
        self.reruns += 1
        self.note(text)

    # deck

    def circuit(self, title, source_a, source_b, noisy=True):
        """Detector, bias and loads, with the two pad source lines given."""
        option = "" if noisy else " noisy=0"
        return f"""{title}
.include {self.header}
.include {self.netlist}
{self.surroundings}.include {self.stdcell}

* supplies and bias
vcc     vcc    0      {{vdd}}
vddl    vddl   0      {{vddl}}
vth     vth    0      {{vdd-0.5}}
ibias   vcc    ib     100u
xbias   ib     vbn    vr     vmid   vcc    0      bias

* pads through 50 ohm
{source_a}
{source_b}
rsa     sa     a      50{option}
rsb     sb     b      50{option}

* detector and its loads
xdet    a      b      vth    q      vbn    vr     vmid   vcc    vddl   0      detector
xpad    a      b      padal  padbl  vbn    vmid   vcc    0      lvc
xflop   ffq    ffqn   vddl   q      vddl   vddl   0      sg13g2_dfrbp_1
"""

    def deck(self, title, skews, period, swing_a, swing_b, probes, stop, output, shift=0.0,
             step=MAX_STEP):
        start = LEAD + shift + max(0.0, -min(skews))
        edges_a = [start + index * period for index in range(len(skews))]
        edges_b = [edge + skew for edge, skew in zip(edges_a, skews)]
        source_a = f"va      sa     0      pwl({clock(edges_a, period, swing_a)})"
        source_b = f"vb      sb     0      pwl({clock(edges_b, period, swing_b)})"
        names = " ".join(probes)
        end = stop_time(edges_b[-1] + stop, corners(edges_a, period) + corners(edges_b, period))
        # ngspice -b runs the .tran line again after the control block unless it quits
        text = self.circuit(title, source_a, source_b) + f"""
.option method=gear reltol=1e-4 num_threads=1 klu
.tran {step:.3g} {end:.6e} 0 {step:.3g}

.control
save {names}
set wr_singlescale
set wr_vecnames
run
wrdata {output} {names}
quit
.endc
.end
"""
        return text, edges_a, edges_b, end

    def run(self, skews, period=PERIOD, swing_a=SWING, swing_b=SWING, probes=LATCH + PULSE,
            stop=None, label=""):
        """Simulate clocks whose strobed cycles have the given skews (s).

        By default the run ends TAIL after the next strobing edge that would
        follow the last cycle, so that the last cycle holds for a whole period.
        """
        if stop is None:
            stop = period + TAIL
        self.runs += 1
        name = f"run{self.runs:02d}"
        output = f"{name}.txt"
        probes = PADS + tuple(probe for probe in probes if probe not in PADS)
        title = f"{self.name} {name} {label}".strip()
        if self.start_values is None:
            low = f"dc {{vdd-0.5-{swing_a / 2:.4g}}}"
            circuit = self.circuit(f"{self.name} start", f"va      sa     0      {low}",
                                   f"vb      sb     0      {low}")
            self.start_values = self.start_nodesets(circuit, "start", ".ic")

        def deck(shift, step):
            text, edges_a, edges_b, end = self.deck(title, skews, period, swing_a, swing_b,
                                                    probes, stop, output, shift, step)
            return self.with_nodesets(text, self.start_values), end, (edges_a, edges_b)

        time, waves, (edges_a, edges_b) = run_retried(deck, self.folder, name, output, probes,
                                                      self.repeated)
        result = Run(time, waves, list(skews), edges_a, edges_b, period, self.level,
                     slew=0.5 * (swing_a + swing_b) / EDGE)
        line = f"{name}  {label:<24s}  skews " + " ".join(f"{skew / PS:+9.4f}" for skew in skews)
        try:
            held = result.read()
        except MeasureError as error:
            self.note(f"{line} ps  {error}")
            raise MeasureError(f"{name} ({label}): {error}") from None
        self.note(f"{line} ps  QP-QN {held:+.4f} V")
        return result

    def with_nodesets(self, text, path):
        """The deck with the nodeset file included right after the cells."""
        include = f".include {self.netlist}\n"
        if include not in text:
            raise MeasureError("the deck does not include the cell netlist")
        return text.replace(include, f"{include}.include {path}\n", 1)

    def start_nodesets(self, circuit, name, statement=".nodeset"):
        """Start values for the given circuit from the end of a supply ramp.

        Some corners and mismatch samples find no operating point from the solver's own
        start values, rshunt notwithstanding, and nodesets from the ramp still failed 2 of
        30 samples at ss_hot. The transient runs take the values as .ic, which holds every
        node there while the operating point is solved and releases it at the start. The
        ramp runs for 30 ns, because at 10 ns VBN was still 3 % low at ss_hot.
        """
        ramp = circuit.replace("vcc     vcc    0      {vdd}\n",
                               "vcc     vcc    0      pwl(0 0 2n {vdd})\n", 1)
        if ramp == circuit:
            raise MeasureError("the circuit has no VCC source to ramp")
        raw = f"{name}.raw"
        run_ramp(lambda step: ramp + f""".ic v(vbn)=1.05
.option method=gear reltol=1e-3
.control
tran {step} 30n uic
set filetype=ascii
write {raw}
.endc
.end
""", self.folder, name, [raw], self.repeated)
        path = self.folder / f"{name}.inc"
        count = write_start_values(self.folder / raw, path, statement)
        self.note(f"{name}: {count} nodesets from a supply ramp")
        return path

    # vernier decision and threshold

    def threshold(self, center=0.0, reach=REACH, limit=LIMIT, resolution=RESOLUTION,
                  label="threshold", sense=1, **conditions):
        """Threshold search with the vernier sequence; returns a Threshold."""
        runs = {}

        def decide(skew):
            run = self.run(vernier(skew, sense), label=f"{label} {skew / PS:+.4f} ps", **conditions)
            runs[skew] = run
            return run.decision()

        search = search_near(decide, center, reach, limit, resolution)
        return Threshold(search, runs)


class Threshold:
    """Finished threshold search, with its runs keyed by source skew."""

    def __init__(self, search, runs):
        self.search = search
        self.runs = runs
        self.low = runs[search.low]
        self.high = runs[search.high]

    @property
    def value(self):
        """Threshold at the pins (s): the midpoint, moved by the measured pin offset."""
        offset = 0.5 * (self.low.pin_offset + self.high.pin_offset)
        return self.search.estimate + offset

    @property
    def resolution(self):
        return self.search.width

    def near(self, distance):
        """Runs within distance (s) of the threshold, by source skew."""
        return [run for skew, run in sorted(self.runs.items())
                if abs(skew - self.search.estimate) <= distance]


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def main(name, measure):
    """Run measure(bench) and turn every measurement fault into a non-zero exit."""
    try:
        bench = Bench(name)
        figure("detector_extracted", int(bench.extracted), 0)
        try:
            measure(bench)
        finally:
            figure("reruns", bench.reruns, 0)
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
    finally:
        report_cpu()


if __name__ == "__main__":
    sys.exit("detector_bench.py is a module of the detector benches")
