import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.runlog import NUMBER  # noqa: E402
from measure.trip import TripError, find_trip, settled_at, trim_span, worst_magnitude  # noqa: E402

CLOCK = 100e-9
MAX_STEP = 1e-9
SEARCH_START = 15  # the first search clock; CAL_DONE rises near clock 14 and must have risen by then
GAIN_STEP = 1e-3
# A large step and then a small one of the other sign, each held one clock, as a trim step lands
# 50 ns before the latch decides.
SETTLING_STEPS = ((-16e-3, 0.3e-3), (16e-3, -0.3e-3))
COLUMN_ENDS = (0.0, 0.65)

# Each search first bisects a window that holds every healthy comparator, and falls back to a wide
# one only when the trip lies outside it, so a failing seed still prints its figure.
# A window is (below, above, steps) about the centre. A span window is (nearest, farthest, steps)
# away from the mid-code trip, upwards for code 0 and downwards for code 63.
RESIDUAL = ((6e-3, 6e-3, 10), (40e-3, 40e-3, 13))
PRETRIM = ((120e-3, 120e-3, 11),)
SPAN = ((12e-3, 72e-3, 10), (0.0, 120e-3, 12))

# The bias counts as settled when the one-clock mean of each of these voltages stays within
# BIAS_TOLERANCE of that mean at the last decision of the search. The common source follows the
# column, which both inputs share during calibration and which can drift for a few clocks more at
# slow_cold, so the pair's bias is taken as its source-gate voltage.
BIAS_NODES = {"tail": "v(vdd)-v(xcmp.xcore.pb)", "trim": "v(vdd)-v(xcmp.itrim)", "mirror": "v(ib_cmp)",
              "pair": "v(xcmp.xcore.cs)-v(col)", "load_gate": "v(xcmp.xcore.cmg)"}

# The bit-0 line charges from its single unit alone, so it settles last of the trim array's lines.
# Every code change kicks it through the switch gates, so it is judged against its mean at the
# first decision, before the code first changes.
LINE_NODES = {"bit0_line": "v(vdd)-v(xcmp.xtrim.d0)"}
BIAS_TOLERANCE = 1e-3

# The pair's saturation voltage is taken as 5 kT/q from node voltages, which extraction keeps. With
# the 24-unit tail BSIM's own vdsat for the pair lies higher, about 60 mV higher at fast_hot's reset
# level, so the margins printed here are upper figures.
SATURATION_THERMALS = 5
BOLTZMANN_OVER_Q = 8.617333e-5

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters", re.M)


class BenchError(Exception):
    pass


class Session:
    """One ngspice process in pipe mode: one circuit, one mismatch draw, one transient that stops and resumes."""

    def __init__(self, deck, log):
        self.folder = deck.parent
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.started = False
        self.now = 0.0
        self.command("echo loaded")

    def command(self, text):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise BenchError(f"ngspice ended during: {text.splitlines()[0]}")
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        if found := ERROR.search(output):
            raise BenchError(f"ngspice: {found.string[found.start():].splitlines()[0].strip()}")
        return output

    def run_to(self, time):
        """Advance the transient to just past time."""
        if time <= self.now:
            raise BenchError(f"the transient is at {self.now:.4g} s, past {time:.4g} s")
        start = "resume" if self.started else f"tran {MAX_STEP:.3g} 100u"
        output = self.command(f"delete all\nstop when time > {time:.6e}\n{start}")
        if "interrupted" not in output:
            raise BenchError(f"the transient did not stop at {time:.4g} s")
        self.started = True
        self.now = time

    def set(self, **levels):
        self.command("\n".join(f"alter {name} dc={value:.9g}" for name, value in levels.items()))

    def values(self, **expressions):
        """The present value of each expression, by name."""
        lines = [f"let probe_{name} = {expression}" for name, expression in expressions.items()]
        lines.append("let last_index = length(time) - 1")
        for name, expression in expressions.items():
            lines.append(f"print probe_{name}[last_index]")
        output = self.command("\n".join(lines))
        found = {}
        for name in expressions:
            match = re.search(rf"^probe_{name}\[last_index\]\s*=\s*({NUMBER})\s*$", output, re.M)
            if not match:
                raise BenchError(f"no value of {name} in ngspice's answer")
            found[name] = float(match[1])
        return found

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass  # ngspice has ended already, and the error that ended it is reported instead
        self.process.wait()
        self.log.close()


