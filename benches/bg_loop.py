#!/usr/bin/env python3
"""Loop gain inside a leaf subcircuit by double injection (Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2))."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys


class LoopError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The lines from .subckt NAME to its .ends, continuation lines joined."""
    found, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
        if inside:
            found.append(line)
            if words and words[0].lower() == ".ends":
                return found
    raise LoopError(f"no complete subcircuit {name} in the netlist")


def split_node(lines, node, drivers):
    """Move the drivers' pin on node to node_drive and add the injection sources."""
    drive = f"{node}_drive"
    wanted = {name.lower() for name in drivers}
    moved, seen = set(), False
    result = []
    for line in lines:
        body, _, comment = line.partition(";")
        words = body.split()
        if words and words[0][0].lower() in "xmrcqd" and words[0][0] != ".":
            pins = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
            pins = pins[:-1] if words[0][0].lower() in "xq" or len(pins) > 2 else pins
            seen |= any(words[index].lower() == node.lower() for index in pins)
            if words[0].lower() in wanted:
                hits = [index for index in pins if words[index].lower() == node.lower()]
                if not hits:
                    raise LoopError(f"{words[0]} has no pin on {node}")
                for index in hits:
                    words[index] = drive
                moved.add(words[0].lower())
                line = " ".join(words) + (f" ;{comment}" if comment else "")
        if words and words[0].lower() == ".ends":
            result.append(f"vinject {node} {drive} dc 0 ac 1")
            result.append(f"iinject 0 {drive} dc 0 ac 0")
        result.append(line)
    if not seen:
        raise LoopError(f"no node {node} in the subcircuit")
    if missing := wanted - moved:
        raise LoopError(f"no instance {', '.join(sorted(missing))} in the subcircuit")
    return result


def parse_limits(text):
    """NODE=LOW:HIGH entries, comma separated; either bound may be left empty."""
    limits = []
    for entry in filter(None, (part.strip() for part in text.split(","))):
        node, equals, bounds = entry.partition("=")
        low, colon, high = bounds.partition(":")
        if not (node and equals and colon) or not (low or high):
            raise LoopError(f"state limit {entry!r} is not NODE=LOW:HIGH")
        try:
            limits.append((node, float(low) if low else None, float(high) if high else None))
        except ValueError:
            raise LoopError(f"state limit {entry!r} has a bound that is not a number") from None
    return limits


def check_state(log, limits):
    """Each limited node's operating-point voltage, as echoed by the deck, must lie inside its limits."""
    found = dict(re.findall(r"(?m)^state (\S+) (\S+)$", log))
    for node, low, high in limits:
        if node not in found:
            raise LoopError(f"no operating point for {node}")
        try:
            value = float(found[node])
        except ValueError:
            raise LoopError(f"operating point of {node} reads {found[node]!r}") from None
        if (low is not None and value < low) or (high is not None and value > high):
            raise LoopError(f"{node} is at {value:.4g} V, outside {low}..{high} V, so the circuit is not in its running state")


def read_table(path, columns):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        values = line.split()
        if not values:
            continue
        if len(values) != 3 * columns:
            raise LoopError(f"{path}: a row of {len(values)} values, not {3 * columns}")
        rows.append([float(value) for value in values])
    if len(rows) < 10:
        raise LoopError(f"{path}: only {len(rows)} frequencies")
    return rows


def loop_gain(voltage_rows, current_rows):
    """Frequency and T from the two runs. Columns: v(x), v(y), i(vinject), each re and im."""
    result = []
    for first, second in zip(voltage_rows, current_rows):
        frequency = first[0]
        if abs(second[0] - frequency) > 1e-6 * frequency:
            raise LoopError("the two runs have different frequencies")
        drive, load = complex(first[1], first[2]), complex(first[4], first[5])
        into_load = -complex(second[7], second[8])
        into_driver = 1 - into_load
        if load == 0 or into_load == 0:
            raise LoopError(f"no signal at {frequency:g} Hz")
        gain_voltage = -drive / load
        gain_current = into_driver / into_load
        result.append((frequency, (gain_voltage * gain_current - 1) / (gain_voltage + gain_current + 2)))
    return result


