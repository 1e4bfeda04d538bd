"""Measures how far the grants of yamuk__mutex2_1 overlap at acquisition and handover, in ngspice at tt."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import op

CELL = "yamuk__mutex2_1"
PINS = ("R1", "R2", "VGND", "VNB", "VPB", "VPWR", "G1", "G2")
DECK = "mutex_overlap.spice"
LOG = "ngspice.log"
TIMEOUT_SECONDS = 600

# limits
LOAD = 10.0
LIMIT = 10.0

# supply, in volts
VDD = 1.8
HIGH = 0.9 * VDD
LOW = 0.1 * VDD

# stimulus times, in ps
EDGE = 62.5
START = 100.0
SECOND = 1100.0
RELEASE = 2100.0
STOP = 4000.0
HOLD = 10000.0
EDGE_TOLERANCE = 1.0

# At a 1 ps step ngspice 45 reported "Timestep too small" at the last point of most handover
# runs, so the step is 0.5 ps.
STEP = 0.5

# The closest requests are 1 fs apart rather than 0. At exactly 0 the bench is symmetric, and
# ngspice's rounding alone picked the winner, after 1.5 to 1.8 ns at tt and not within 4 ns at ss.
SKEWS = (0.001, 25.0, 50.0, 100.0)

WAVE_COLUMNS = ["time", "v(r1)", "v(r2)", "v(g1)", "v(g2)"]
MARKER = re.compile(r"^case: (\S+)$")


class MutexError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    kind: str
    first: str
    skew: float
    loads: tuple

    def rise(self, request):
        """Start of the request's rising ramp, in ps."""
        if self.kind == "handover":
            return START if request == self.first else SECOND
        if request == self.first:
            return START
        return START + self.skew

    def fall(self, request):
        """Start of the request's falling ramp, in ps, or None when it holds to the end."""
        if self.kind == "handover" and request == self.first:
            return RELEASE
        return None

    def pulse(self, request):
        rise = self.rise(request)
        fall = self.fall(request)
        width = HOLD if fall is None else fall - rise - EDGE
        times = " ".join(picoseconds(value) for value in (rise, EDGE, EDGE, width, 2 * HOLD))
        return f"0 {VDD} {times}"


def picoseconds(value):
    return f"{value:.10g}p"


@dataclass
class Wave:
    time: list
    r1: list
    r2: list
    g1: list
    g2: list

    def request(self, name):
        return self.r1 if name == "R1" else self.r2

    def grant(self, name):
        return self.g1 if name == "G1" else self.g2


@dataclass
class Result:
    case: Case
    overlap: float = None
    at: float = None
    winner: str = None
    delay: float = None
    problems: list = field(default_factory=list)


def cases(load):
    """Every acquisition and handover case for a grant load of load fF."""
    if not load > 0:
        raise MutexError(f"the load must be over 0 fF, not {load:g}")
    found = []
    for skew in SKEWS:
        for first in ("R1", "R2"):
            found.append(Case(f"acquire_{first.lower()}_{skew:g}ps", "acquire", first, skew, (load, load)))
    for first in ("R1", "R2"):
        for g1 in (0.0, load):
            for g2 in (0.0, load):
                name = f"handover_{first.lower()}_{g1:g}ff_{g2:g}ff"
                found.append(Case(name, "handover", first, 0.0, (g1, g2)))
    return found