class Comparator:
    """Decisions one clock each, the ramp level and the forced code set just before the clock edge."""

    def __init__(self, session, vdd, temperature):
        self.session = session
        self.vdd = vdd
        self.saturation = SATURATION_THERMALS * BOLTZMANN_OVER_Q * (temperature + 273.15)
        self.clock = SEARCH_START
        self.columns = []

    def code(self, code=None):
        """Force a code with ROUND and CAL low, or hand the trim back to cal_sar (None)."""
        if code is None:
            self.session.set(vsel=0)
            return
        bits = {f"vc{bit}": (code >> bit) & 1 for bit in range(6)}
        self.session.set(vsel=1, vcr=0, vcc=0, **bits)

    def decide(self, level, probe=False, hold=False):
        """DOUT of one clock with the ramp at level, True when the column is above the ramp. With hold,
        the level is held one clock before the deciding one."""
        self.session.set(vramp=level)
        if hold:
            self.session.run_to((self.clock + 0.98) * CLOCK)
            self.clock += 1
        found = {}
        if probe:
            self.session.run_to((self.clock + 0.48) * CLOCK)
            found = self.session.values(split="v(xcmp.outc) - v(xcmp.outr)",
                                        drain_c="v(xcmp.xcore.cs) - v(xcmp.outc)",
                                        drain_r="v(xcmp.xcore.cs) - v(xcmp.outr)")
        self.session.run_to((self.clock + 0.98) * CLOCK)
        self.clock += 1
        now = self.session.values(dout="v(dout)", doutb="v(doutb)", column="v(col)")
        self.columns.append(now["column"])
        if abs(now["dout"] - now["doutb"]) < 0.8 * self.vdd:
            raise BenchError(f"DOUT {now['dout']:.3f} V and DOUTB {now['doutb']:.3f} V are no decision at ramp {level:.6f} V")
        return (now["dout"] > now["doutb"], found) if probe else now["dout"] > now["doutb"]

    def offset(self, centre, windows):
        """The trip point less the column, by bisection in the first window about centre that holds it.

        The preamp keeps about 5 % of a step when the latch decides one clock later, which can turn
        the first decision at the centre and lock the search onto it, so each level is held for a
        clock before its decision."""
        for index, (below, above, steps) in enumerate(windows):
            self.columns = []
            try:
                trip = find_trip(lambda level: self.decide(level, hold=True), centre - below, centre + above, steps)
            except TripError:
                if index == len(windows) - 1:
                    raise
                continue
            return trip - sum(self.columns) / len(self.columns)

    def gain(self, column, offset):
        """Preamp gain and the pair's least saturation margin, from two clocks either side of the trip point."""
        _, low = self.decide(column + offset - GAIN_STEP, probe=True)
        _, high = self.decide(column + offset + GAIN_STEP, probe=True)
        gain = (high["split"] - low["split"]) / (2 * GAIN_STEP)
        margin = min(low["drain_c"], low["drain_r"], high["drain_c"], high["drain_r"]) - self.saturation
        return gain, margin

    def settling(self, trip):
        """Wrong decisions on the small step after the large one, either way round."""
        wrong = 0
        for large, small in SETTLING_STEPS:
            wrong += self.decide(trip + large) != (large < 0)
            wrong += self.decide(trip + small) != (small < 0)
        return wrong

    def column(self):
        """The column voltage now."""
        return self.session.values(column="v(col)")["column"]

    def wait_until(self, clock):
        """Advance to just before the rising edge of the given clock."""
        while self.clock < clock:
            self.session.run_to((self.clock + 0.98) * CLOCK)
            self.clock += 1


