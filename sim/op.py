"""Runs the special_nfet case's operating-point deck in ngspice at tt and checks what it prints.

The generator's CDL names the kit's devices as M elements, but the kit's ngspice models are
subcircuits, so the cell is written again here with X elements beside a copy of the deck. The
kit's spinit goes there too as .spiceinit, which ngspice reads from its working folder.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
SPINIT = Path("sky130A/libs.tech/ngspice/spinit")
TIMEOUT_SECONDS = 600

# node limits, in volts
LIMITS = {"v(xdut.sn)": ("max", 0.2), "v(q)": ("min", 1.6)}

VALUE = re.compile(r"^(\S+) = (\S+)$")
WIDTH = re.compile(r"^@m\.xdut\.x([^.\s]+)\.\S*\[w\]$")
FAILURE = re.compile(
    r"^\s*error|aborted|interrupted|iteration limit|singular matrix|timestep too small|could not find|can't find model",
    re.IGNORECASE,
)


class OpError(Exception):
    pass


def spice_netlist(cdl_text, source, writer="sim/op.py"):
    """The CDL with every M element called as the kit's subcircuit of that model."""
    lines = [f"* written by {writer} from {source}"]
    for line in cdl_text.splitlines():
        if line[:1] in ("M", "m"):
            line = "X" + line[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def special_nfets(cdl_text):
    """Name and width in um of every special_nfet_01v8 in the CDL, as ngspice names them."""
    devices = {}
    for line in cdl_text.splitlines():
        words = line.split()
        if len(words) < 6 or words[0][:1] not in ("M", "m") or words[5] != SPECIAL_NFET:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes:
            raise OpError(f"{words[0]} has no width")
        devices[words[0][1:].lower()] = float(sizes["w"])
    return devices


def printed_values(log_text):
    """Every "name = number" line of the log. A value that is no number fails."""
    values = {}
    for line in log_text.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            values[name] = float(text)
        except ValueError:
            raise OpError(f"ngspice printed {name} = {text}, which is no number") from None
    return values


def problems(log_text, devices):
    """What is wrong with the run in the log, or nothing."""
    found = [f"ngspice: {line.strip()}" for line in log_text.splitlines() if FAILURE.search(line)]
    values = printed_values(log_text)

    # node voltages
    for node, (bound, limit) in LIMITS.items():
        if node not in values:
            found.append(f"{node} was not printed, so the operating point did not converge")
        elif bound == "max" and not values[node] < limit:
            found.append(f"{node} = {values[node]:.6g} V, not under {limit} V")
        elif bound == "min" and not values[node] > limit:
            found.append(f"{node} = {values[node]:.6g} V, not over {limit} V")

    # special nfets in the models
    if not devices:
        found.append(f"the netlist has no {SPECIAL_NFET}")
    widths = {}
    for name, value in values.items():
        match = WIDTH.match(name)
        if match:
            widths[match.group(1)] = value * 1e6
    for device, width in sorted(devices.items()):
        if device not in widths:
            found.append(f"{device.upper()} ({SPECIAL_NFET}) has no instance in the models")
        elif abs(widths[device] - width) > 1e-6:
            found.append(f"{device.upper()} is {widths[device]:.4g} um wide in the models, against {width} um in the netlist")
    return found


def run(deck, cdl, out, ngspice="ngspice"):
    """Runs the deck in out and returns the log text."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise OpError("PDK_ROOT is not set")
    spinit = Path(pdk_root) / SPINIT
    if not spinit.is_file():
        raise OpError(f"{spinit} is missing")
    cdl_text = cdl.read_text()
    cell = cdl.stem

    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell}.spice").write_text(spice_netlist(cdl_text, cdl))
    shutil.copyfile(spinit, out / ".spiceinit")
    shutil.copyfile(deck, out / deck.name)

    try:
        result = subprocess.run(
            [ngspice, "-b", deck.name], cwd=out, capture_output=True, text=True, timeout=TIMEOUT_SECONDS
        )
    except FileNotFoundError:
        raise OpError(f"{ngspice} is not installed") from None
    except subprocess.TimeoutExpired:
        raise OpError(f"ngspice ran over {TIMEOUT_SECONDS} s") from None
    log_text = result.stdout + result.stderr
    (out / "ngspice.log").write_text(log_text)
    if result.returncode != 0:
        raise OpError(f"ngspice exited with {result.returncode}, see {out / 'ngspice.log'}")
    return log_text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", type=Path, required=True)
    parser.add_argument("--cdl", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        devices = special_nfets(args.cdl.read_text())
        log_text = run(args.deck, args.cdl, args.out, args.ngspice)
        found = problems(log_text, devices)
    except (OSError, OpError) as error:
        print(f"op: {error}", file=sys.stderr)
        return 1
    if found:
        for problem in found:
            print(f"op: {problem}", file=sys.stderr)
        return 1

    values = printed_values(log_text)
    nodes = ", ".join(f"{node} = {values[node]:.4g} V" for node in LIMITS)
    print(f"op: {args.deck.name} converged at tt, {nodes}, {len(devices)} {SPECIAL_NFET} in the models")
    return 0


if __name__ == "__main__":
    sys.exit(main())
