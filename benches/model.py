#!/usr/bin/env python3
"""Model bench: block benches give the model's parameters, Icarus runs the model, and the
whole regulator on transistors is run at the same points of supply and load."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

SUPPLIES = (1.6, 3.6)
LOADS = {"light": 10e-6, "mid": 1e-3, "full": 5e-3}

# the dc bench's path: sweep value, supply, load
POINTS = ((2, 3.6, 1e-3), (3, 3.6, 5e-3), (4, 3.6, 10e-6), (8, 1.6, 5e-3), (9, 1.6, 1e-3), (10, 1.6, 10e-6))

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class BenchError(Exception):
    pass


def deck_body(path):
    """A bench deck without its title line and its includes of the project's netlists."""
    lines = pathlib.Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if not line.lower().startswith(".include spice/"))


def simulate(folder, name, title, header, cells, body, extra=""):
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include \"{header}\"\n.include \"{cells}\"\n{extra}\n{body}\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|error:)|simulation\(s\) aborted|no such vector", log):
        raise BenchError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return {key: float(value) for key, value in FIGURE.findall(done.stdout)}


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]


# reference

REFERENCE_EXTRA = """.meas tran bias_ready_s when v(bias_ok)={{{supply} / 2}} rise=1
"""


REFERENCE_POINT = """vsupply vin 0 {supply}
venable en_source 0 {supply}
renable en_source en 1k
renable_b 0 enb 1k
xstart vin 0 en kick bg_startup
xbg vin 0 en enb kick vref bandgap
xbias vin 0 en enb ibias bias_ok bias_ref
vbias_sense ibias ibias_load 0
xload ibias_load ibias_load 0 0 sg13_hv_nmos w=2u l=2u
xatest vref atest 0 vin vin 0 tgate
rtester atest 0 100meg
xw_vref vref 0 cparasitic c=50f
{hints}
.control
* Newton from the regulator's own hints: the transient fallback would not be a settled point
optran 1 1 1 0 10u 0
op
let kick_v = v(kick)
let ibias_a = i(vbias_sense)
let vref_v = v(vref)
echo "vref_v = $&vref_v"
echo "ibias_a = $&ibias_a"
echo "kick_v = $&kick_v"
.endc
"""


def reference_hints():
    """The whole regulator's hints at 27 C for the reference's nets."""
    text = pathlib.Path("benches/hints.inc").read_text()
    block = text[text.index(".else\n"):text.index(".endif")]
    hints = re.findall(r"v\(xdut\.((?:xbg|xstart|xbias)\.\w+|vref|kick|ibias|bias_ok)\)=([-0-9.e]+)", block)
    if len(hints) < 20:
        raise BenchError("the hints for the reference are missing")
    return ".nodeset " + " ".join(f"v({name})={value}" for name, value in hints)


def reference(folder, header, cells, supply):
    # start after enable, from the reference's own bench
    # the bench's own settle_us needs vref near 1 V, and a slipped reference must still give its figures
    body = deck_body("benches/bg_alone.sp").replace("\n.endc", "\nlet start_settle_s = time[index] - 1u\n"
                                                   "echo \"start_settle_s = $&start_settle_s\"\n.endc", 1)
    body += f"\n.param vdd={supply}\n"
    figures = simulate(folder, f"reference_start_{supply}", "reference blocks alone", header, cells, body,
                       REFERENCE_EXTRA.format(supply=supply))
    # bias_ok settles at VIN, which shows the supply that the run took
    if abs(need(figures, "bias_ok_v", "reference") - supply) > 0.01:
        raise BenchError(f"the reference bench's bias_ok reads {figures['bias_ok_v']} V, not {supply} V")
    start = {"settle_s": need(figures, "start_settle_s", "reference"),
             "bias_ready_s": need(figures, "bias_ready_s", "reference") - 1e-6}

    # settled output, loaded as in the regulator
    figures = simulate(folder, f"reference_{supply}", "reference blocks at their operating point", header, cells,
                       REFERENCE_POINT.format(supply=supply, hints=reference_hints()))
    vref, kick = need(figures, "vref_v", "reference point"), need(figures, "kick_v", "reference point")
    if vref < 0.3 or kick > 0.1:
        raise BenchError(f"the reference's operating point is not the running state (vref {vref} V, kick {kick} V)")
    return dict(start, vref_v=vref, ibias_a=need(figures, "ibias_a", "reference point"))