def deck_text(cases, source, load):
    lines = [
        f"{CELL} grant overlap at acquisition and handover, tt",
        f"* written by sim/mutex_overlap.py from {source}, grant load {load:g} fF",
        "",
        ".lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt",
        f".include {CELL}.spice",
        ".temp 25",
        "",
        f"Xdut R1 R2 VGND VGND VPWR VPWR G1 G2 {CELL}",
        "",
        "* supplies",
        f"VPWR VPWR 0 {VDD}",
        "VGND VGND 0 0",
        "",
        "* requests and grant loads",
        f"* Requests are ideal linear ramps of {EDGE:g} ps from rail to rail, so 50 ps from 10% to 90%.",
        f"* At handover the first request rises at {START:g} ps, the other at {SECOND:g} ps, and the first falls"
        f" at {RELEASE:g} ps.",
        "* Every case sets both requests and both loads again with alter before its run.",
        f"VR1 R1 0 PULSE({cases[0].pulse('R1')})",
        f"VR2 R2 0 PULSE({cases[0].pulse('R2')})",
        "C1 G1 0 0",
        "C2 G2 0 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for case in cases:
        lines += [
            "",
            f"echo case: {case.name}",
            f"alter c1 {case.loads[0]:g}f",
            f"alter c2 {case.loads[1]:g}f",
            f"alter @vr1[pulse] = [ {case.pulse('R1')} ]",
            f"alter @vr2[pulse] = [ {case.pulse('R2')} ]",
            "print @c1[capacitance]",
            "print @c2[capacitance]",
            f"tran {picoseconds(STEP)} {picoseconds(STOP)}",
            f"wrdata {case.name}.txt {' '.join(WAVE_COLUMNS[1:])}",
        ]
    lines += ["", "quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def check_cdl(cdl_text):
    for line in cdl_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1] == CELL:
            if tuple(words[2:]) != PINS:
                raise MutexError(f"{CELL} has pins {' '.join(words[2:])}, not {' '.join(PINS)}")
            return
    raise MutexError(f"the CDL has no subcircuit {CELL}")


def read_wave(text, stop):
    """The columns of one wrdata file, in ps and volts. Anything but a full run fails."""
    lines = text.splitlines()
    if not lines:
        raise MutexError("the waveform is empty")
    if lines[0].split() != WAVE_COLUMNS:
        raise MutexError(f"the waveform's header is {lines[0].strip()!r}, not {' '.join(WAVE_COLUMNS)!r}")

    columns = [[] for _ in WAVE_COLUMNS]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(WAVE_COLUMNS):
            raise MutexError(f"line {number} of the waveform has {len(words)} values, not {len(WAVE_COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MutexError(f"line {number} of the waveform holds no number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MutexError(f"line {number} of the waveform is not finite: {line.strip()!r}")
        values[0] *= 1e12
        if columns[0] and values[0] < columns[0][-1]:
            raise MutexError(f"line {number} of the waveform goes back in time")
        for column, value in zip(columns, values):
            column.append(value)

    if len(columns[0]) < 2:
        raise MutexError("the waveform has fewer than two points")
    if abs(columns[0][0]) > 1e-3:
        raise MutexError(f"the waveform starts at {columns[0][0]:g} ps, not 0")
    if columns[0][-1] < stop - 1e-3:
        raise MutexError(f"the waveform ends at {columns[0][-1]:g} ps, before {stop:g} ps")
    return Wave(*columns)


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise MutexError(f"{moment:g} ps is outside the waveform")
    for i in range(1, len(times)):
        if times[i] >= moment:
            span = times[i] - times[i - 1]
            if span == 0:
                return values[i]
            share = (moment - times[i - 1]) / span
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` that the waveform passes level in the given direction, or None."""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        before, now = values[i - 1], values[i]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            moment = times[i - 1] + share * (times[i] - times[i - 1])
            if moment >= after:
                return moment
    return None


def peak_overlap(times, first, second, start, stop):
    """Highest level of min(first, second) from start to stop, and when, with the waveforms linear
    between points."""
    if start < times[0] or stop > times[-1] or not start < stop:
        raise MutexError(f"the window {start:g} to {stop:g} ps is not inside the waveform")

    def level(values, i, moment):
        t0, t1 = times[i - 1], times[i]
        if t1 == t0:
            return values[i]
        return values[i - 1] + (values[i] - values[i - 1]) * (moment - t0) / (t1 - t0)

    best = None
    for i in range(1, len(times)):
        left, right = max(times[i - 1], start), min(times[i], stop)
        if right < left:
            continue
        a0, a1 = level(first, i, left), level(first, i, right)
        b0, b1 = level(second, i, left), level(second, i, right)
        candidates = [(min(a0, b0), left), (min(a1, b1), right)]

        # The crossing is the highest point of the lower curve and lies between points.
        d0, d1 = a0 - b0, a1 - b1
        if d0 * d1 < 0:
            share = d0 / (d0 - d1)
            candidates.append((a0 + share * (a1 - a0), left + share * (right - left)))
        for candidate in candidates:
            if best is None or candidate[0] > best[0]:
                best = candidate
    return best


def when(moment):
    return "never" if moment is None else f"at {moment:.2f} ps"


def measure(case, wave):
    """The case's overlap in % of VDD, its winner and its grant delay, or what went wrong."""
    result = Result(case)

    # requests as asked
    for request in ("R1", "R2"):
        values = wave.request(request)
        rise = crossing(wave.time, values, VDD / 2, True)
        expected = case.rise(request) + EDGE / 2
        if rise is None or abs(rise - expected) > EDGE_TOLERANCE:
            result.problems.append(f"{request} rose {when(rise)}, not at {expected:g} ps")
            continue
        fall = crossing(wave.time, values, VDD / 2, False, after=rise)
        expected = case.fall(request)
        if expected is None and fall is not None:
            result.problems.append(f"{request} fell {when(fall)}, though it should hold")
        elif expected is not None and (fall is None or abs(fall - expected - EDGE / 2) > EDGE_TOLERANCE):
            result.problems.append(f"{request} fell {when(fall)}, not at {expected + EDGE / 2:g} ps")
    if result.problems:
        return result

    # acquisition
    if case.kind == "acquire":
        ends = {grant: wave.grant(grant)[-1] for grant in ("G1", "G2")}
        for grant, other in (("G1", "G2"), ("G2", "G1")):
            if ends[grant] >= HIGH and ends[other] <= LOW:
                result.winner = grant
        if result.winner is None:
            result.problems.append(
                f"no grant settled by {STOP:g} ps (G1 {ends['G1']:.3f} V, G2 {ends['G2']:.3f} V)"
            )
            return result
        start = 0.0
        rise = crossing(wave.time, wave.grant(result.winner), VDD / 2, True)
        if rise is None:
            result.problems.append(f"{result.winner} was high from the start")
            return result
        result.delay = rise - (START + EDGE / 2)

    # handover
    else:
        holder = "G1" if case.first == "R1" else "G2"
        taker = "G2" if holder == "G1" else "G1"
        other = "R2" if case.first == "R1" else "R1"
        held = value_at(wave.time, wave.grant(holder), RELEASE)
        waiting = value_at(wave.time, wave.grant(taker), RELEASE)
        if not (held >= HIGH and waiting <= LOW):
            result.problems.append(
                f"{holder} was not granted alone before {case.first} fell "
                f"({holder} {held:.3f} V, {taker} {waiting:.3f} V)"
            )
            return result
        taken, released = wave.grant(taker)[-1], wave.grant(holder)[-1]
        if not (taken >= HIGH and released <= LOW):
            result.problems.append(
                f"the grant was not handed over to {other} by {STOP:g} ps "
                f"({holder} {released:.3f} V, {taker} {taken:.3f} V)"
            )
            return result
        result.winner = taker
        start = RELEASE
        rise = crossing(wave.time, wave.grant(taker), VDD / 2, True, after=RELEASE)
        result.delay = rise - (RELEASE + EDGE / 2)

    peak, moment = peak_overlap(wave.time, wave.g1, wave.g2, start, STOP)
    result.overlap = 100 * peak / VDD
    result.at = moment
    return result


def log_problems(log_text, cases):
    """What the log shows wrong: ngspice errors, and cases that did not run with their loads."""
    found = []

    # sections by case
    sections = {}
    current = None
    for line in log_text.splitlines():
        match = MARKER.match(line.strip())
        if match:
            current = match.group(1)
            sections[current] = []
            continue
        if op.FAILURE.search(line):
            found.append(f"{current + ': ' if current else ''}ngspice: {line.strip()}")
        if current is not None:
            sections[current].append(line)

    for case in cases:
        if case.name not in sections:
            found.append(f"{case.name} did not run")
            continue
        try:
            values = op.printed_values("\n".join(sections[case.name]))
        except op.OpError as error:
            found.append(f"{case.name}: {error}")
            continue
        for device, load in zip(("c1", "c2"), case.loads):
            name = f"@{device}[capacitance]"
            if name not in values:
                found.append(f"{case.name}: ngspice did not print {name}")
            elif abs(values[name] - load * 1e-15) > 1e-21:
                found.append(f"{case.name}: {device.upper()} is {values[name]:g} F, not {load:g} fF")
    return found


def verdict(results, limit):
    """The result with the worst overlap, and every reason the run fails."""
    found = [f"{result.case.name}: {problem}" for result in results for problem in result.problems]
    measured = [result for result in results if result.overlap is not None]
    if not measured:
        found.append("no case was measured")
        return None, found
    worst = measured[0]
    for result in measured[1:]:
        if result.overlap > worst.overlap:
            worst = result
    if worst.overlap > limit:
        found.append(f"worst overlap {worst.overlap:.2f}% of VDD in {worst.case.name}, over the limit of {limit:g}%")
    return worst, found


def run(cdl, out, load, ngspice="ngspice"):
    """Runs every case in one ngspice session in out. Returns the cases and the log text."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MutexError("PDK_ROOT is not set")
    spinit = Path(pdk_root) / op.SPINIT
    if not spinit.is_file():
        raise MutexError(f"{spinit} is missing")
    cdl_text = cdl.read_text()
    check_cdl(cdl_text)
    all_cases = cases(load)

    out.mkdir(parents=True, exist_ok=True)
    for case in all_cases:
        (out / f"{case.name}.txt").unlink(missing_ok=True)
    (out / f"{CELL}.spice").write_text(op.spice_netlist(cdl_text, cdl, "sim/mutex_overlap.py"))
    shutil.copyfile(spinit, out / ".spiceinit")
    (out / DECK).write_text(deck_text(all_cases, cdl, load))

    try:
        result = subprocess.run(
            [ngspice, "-b", DECK],
            cwd=out,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=TIMEOUT_SECONDS,
        )
    except FileNotFoundError:
        raise MutexError(f"{ngspice} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MutexError(f"ngspice ran over {TIMEOUT_SECONDS} s") from None
    log_text = result.stdout
    (out / LOG).write_text(log_text)
    if result.returncode != 0:
        raise MutexError(f"ngspice exited with {result.returncode}, see {out / LOG}")
    return all_cases, log_text


def results(all_cases, out):
    found = []
    for case in all_cases:
        path = out / f"{case.name}.txt"
        try:
            wave = read_wave(path.read_text(), STOP)
        except OSError:
            found.append(Result(case, problems=[f"ngspice wrote no {path.name}"]))
            continue
        except MutexError as error:
            found.append(Result(case, problems=[f"{path.name}: {error}"]))
            continue
        found.append(measure(case, wave))
    return found


def table(results):
    lines = [f"{'case':<28} {'G1 fF':>6} {'G2 fF':>6} {'grant':>5} {'overlap %':>9} {'at ps':>7} {'delay ps':>8}"]
    for result in results:
        case = result.case
        if result.overlap is None:
            figures = f"{'-':>5} {'-':>9} {'-':>7} {'-':>8}"
        else:
            figures = f"{result.winner:>5} {result.overlap:>9.2f} {result.at:>7.1f} {result.delay:>8.1f}"
        lines.append(f"{case.name:<28} {case.loads[0]:>6g} {case.loads[1]:>6g} {figures}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cdl", type=Path, required=True)
    parser.add_argument("--out", type=Path, default=Path("build/mutex_overlap"))
    parser.add_argument("--load", type=float, default=LOAD, help="grant load in fF")
    parser.add_argument("--limit", type=float, default=LIMIT, help="highest overlap in %% of VDD")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        all_cases, log_text = run(args.cdl, args.out, args.load, args.ngspice)
    except (OSError, MutexError) as error:
        print(f"mutex_overlap: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    measured = results(all_cases, args.out)
    worst, found = verdict(measured, args.limit)
    found = log_problems(log_text, all_cases) + found
    print(table(measured))
    if worst is not None:
        print(
            f"worst overlap {worst.overlap:.2f}% of VDD in {worst.case.name} at {worst.at:.1f} ps, "
            f"limit {args.limit:g}%, grant load {args.load:g} fF, tt"
        )
    print(f"ngspice ran {len(all_cases)} cases in {seconds:.1f} s")
    for problem in found:
        print(f"mutex_overlap: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
