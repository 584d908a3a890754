#!/usr/bin/env python3
"""Records too long for CI, run on the real-number model with the parameters of one model
bench run: VOUT over the whole grid of supply and load, and start-up over toggles of EN."""

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

LOW, HIGH, PEAK, SETTLE_US = 1.152, 1.248, 1.32, 50.0


class RecordError(Exception):
    pass


def read_parameters(path):
    text = pathlib.Path(path).read_text()
    found = re.findall(r"defparam \S+?\.dut\.(\w+) = ([-+0-9.eE]+);", text)
    if len(found) < 20:
        raise RecordError(f"{path} holds {len(found)} model parameters")
    return found


def run(top, parameters, folder):
    lines = [f"  defparam {top}.dut.{name} = {value};" for name, value in parameters]
    settings = folder / f"{top}_parameters.sv"
    settings.write_text("module record_parameters;\n" + "\n".join(lines) + "\nendmodule\n")
    compiled = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "model/bantel.sv", f"model/{top}.sv",
                            str(settings)], capture_output=True, text=True)
    if build.returncode:
        raise RecordError(f"iverilog failed on {top}: {build.stderr}")
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    if done.returncode:
        raise RecordError(f"vvp failed on {top}: {done.stderr}")
    return done.stdout


def grid_section(output):
    rows = [tuple(map(float, match)) for match in re.findall(r"^grid (\S+) (\S+) (\S+)$", output, re.M)]
    if len(rows) != 21 * 10:
        raise RecordError(f"the grid printed {len(rows)} of 210 points")
    loads = sorted({load for _, load, _ in rows})
    supplies = sorted({supply for supply, _, _ in rows})
    value = {(supply, load): vout for supply, load, vout in rows}
    misses = [(supply, load, vout) for supply, load, vout in rows if not LOW <= vout <= HIGH]

    lines = ["## VOUT over supply and load", "",
             f"VOUT in V at 100 pF, 21 supplies from 1.6 to 3.6 V and 10 loads from 10 uA to 5 mA. "
             f"Lowest {min(value.values()):.4f} V, highest {max(value.values()):.4f} V; "
             f"{len(misses)} of {len(rows)} points outside {LOW} to {HIGH} V.", ""]
    lines.append("| VIN (V) | " + " | ".join(f"{load * 1e3:g} mA" for load in loads) + " |")
    lines.append("|---" * (len(loads) + 1) + "|")
    for supply in supplies:
        lines.append(f"| {supply:.1f} | " + " | ".join(f"{value[(supply, load)]:.4f}" for load in loads) + " |")
    for supply, load, vout in misses:
        lines.append(f"\nOutside the window: {vout:.4f} V at {supply:.1f} V and {load * 1e3:g} mA.")
    return lines, len(misses)


def startup_section(output):
    rows = re.findall(r"^toggle (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", output, re.M)
    if len(rows) != 20:
        raise RecordError(f"the start-up record printed {len(rows)} of 20 toggles")
    lines = ["## Start-up over EN toggles", "",
             f"EN held low for the time given, then high for 100 us, at 100 pF. Settling is the last time "
             f"VOUT is outside 2 % of its final value after EN rises (limit {SETTLE_US:g} us); the peak "
             f"is held to {PEAK} V.", "",
             "| VIN (V) | load (mA) | EN low (us) | final (V) | peak (V) | settled (us) |", "|---|---|---|---|---|---|"]
    misses = 0
    for supply, load, off, final, peak, settle in rows:
        missed = float(settle) > SETTLE_US or float(peak) > PEAK or not LOW <= float(final) <= HIGH
        misses += missed
        lines.append(f"| {supply} | {float(load) * 1e3:g} | {off} | {final} | {peak} | {settle}"
                     + (" (missed)" if missed else "") + " |")
    return lines, misses


ORDER = ("vcore_ok_rise_v", "vcore_ok_fall_v", "shifter_release_v")