# core: divider, amplifier and pass device with the loop broken at fb

CORE = """vsup vin 0 {supply}
vreference ref 0 {vref}
ibias vin ibias {ibias}
vampen_source ampen_source 0 {supply}
vampenb_source ampenb_source 0 0
vclampon_source clampon_source 0 0
vclamponb_source clamponb_source 0 {supply}
rampen ampen_source ampen 1k
rampenb ampenb_source ampenb 1k
rclampon clampon_source clampon 1k
rclamponb clamponb_source clamponb 1k
vdivon divon 0 {supply}
vdivonb divonb 0 0
vforce forced 0 {vout}
vsense forced vout 0
vfeedback fb 0 {vref}
xcore vin 0 vout ref ibias ampen ampenb clampon clamponb divon divonb tap fb ldo_core
.nodeset v(ibias)=0.7 v(xcore.gate)={gate_hint}

.control
* divider alone, with the amplifier off and the pass gate clamped to VIN
alter vampen_source dc=0
alter vampenb_source dc={supply}
alter vclampon_source dc={supply}
alter vclamponb_source dc=0
op
let divider_current = i(vsense)
let ratio = v(tap) / v(vout)
echo "divider_ratio = $&ratio"
echo "divider_current_a = $&divider_current"
alter vampen_source dc={supply}
alter vampenb_source dc=0
alter vclampon_source dc=0
alter vclamponb_source dc={supply}

* amplifier and pass device in normal mode, fb swept from the gate's floor to the pass device off
dc vfeedback {start} {stop} 0.1m
wrdata core_sweep.txt i(vsense) v(xcore.gate)
.endc
"""


def crossing(rows, column, wanted):
    """fb and the other columns where a monotonic column passes a value, by straight lines."""
    for before, after in zip(rows, rows[1:]):
        low, high = before[column], after[column]
        if (low - wanted) * (high - wanted) <= 0 and low != high:
            share = (wanted - low) / (high - low)
            return [a + share * (b - a) for a, b in zip(before, after)]
    raise BenchError(f"the core sweep never reaches {wanted:g}")


def read_sweep(path):
    """Rows of fb, current delivered by the core and gate, from the core bench's wrdata file."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 4:
            raise BenchError(f"unreadable line in {path}: {line!r}")
        rows.append((float(words[0]), -float(words[1]), float(words[3])))
    if len(rows) < 100:
        raise BenchError(f"the core sweep in {path} is too short")
    delivered = [row[1] for row in rows]
    if any(later > earlier + 1e-6 for earlier, later in zip(delivered, delivered[1:])):
        raise BenchError("the core's current does not fall steadily as fb rises")
    return rows


def core_parameters(rows, supply, vref, nominal, divider_current):
    """Amplifier and pass device figures from the open-loop sweep at one supply."""
    parameters = {}
    feedback = {}
    headroom = supply - nominal
    for name, load in LOADS.items():
        fb, _, gate = crossing(rows, 1, load)
        feedback[name] = fb
        parameters[f"drive_{name}"] = supply - gate
        parameters[f"ron_{name}"] = headroom / (load + divider_current)
    floor = rows[0]
    if floor[1] <= LOADS["full"]:
        raise BenchError(f"at the gate's floor the core delivers only {floor[1]:g} A")
    parameters["drive_floor"] = supply - floor[2]
    parameters["ron_floor"] = headroom / (floor[1] + divider_current)
    parameters["offset"] = feedback["mid"] - vref
    parameters["gain"] = (parameters["drive_full"] - parameters["drive_light"]) / (feedback["light"] - feedback["full"])
    return parameters


def core(folder, header, cells, supply, ref):
    nominal = ref["vref_v"] * 31 / 26
    body = CORE.format(supply=supply, vref=ref["vref_v"], ibias=ref["ibias_a"], vout=nominal,
                       gate_hint=supply - 0.8, start=ref["vref_v"] - 0.25, stop=ref["vref_v"] + 0.03)
    figures = simulate(folder, f"core_{supply}", "core with the loop broken at fb", header, cells, body)
    ratio = need(figures, "divider_ratio", "core")
    divider_current = need(figures, "divider_current_a", "core")
    if not 0.8 < ratio < 0.88 or divider_current <= 0:
        raise BenchError(f"the divider reads a ratio of {ratio} and {divider_current} A")
    parameters = core_parameters(read_sweep(folder / "core_sweep.txt"), supply, ref["vref_v"], nominal, divider_current)
    parameters.update(divider_ratio=ratio, divider_resistance_ohm=nominal / divider_current)
    return parameters


# VCORE detector and level shifter

DETECTOR = """vsup vin 0 {supply}
vcore vout 0 pwl(0 0 100u 1.3 200u 0 210u 0.9 240u 0.9 240.001u 0)
xdet vin 0 vout ok ok_h cascode shift_bias vcore_det
xw_ok_h ok_h 0 cparasitic c=10f
xw_cascode cascode 0 cparasitic c=20f
xw_shift_bias shift_bias 0 cparasitic c=20f
cok ok 0 20f
xshift vin 0 cascode shift_bias vout shifted level_shifter
bhalf ok_diff 0 v = v(ok) - 0.5 * v(vout)
.control
tran 20n 250u 0 100n

