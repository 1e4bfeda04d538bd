"""Runs OpenROAD-flow-scripts on the library's block and reports what the router made of it.

The flow starts from an empty folder every time, and its routed database and GDS are copied to
build/block/final. When the router stops at pin access, the pins that had no access point are
printed and the placed block, unrouted, is written there in their place. signoff's routed check
then runs on it and fails its LVS on the open nets, which a planted fault can count as caught,
where missing files would only stop the check. Any other stop of the flow fails this stage.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "yamuk_cells"
FINAL = ("6_final.odb", "6_final.gds")
PLACED = "4_cts.odb"

NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.")
ITERATION = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [\w ]+ iteration\.")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
INSTANCE = re.compile(r"^(\S+) (\S+) (R0|R90|R180|R270|MX|MY|MXR90|MYR90) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")


class FlowError(Exception):
    pass


def unreached_pins(log_text):
    """(instance, pin, master) of every DRT-0073 line, in log order."""
    return [match.groups() for match in NO_ACCESS.finditer(log_text)]


def route_iterations(log_text):
    """Violations at the end of each detailed-route iteration, as (iteration, count)."""
    result = []
    current = None
    for line in log_text.splitlines():
        started = ITERATION.search(line)
        if started:
            if current is not None:
                raise FlowError(f"iteration {current} ended with no violation count")
            current = int(started.group(1))
            continue
        counted = VIOLATIONS.search(line)
        if counted:
            if current is None:
                raise FlowError(f"violation count outside an iteration: {line.strip()}")
            result.append((current, int(counted.group(1))))
            current = None
    if current is not None:
        raise FlowError(f"iteration {current} ended with no violation count")
    return result


def read_instances(text):
    """Lines of 'name master orient x0 y0 x1 y1' from block/instances.tcl, in database units."""
    instances = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = INSTANCE.match(line.strip())
        if not match:
            raise FlowError(f"instance list line {number} is not understood: {line!r}")
        name, master, orient = match.group(1, 2, 3)
        box = tuple(int(v) for v in match.group(4, 5, 6, 7))
        instances.append((name, master, orient, box))
    if not instances:
        raise FlowError("the instance list is empty")
    return instances


def counts_by_master(instances):
    """{(master, orientation): count}."""
    return Counter((master, orient) for _, master, orient, _ in instances)


def neighbours(instances, prefix):
    """For each instance whose master starts with prefix: the masters that abut its left and
    right edges and overlap it in y, as (name, master, orient, left, right)."""
    result = []
    for name, master, orient, (x0, y0, x1, y1) in instances:
        if not master.startswith(prefix):
            continue
        sides = []
        for edge, facing in ((x0, 2), (x1, 0)):
            found = sorted(
                {
                    other_master
                    for other_name, other_master, _, box in instances
                    if other_name != name and box[facing] == edge and box[1] < y1 and y0 < box[3]
                }
            )
            sides.append(found)
        result.append((name, master, orient, sides[0], sides[1]))
    return sorted(result)


def report(instances, prefix="yamuk__"):
    lines = ["instances by master and orientation:"]
    for (master, orient), count in sorted(counts_by_master(instances).items()):
        lines.append(f"  {master} {orient} {count}")
    lines.append("neighbours of the library's instances (left | right):")
    for name, master, orient, left, right in neighbours(instances, prefix):
        lines.append(f"  {name} {master} {orient}: {' '.join(left) or 'none'} | {' '.join(right) or 'none'}")
    return "\n".join(lines)


def flow_make(root, out, cores, targets, log_name):
    environment = dict(os.environ, YAMUK_ROOT=str(root), BLOCK_BUILD=str(out))
    command = [
        "make",
        "-f",
        os.path.join(os.environ["FLOW_HOME"], "Makefile"),
        f"DESIGN_CONFIG={root / 'block' / 'cells' / 'config.mk'}",
        f"WORK_HOME={out / 'flow'}",
        f"NUM_CORES={cores}",
        *targets,
    ]
    with open(out / log_name, "w") as log:
        return subprocess.run(command, cwd=out / "flow", env=environment, stdout=log, stderr=subprocess.STDOUT).returncode


def run_flow(root, out, cores):
    flow = out / "flow"
    shutil.rmtree(flow, ignore_errors=True)
    shutil.rmtree(out / "final", ignore_errors=True)
    flow.mkdir(parents=True)
    return flow_make(root, out, cores, [], "flow.log")


def write_unrouted(root, out, cores, results):
    """The placed block as its own final database and GDS, through the flow's GDS merge."""
    script = Path(__file__).with_name("unrouted.tcl")
    environment = dict(os.environ, BLOCK_ODB=str(results / PLACED), BLOCK_DEF=str(results / "6_final.def"))
    status = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(script)], env=environment, stdout=subprocess.DEVNULL
    ).returncode
    if status != 0:
        raise FlowError(f"openroad could not write the placed block from {results / PLACED}")
    if flow_make(root, out, cores, ["do-gds"], "unrouted_gds.log") != 0 or not (results / FINAL[1]).exists():
        raise FlowError(f"the flow could not write the placed block's GDS; see {out / 'unrouted_gds.log'}")


def publish(out, odb, gds):
    final = out / "final"
    final.mkdir(parents=True, exist_ok=True)
    shutil.copy(odb, final / f"{DESIGN}.odb")
    shutil.copy(gds, final / f"{DESIGN}.gds")


def dump_instances(odb, target):
    script = Path(__file__).with_name("instances.tcl")
    environment = dict(os.environ, BLOCK_ODB=str(odb), BLOCK_INSTANCES=str(target))
    status = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(script)], env=environment, stdout=subprocess.DEVNULL
    ).returncode
    if status != 0 or not target.exists():
        raise FlowError(f"openroad could not list the instances of {odb}")
    return read_instances(target.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    out = arguments.out.resolve()

    status = run_flow(root, out, arguments.cores)
    results = out / "flow" / "results" / PLATFORM / DESIGN / "base"
    logs = out / "flow" / "logs" / PLATFORM / DESIGN / "base"
    log_text = "".join(path.read_text(errors="replace") for path in sorted(logs.glob("*.log")))

    placed = results / "3_5_place_dp.odb"
    if placed.exists():
        print(report(dump_instances(placed, out / "placed_instances.txt")))

    if status != 0:
        pins = unreached_pins(log_text)
        if not pins:
            raise FlowError(f"the flow stopped with exit {status} before routing ended; see {out / 'flow.log'}")
        print(f"routing stopped at pin access: {len(pins)} pins have no access point")
        for instance, pin, master in pins:
            print(f"  {instance}/{pin} ({master})")
        if not (results / PLACED).exists():
            raise FlowError(f"{results / PLACED} is missing")
        write_unrouted(Path(__file__).resolve().parent.parent, out, arguments.cores, results)
        publish(out, results / PLACED, results / FINAL[1])
        print(f"the placed block, unrouted, is written to {out / 'final'} for signoff's routed check")
        return 0

    missing = [name for name in FINAL if not (results / name).exists()]
    if missing:
        raise FlowError(f"the flow ended without {', '.join(missing)}")
    route_log = logs / "5_2_route.log"
    if not route_log.exists():
        raise FlowError(f"{route_log} is missing")
    iterations = route_iterations(route_log.read_text())
    if not iterations:
        raise FlowError(f"{route_log} holds no detailed-route iteration")
    print("detailed route, violations after each iteration: " + ", ".join(f"{i}: {n}" for i, n in iterations))
    publish(out, results / FINAL[0], results / FINAL[1])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"block: {error}", file=sys.stderr)
        sys.exit(1)