def write_deck(folder):
    template = (ROOT / "bench/offset_session.sp").read_text()
    deck = template.replace("@HEADER@", os.environ["SIGNOFF_HEADER"]).replace("@NETLIST@", os.environ["SIGNOFF_NETLIST"])
    deck = deck.replace("@ROOT@", str(ROOT))

    path = folder / "offset.sp"
    path.write_text(deck)
    return path


def measure(session, name, text):
    """One ngspice measure by name. A measure that fails stops the bench, so no old value is used."""
    output = session.command(f"meas tran {name} {text}")
    match = re.search(rf"^{name}\s*=\s*({NUMBER})", output, re.M)
    if not match:
        raise BenchError(f"the measure {name} ({text}) found nothing")
    return float(match[1])


def calibrate(session, vdd):
    """Power-up with cal_sar in the loop. Returns the clocks to CAL_DONE, the code, the column level,
    the time of the first decision and the time at which each bias voltage settled."""
    session.run_to((SEARCH_START - 0.02) * CLOCK)
    trace = session.values(done="v(cal_done)", column="v(col)", round="v(round)", cal="v(cal)",
                           **{f"bit{bit}": f"v(trim{bit})" for bit in range(6)})
    if trace["done"] < vdd / 2:
        raise BenchError(f"CAL_DONE is still low at {session.now * 1e6:.2f} us")
    if trace["round"] > vdd / 2 or trace["cal"] > vdd / 2:
        raise BenchError("ROUND or CAL is still high after CAL_DONE")
    code = sum(1 << bit for bit in range(6) if trace[f"bit{bit}"] > vdd / 2)
    done = measure(session, "t_done", f"when v(cal_done)={vdd / 2:.6g} rise=1")

    # BIAS SETTLING AGAINST THE FIRST DECISION
    # The latch takes the top bit on the falling clock edge before trim4 is first set, and the last
    # bit on the falling edge before CAL_DONE rises. Each bias voltage ripples with the clock, so its
    # mean over one clock is compared with that mean at the last decision, after which CAL and ROUND
    # move the common source.
    first = measure(session, "t_first", f"when v(trim4)={vdd / 2:.6g} rise=1")
    first_decision = (math.floor(first / CLOCK) - 0.5) * CLOCK
    last_decision = (math.floor(done / CLOCK) - 0.5) * CLOCK
    nodes = BIAS_NODES | LINE_NODES
    lines = [f"let bias_{name} = {expression}" for name, expression in nodes.items()]
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata bias.data " + " ".join(f"bias_{name}" for name in nodes)]
    session.command("\n".join(lines))
    data = session.folder / "bias.data"
    try:
        with data.open() as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{data}: {error}") from None
    if names != ["time", *(f"bias_{name}" for name in nodes)] or rows.shape[1] != len(names):
        raise BenchError(f"{data} holds the columns {names}")
    settled = {name: settled_at(rows[:, 0], rows[:, index + 1], first_decision if name in LINE_NODES else last_decision,
                                BIAS_TOLERANCE, CLOCK)
               for index, name in enumerate(nodes)}
    return done / CLOCK, code, trace["column"], first_decision, settled


def frame(session, comparator):
    """One 4.5 nA frame from the reset state, ending with the row selected and the column settled."""
    start = comparator.clock
    session.set(vsh2c=0, vrselc=0, vclkon=0)
    comparator.wait_until(start + 5)
    session.run_to((start + 5) * CLOCK + 2e-9)
    session.set(vrstc=0)
    session.run_to((start + 5) * CLOCK + 7e-9)
    session.set(vfbc=1)
    comparator.wait_until(start + 6)
    session.set(vsh1c=0)
    comparator.wait_until(start + 22)
    session.set(vrselc=1, vsh2c=1)
    comparator.wait_until(start + 26)
    session.set(vsh2c=0)

    # The next frame's reset starts at clock 28, as in the channel bench. An integrator left running
    # moves X and OUT, which the drawn pixel couples into the held level, so the column would drift
    # through the full-scale searches.
    comparator.wait_until(start + 28)
    session.set(vfbc=0)
    session.run_to((start + 28) * CLOCK + 5e-9)
    session.set(vrstc=1, vsh1c=1)
    comparator.wait_until(start + 31)
    session.set(vclkon=1)
    return session.values(column="v(col)")["column"]