* trips and release on a ramp of 13 mV/us
meas tran rise_s when v(ok_diff)=0 rise=1 td=30u
meas tran fall_s when v(ok_diff)=0 fall=1 td=100u
meas tran release_s when v(shifted)={half} fall=1 td=100u
let rise = rise_s * 1.3 / 100u
let fall = (200u - fall_s) * 1.3 / 100u
let release = (200u - release_s) * 1.3 / 100u
let low_from = fall_s + 2u
meas tran low_max max v(ok) from=$&low_from to=200u

* VCORE collapsing from 0.9 V in 1 ns
meas tran collapse_ok_s when v(ok_h)={half} fall=1 td=240u
meas tran collapse_release_s when v(shifted)={half} fall=1 td=240u
let collapse_ok = (collapse_ok_s - 240u) * 1e9
let collapse_release = (collapse_release_s - 240u) * 1e9
echo "vcore_ok_rise_v = $&rise"
echo "vcore_ok_fall_v = $&fall"
echo "shifter_release_v = $&release"
echo "vcore_ok_low_max_v = $&low_max"
echo "collapse_vcore_ok_ns = $&collapse_ok"
echo "collapse_release_ns = $&collapse_release"
.endc
"""

# supplies at which the order of the detector's fall and the shifters' release is printed
ORDER_SUPPLIES = (1.6, 3.6)


def detector(folder, header, cells, supply, name="detector"):
    figures = simulate(folder, name, "VCORE detector and level shifter", header, cells,
                       DETECTOR.format(supply=supply, half=supply / 2))
    return {key: need(figures, key, name)
            for key in ("vcore_ok_rise_v", "vcore_ok_fall_v", "shifter_release_v", "vcore_ok_low_max_v",
                        "collapse_vcore_ok_ns", "collapse_release_ns")}


def detector_order(folder, header, cells):
    """The detector's falling trip less the shifters' release, lowest over the supply range."""
    margins = []
    for supply in ORDER_SUPPLIES:
        figures = detector(folder, header, cells, supply, f"detector_{supply:g}")
        margins.append(figures["vcore_ok_fall_v"] - figures["shifter_release_v"])
    return min(margins)


# whole regulator on transistors

POINT_LINES = """
* the dc bench's own test of settling, less its window on vref, so that a reference that is off
* still gives the points at which it regulates
let steady = 0
if time[length(time) - 1] ge 1.7499m
  let steady = (motion lt 1e-4) and (drift lt 1e-4)