def margin(points):
    """Unity-gain frequency and phase margin of the first crossing of |T| = 1 from above."""
    phase, previous = [], None
    for _, gain in points:
        angle = math.degrees(math.atan2(gain.imag, gain.real))
        if previous is not None:
            while angle - previous > 180:
                angle -= 360
            while angle - previous < -180:
                angle += 360
        phase.append(angle)
        previous = angle
    if abs(points[0][1]) <= 1:
        raise LoopError(f"the loop gain is {abs(points[0][1]):.3g} at the lowest frequency, so it never crosses 1")
    offset = 360 * round(phase[0] / 360)
    if abs(phase[0] - offset) > 90:
        raise LoopError(f"the loop gain has a phase of {phase[0]:.0f} deg at the lowest frequency, so the feedback is positive")
    for index in range(1, len(points)):
        low, high = abs(points[index - 1][1]), abs(points[index][1])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            frequency = math.exp(math.log(points[index - 1][0]) + share * (math.log(points[index][0]) - math.log(points[index - 1][0])))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1]) - offset
            return frequency, 180 + angle
    raise LoopError("the loop gain never falls to 1")


DECK = """loop gain at {node}
.include "{header}"
.include "{cells}"
{bench}
.control
* Newton alone: a transient snapshot would not be a settled operating point
optran 1 1 1 0 10u 0
op
{state}
ac dec 40 {start} {stop}
wrdata {folder}/voltage.txt v({drive}) v({node}) i({vinject})
alter {vinject} acmag=0
alter {iinject} acmag=1
ac dec 40 {start} {stop}
wrdata {folder}/current.txt v({drive}) v({node}) i({vinject})
.endc
.end
"""


def run(netlist, header, folder, cell, node, drivers, bench, path, start, stop, limits=()):
    folder, header = pathlib.Path(folder).resolve(), pathlib.Path(header).resolve()
    text = pathlib.Path(netlist).read_text()
    lines = split_node(subcircuit(text, cell), node, drivers)
    others = re.sub(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", "", text)
    (folder / "cells.spice").write_text(others + "\n" + "\n".join(lines) + "\n")
    state = "\n".join(f"let state_{index} = v({name})\necho state {name} $&state_{index}"
                      for index, (name, _, _) in enumerate(limits))
    deck = DECK.format(node=f"{path}.{node}", state=state, drive=f"{path}.{node}_drive", vinject=f"v.{path}.vinject",
                       iinject=f"i.{path}.iinject", header=header, cells=folder / "cells.spice",
                       bench=pathlib.Path(bench).read_text(), folder=folder, start=start, stop=stop)
    (folder / "loop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(folder / "loop.sp")], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^(Error|error:)|simulation\(s\) aborted|no such vector", done.stdout + done.stderr):
        raise LoopError(f"ngspice failed; see {folder / 'loop.log'}")
    check_state(done.stdout, limits)
    points = loop_gain(read_table(folder / "voltage.txt", 3), read_table(folder / "current.txt", 3))
    return margin(points)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="bandgap")
    parser.add_argument("--node", required=True)
    parser.add_argument("--drivers", required=True, help="instances on the driving side, comma separated")
    parser.add_argument("--bench", required=True, help="netlist lines that bias the cell")
    parser.add_argument("--path", required=True, help="the cell's instance name in the bench")
    parser.add_argument("--require", default="vref=0.9:1.1,kick=:0.1",
                        help="NODE=LOW:HIGH limits on the bench's operating point, comma separated; "
                             "the default holds the bandgap in its running state with the start-up kick off")
    parser.add_argument("--start", default="1")
    parser.add_argument("--stop", default="1e9")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    if not (options.netlist and options.header and options.folder):
        parser.error("give --netlist, --header and --folder, or run under signoff")
    try:
        frequency, phase = run(options.netlist, options.header, options.folder, options.cell, options.node,
                               options.drivers.split(","), options.bench, options.path, options.start, options.stop,
                               parse_limits(options.require))
    except (LoopError, OSError, ValueError) as error:
        print(f"bg_loop: {error}", file=sys.stderr)
        return 1
    print(f"ugf_hz = {frequency:.6g}")
    print(f"pm_deg = {phase:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