def column_end(session, comparator, level):
    """Pair margin with the row off and the column held at level from the bench through 1 kOhm."""
    session.set(vrselc=0, vcolb=level)
    session.command("alter rcolb = 1k")
    comparator.wait_until(comparator.clock + 1)
    _, found = comparator.decide(level, probe=True)
    return min(found["drain_c"], found["drain_r"]) - comparator.saturation


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    subprocess.run(["make", "-s", "build/cal_sar.vvp"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    session = Session(write_deck(folder), folder / "offset.log")
    comparator = Comparator(session, vdd, temperature)
    figures = {}
    try:
        # CALIBRATION AT POWER-UP
        clocks, code, column_reset, first_decision, settled = calibrate(session, vdd)
        last_settled = max(settled.values())
        figures |= {"cal_clocks": clocks, "code": code, "col_reset_v": column_reset,
                    "first_decision_us": 1e6 * first_decision, "bias_settled_us": 1e6 * last_settled,
                    "bias_spare_clocks": (first_decision - last_settled) / CLOCK}
        figures |= {f"settled_{name}_us": 1e6 * value for name, value in settled.items()}

        # RESET LEVEL, CODE FOUND
        # The gain and settling tests take the column as it is when they start, because on some seeds
        # the drawn pixel's reset level still moves by millivolts after calibration.
        residual_reset = comparator.offset(column_reset, RESIDUAL)
        gain_reset, margin_reset = comparator.gain(comparator.column(), residual_reset)
        settling_wrong = comparator.settling(comparator.column() + residual_reset)

        # RESET LEVEL, FORCED CODES
        comparator.code(32)
        pretrim = comparator.offset(column_reset, PRETRIM)
        comparator.code(0)
        at_bottom = comparator.offset(column_reset + pretrim, [(-near, far, steps) for near, far, steps in SPAN])
        comparator.code(63)
        at_top = comparator.offset(column_reset + pretrim, [(far, -near, steps) for near, far, steps in SPAN])
        comparator.code(None)
        span, step = trim_span(pretrim, at_bottom, at_top)

        # FULL-SCALE LEVEL, CODE FOUND
        column_full = frame(session, comparator)
        residual_full = comparator.offset(column_full, RESIDUAL)
        gain_full, margin_full = comparator.gain(comparator.column(), residual_full)

        # ENDS OF THE COLUMN RANGE
        margins_ends = [column_end(session, comparator, level) for level in COLUMN_ENDS]
    finally:
        session.close()

    figures |= {
        "residual_mv": 1e3 * worst_magnitude([residual_reset, residual_full]),
        "residual_reset_mv": 1e3 * residual_reset,
        "residual_fs_mv": 1e3 * residual_full,
        "pretrim_mv": 1e3 * pretrim,
        "span_mv": 1e3 * span,
        "span_low_mv": 1e3 * (at_bottom - pretrim),
        "span_high_mv": 1e3 * (pretrim - at_top),
        "lsb_mv": 1e3 * step,
        "settling_wrong": settling_wrong,
        "gain_reset": gain_reset,
        "gain_fs": gain_full,
        "margin_reset_mv": 1e3 * margin_reset,
        "margin_fs_mv": 1e3 * margin_full,
        "margin_col0_mv": 1e3 * margins_ends[0],
        "margin_col650_mv": 1e3 * margins_ends[1],
        "col_fs_v": column_full,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TripError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