end
if steady
{echoes}
end
"""


def transistors(folder, header, cells):
    body = deck_body("benches/dc.sp").replace("\n.control\n", "\n.include \"{}\"\n.control\n".format(
        pathlib.Path("spice/bantel.spice").resolve()), 1)
    echoes = "\n".join(f"  let value = ends[{index}]\n  echo \"point_{index} = $&value\"" for index, _, _ in POINTS)
    body = body.replace("\n.endc", POINT_LINES.format(echoes=echoes) + "\n.endc", 1)
    figures = simulate(folder, "regulator", "whole regulator at the model's points", header, cells, body)
    return {(supply, load): need(figures, f"point_{index}", "regulator (path not settled)") for index, supply, load in POINTS}


# the model in Icarus

def run_model(folder, parameters):
    lines = [f"  defparam model_points.dut.{name} = {value:.9g};" for name, value in sorted(parameters.items())]
    (folder / "parameters.sv").write_text("module model_parameters;\n" + "\n".join(lines) + "\nendmodule\n")
    compiled = folder / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "model/bantel.sv", "benches/model_points.sv",
                            str(folder / "parameters.sv")], capture_output=True, text=True)
    if build.returncode:
        raise BenchError("iverilog failed: " + build.stdout + build.stderr)
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError("vvp failed; see model.log")
    values = {}
    for match in re.finditer(r"^point (\S+) (\S+) (\S+)$", done.stdout, re.M):
        values[(float(match[1]), float(match[2]))] = float(match[3])
    if len(values) != len(POINTS):
        raise BenchError(f"the model printed {len(values)} of {len(POINTS)} points")
    return values


def largest_error(model, circuit):
    """Largest difference in VOUT over the points that both hold; every point must be in both."""
    if set(model) != set(circuit) or not model:
        raise BenchError("the model and the transistors were not run at the same points")
    return max(abs(model[point] - circuit[point]) for point in model)


def gather(folder, header, cells):
    parameters = {}
    for supply, side in zip(SUPPLIES, ("low", "high")):
        ref = reference(folder, header, cells, supply)
        block = core(folder, header, cells, supply, ref)
        parameters[f"vin_{side}_v"] = supply
        parameters[f"vref_{side}_v"] = ref["vref_v"]
        parameters[f"offset_{side}_v"] = block["offset"]
        parameters[f"gain_{side}"] = block["gain"]
        for name in ("light", "mid", "full", "floor"):
            parameters[f"drive_{name}_{side}_v"] = block[f"drive_{name}"]
            parameters[f"ron_{name}_{side}_ohm"] = block[f"ron_{name}"]
        if side == "high":
            parameters["reference_settle_s"] = ref["settle_s"]
            parameters["bias_ready_s"] = ref["bias_ready_s"]
            parameters["divider_ratio"] = block["divider_ratio"]
            parameters["divider_resistance_ohm"] = block["divider_resistance_ohm"]
    figures = detector(folder, header, cells, 3.3)
    parameters.update({key: figures[key] for key in ("vcore_ok_rise_v", "vcore_ok_fall_v", "shifter_release_v")})
    return parameters, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    if not (options.netlist and options.header and options.folder):
        parser.error("give --netlist, --header and --folder, or run under signoff")
    folder = pathlib.Path(options.folder).resolve()
    header, cells = pathlib.Path(options.header).resolve(), pathlib.Path(options.netlist).resolve()
    try:
        parameters, detector_figures = gather(folder, header, cells)
        model = run_model(folder, parameters)
        circuit = transistors(folder, header, cells)
        error_v = largest_error(model, circuit)
        order_v = detector_order(folder, header, cells)
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in sorted(parameters.items()):
        print(f"parameter {name} {value:.6g}")
    for _, supply, load in POINTS:
        model_v, circuit_v = model[(supply, load)], circuit[(supply, load)]
        print(f"point vin {supply} V, load {load:g} A: model {model_v:.5f} V, transistors {circuit_v:.5f} V")
        print(f"vout_v = {model_v:.6f}")
    print(f"vout_error_mv = {error_v * 1e3:.4f}")
    print(f"release_margin_v = {order_v:.4f}")
    print(f"vcore_ok_low_max_v = {detector_figures['vcore_ok_low_max_v']:.4f}")
    print(f"collapse_vcore_ok_ns = {detector_figures['collapse_vcore_ok_ns']:.1f}")
    print(f"collapse_release_ns = {detector_figures['collapse_release_ns']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