LOGGED = ("release_margin_v", "collapse_vcore_ok_ns", "collapse_release_ns")


def order_section(paths):
    """The detector's trips and the shifters' release of every model bench run given."""
    lines = ["## Detector and level shifters by corner and temperature", "",
             "The detector's trips and the VCORE at which a level shifter lets go of a held line, at 3.3 V on a "
             "ramp of 13 mV/us, and the lowest margin of the falling trip over the shifters' release at 1.6 and "
             "3.6 V (release_margin_v), from the model bench at each corner and temperature. The last two columns "
             "are the times from a collapse of VCORE from 0.9 V to 0 in 1 ns to vcore_ok low and to the "
             "shifter's release, at 3.3 V. A collapse must clear vcore_ok before the lines let go, so every "
             "margin must be positive and every release must come later than vcore_ok.", "",
             "| run | " + " | ".join(ORDER + LOGGED) + " |", "|---" * (len(ORDER) + len(LOGGED) + 1) + "|"]
    misses = 0
    for path in paths:
        values = dict(read_parameters(path))
        log = pathlib.Path(path).with_name("command.log").read_text()
        logged = {}
        for name in LOGGED:
            found = re.search(rf"^{name} = ([-+0-9.eE]+)$", log, re.M)
            if not found:
                raise RecordError(f"{path}: its command.log lacks {name}")
            logged[name] = float(found[1])
        if any(name not in values for name in ORDER):
            raise RecordError(f"{path} lacks the detector's parameters")
        misses += logged["release_margin_v"] <= 0 or logged["collapse_release_ns"] <= logged["collapse_vcore_ok_ns"]
        lines.append(f"| {pathlib.Path(path).parent.name} | "
                     + " | ".join(f"{float(values[name]):.4f}" for name in ORDER) + " | "
                     + " | ".join(f"{logged[name]:.4f}" if name.endswith("_v") else f"{logged[name]:.0f}"
                                  for name in LOGGED) + " |")
    return lines, misses


def bench_parameters(parameters, path, source):
    lines = [f"// generated by make records (tools/model_records.py) from the model bench at tt, 27 C ({source}); do not edit",
             "module ctrl_parameters;"]
    lines += [f"  defparam ctrl_bench.regulator.{name} = {value};" for name, value in parameters]
    pathlib.Path(path).write_text("\n".join(lines + ["endmodule"]) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="parameters.sv of a model bench run")
    parser.add_argument("output", help="markdown record to write")
    parser.add_argument("--run", required=True, help="the run that made the parameters, named in the record")
    parser.add_argument("--corners", nargs="+", default=[], help="parameters.sv of the runs at every corner")
    parser.add_argument("--bench-parameters", help="defparam file for the controller's bench to write")
    options = parser.parse_args()
    try:
        parameters = read_parameters(options.parameters)
        order, order_misses = order_section(options.corners) if options.corners else ([], 0)
        with tempfile.TemporaryDirectory() as folder:
            grid, grid_misses = grid_section(run("grid", parameters, pathlib.Path(folder)))
            start, start_misses = startup_section(run("startup", parameters, pathlib.Path(folder)))
        if options.bench_parameters:
            bench_parameters(parameters, options.bench_parameters, options.run)
    except (RecordError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    head = ["# Records on the real-number model", "",
            f"Made by `make records` (tools/model_records.py) on the real-number model, with the parameters "
            f"that the model bench took from its block benches at tt, 27 C ({options.run}). These are model figures, "
            f"not transistor figures. The model agrees with the transistors within the model_agreement row "
            f"at the six points that the model bench compares.", "",
            "| parameter | value |", "|---|---|"]
    head += [f"| {name} | {float(value):.6g} |" for name, value in parameters]
    pathlib.Path(options.output).write_text("\n".join(head + [""] + order + [""] + grid + [""] + start) + "\n")
    print(f"order misses = {order_misses}")
    print(f"grid misses = {grid_misses}")
    print(f"start-up misses = {start_misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
