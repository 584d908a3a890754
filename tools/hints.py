#!/usr/bin/env python3
"""Writes benches/hints.inc and benches/hints_bypass.inc: the whole regulator's node voltages at
3.3 V, settled at tt without mismatch at -40, 27 and 105 C, regulating into 1 mA and in bypass
with the tester holding 1.30 V into 10 uA, and benches/hints_off.inc with EN low at 1.6 and 3.6 V.
benches/hints_loop.inc is then written from benches/hints.inc with the nets renamed for the
loop-gain benches, benches/hints_loop.inc for the whole regulator's and benches/hints_core.inc for
the core's alone (these two alone with --loop)."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tempfile

TEMPERATURES = (-40, 27, 105)
MODELS = "{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
             ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7"
CELLS = ("bandgap", "bg_startup", "bias_ref", "vcore_det", "level_shifter", "en_logic", "tgate")

# test lines held low
LINES_LOW = """vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k
"""

# the supply ramps in 20 us and everything settles by 400 us; only the last microsecond is kept
REGULATING = """vsup sup 0 pwl(0 0 20u 3.3)
rsup sup vin 0.5
ren vin en 1k
bload vout 0 i = 1m * tanh(v(vout) / 0.1)
""" + LINES_LOW

# the tester connects at 100 us and moves to 1.30 V, and the controller's entry follows
BYPASS = """vsup sup 0 pwl(0 0 20u 3.3)
rsup sup vin 0.5
ren vin en 1k
bload vout 0 i = 10u * tanh(v(vout) / 0.1)
vforce force 0 pwl(0 1.2 100u 1.2 110u 1.3)
vconnect connect 0 pwl(0 0 100u 0 100.01u 1)
stester force vout connect 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
vamp_state amp_state 0 pwl(0 0 120u 0 120.01u 1)
vclamp_state clamp_state 0 pwl(0 0 122u 0 122.01u 1)
vdiv_state div_state 0 pwl(0 0 124u 0 124.01u 1)
bamp amp_drive 0 v = v(vout) * v(amp_state)
bclamp clamp_drive 0 v = v(vout) * v(clamp_state)
bdiv div_drive 0 v = v(vout) * v(div_state)
vobs obs_drive 0 0
rl1 amp_drive amp_off 1k
rl2 clamp_drive clamp 1k
rl3 div_drive div_open 1k
rl4 obs_drive ref_obs 1k
"""

# EN low at the bench's supply, where the start-up bench begins
OFF = """vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vin 0.5
ven en 0 0
bload vout 0 i = 1m * tanh(v(vout) / 0.1)
""" + LINES_LOW

SETTLE = """.temp {temp}
{sources}
xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel
rtester atest 0 100meg
ctester atest 0 100p
.control
set filetype=ascii
tran 1u 400u 399u
write {raw}
.endc
.end
"""

MODES = {"regulating": (REGULATING, "benches/hints.inc", "3.3 V and 1 mA", 1.15, 1.25),
         "bypass": (BYPASS, "benches/hints_bypass.inc", "3.3 V in bypass, the tester holding 1.30 V into 10 uA",
                    1.29, 1.31)}
OFF_FILE = "benches/hints_off.inc"
OFF_SUPPLIES = (1.6, 3.6)

# an off-state net within this much of the supply is written as an offset from the supply, so
# the 3.6 V set serves a run at 3.3 V as well
OFF_HEADROOM = 0.3

# the bench's own nets; the macro's nets sit under xdut
PORTS = ("vin", "en", "vout", "amp_off", "clamp", "div_open", "ref_obs", "vcore_ok", "atest")

# names that Magic makes up for unlabelled nets change with every layout, and a device's own
# internal nodes (thermal, noise, a kit subcircuit's inner nets) sit below the block's nets
MADE_UP = re.compile(r"(^|\.)net_[0-9_]|#")
DEPTH = 3

CONDITIONS = (("hint_temp < -6", -40), ("hint_temp > 66", 105), (None, 27))

# the loop-gain benches hold the blocks without xdut, their feedback split in two
LOOP_NETS = {"vin": ("vin",), "vout": ("vout",), "xdut.fb": ("fb_divider", "fb_amp")}
LOOP_NETS.update({f"xdut.{net}": (net,) for net in (
    "vref", "ibias", "bias_ok", "kick", "bgen", "bgenb", "ampen", "ampenb", "clampon", "clamponb", "divon",
    "divonb")})
CORE_NETS = {name: nets for name, nets in LOOP_NETS.items()
             if name not in ("xdut.bias_ok", "xdut.kick", "xdut.bgen", "xdut.bgenb")}
LOOPS = {
    "benches/hints_loop.inc": (("xbg", "xbias", "xstart", "xcore"), LOOP_NETS),
    "benches/hints_core.inc": (("xcore",), CORE_NETS),
}

# nets within this much of the 3.3 V supply are written as offsets from the bench's own {vdd}
SUPPLY = 3.3
HEADROOM = 1.2


class HintError(Exception):
    pass


def deck(mode, temp, raw, core, pdk, vdd=None):
    lines = [f"Bantel operating-point hints, {mode}, at {temp} C"]
    lines += [f".lib {MODELS.format(pdk=pdk)}/{name} {section}" for name, section in LIBRARIES]
    lines.append(f".option {OPTIONS}")
    lines.append(f".include {core}")
    root = pathlib.Path.cwd()
    lines += [f".include {root}/spice/{cell}.spice" for cell in CELLS]
    lines.append(f".include {root}/spice/bantel.spice")
    sources = OFF.format(vdd=vdd) if mode == "off" else MODES[mode][0]
    lines.append(SETTLE.format(temp=temp, raw=raw, sources=sources))
    return "\n".join(lines)


def last_point(raw):
    """Node voltages at the last time point of an ascii raw file."""
    text = pathlib.Path(raw).read_text()
    head, found, body = text.partition("\nValues:\n")
    if not found:
        raise HintError(f"{raw} has no values")
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t(\S+)$", head)
    if not names:
        raise HintError(f"{raw} lists no variables")
    numbers = body.split()
    width = len(names) + 1
    if len(numbers) < width or len(numbers) % width:
        raise HintError(f"{raw} has a short last point")
    values = numbers[-width:]
    if float(values[1]) < 399e-6:
        raise HintError(f"{raw} ends at {values[1]} s, before the end of the run")
    voltages = {}
    for (index, name, kind), value in zip(names, values[1:]):
        if kind != "voltage":
            continue
        name = name.removeprefix("v(").removesuffix(")")
        if MADE_UP.search(name) or name.count(".") >= DEPTH:
            continue
        if "." not in name and name not in PORTS:
            continue
        voltages[name] = float(value)
    return voltages


def nodeset(voltages):
    return wrap([f"v({name})={value:.4g}".replace("e-0", "e-") for name, value in voltages.items()])


def wrap(items):
    if not items:
        raise HintError("no node voltages")
    lines, line = [], ".nodeset"
    for item in items:
        if len(line) + len(item) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + item
    lines.append(line)
    return "\n".join(lines)


def settle(mode, temp, folder, core, pdk, vdd=None):
    name = f"hints_{mode}_{temp}" + (f"_{vdd}" if vdd else "")
    raw = folder / f"{name}.raw"
    path = folder / f"{name}.sp"
    path.write_text(deck(mode, temp, raw, core, pdk, vdd))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|error:)|simulation\(s\) aborted", log):
        raise HintError(f"ngspice failed, {mode} at {temp} C; see {folder}/{name}.log")
    voltages = last_point(raw)
    low, high = (-0.1, 0.1) if mode == "off" else MODES[mode][3:]
    if not low < voltages.get("vout", 0) < high:
        raise HintError(f"the regulator did not settle, {mode} at {temp} C (vout {voltages.get('vout')})")
    return voltages


def by_condition(header, cases, hints_at):
    """A hints file: the header, then one set a case under .if, the last case unconditional."""
    text = header + [".param hint_temp=27"]
    for number, (condition, key) in enumerate(cases):
        if condition:
            text.append(f".{'if' if number == 0 else 'elseif'} ({condition})")
        else:
            text.append(".else")
        text.append(hints_at(key))
    text.append(".endif")
    return "\n".join(text) + "\n"


def by_temperature(header, hints_at):
    return by_condition(header, CONDITIONS, hints_at)


def supply_hint(name, value, supply, headroom):
    """A hint, written as an offset from the deck's {vdd} within headroom of the supply."""
    if value > supply - headroom:
        offset = round(supply - value, 4)
        return f"v({name})={{vdd-{offset:.4g}}}" if offset else f"v({name})={{vdd}}"
    return f"v({name})={value:.4g}".replace("e-0", "e-")


def write_off(settled):
    cases = []
    for condition, temp in CONDITIONS:
        for vdd in OFF_SUPPLIES:
            low = f"vdd < {sum(OFF_SUPPLIES) / 2:g}"
            parts = [part for part in (condition, low if vdd == OFF_SUPPLIES[0] else None) if part]
            cases.append((" && ".join(parts) or None, (temp, vdd)))
    header = ["* operating-point hints of the whole regulator with EN low at 1.6 and 3.6 V on every net,",
              "* from settled runs at tt without mismatch at -40, 27 and 105 C; a deck picks the nearest",
              "* temperature with alterparam hint_temp = $temp and reset, and the nearest supply from vdd;",
              f"* nets within {OFF_HEADROOM} V of the supply follow {{vdd}}",
              "* generated by tools/hints.py (make hints) from the extracted core; do not edit"]
    text = by_condition(header, cases, lambda key: wrap([supply_hint(name, value, key[1], OFF_HEADROOM)
                                                        for name, value in settled[key].items()]))
    pathlib.Path(OFF_FILE).write_text(text)
    print(f"hints: {sum(len(v) for v in settled.values())} node voltages written to {OFF_FILE}")


def write(mode, settled):
    header = [f"* operating-point hints of the whole regulator at {MODES[mode][2]} on every net,",
              "* from settled runs at tt without mismatch at -40, 27 and 105 C; a deck picks the nearest",
              "* temperature with alterparam hint_temp = $temp and reset",
              "* generated by tools/hints.py (make hints) from the extracted core; do not edit"]
    pathlib.Path(MODES[mode][1]).write_text(by_temperature(header, lambda temp: nodeset(settled[temp])))
    print(f"hints: {sum(len(v) for v in settled.values())} node voltages written to {MODES[mode][1]}")


def read_hints(path):
    """The hints of each temperature, as written by write()."""
    sets = re.split(r"(?m)^\.(?:if|elseif|else|endif)\b.*$", pathlib.Path(path).read_text())[1:-1]
    if len(sets) != len(CONDITIONS):
        raise HintError(f"{path} holds {len(sets)} sets of hints, not {len(CONDITIONS)}")
    return {temp: {name: float(value) for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", text)}
            for (condition, temp), text in zip(CONDITIONS, sets)}


def write_loop(output, blocks, nets):
    source = MODES["regulating"][1]
    regulating = read_hints(source)
    header = [f"* operating-point hints of a loop-gain bench at 1 mA, renamed from {source};",
              f"* nets within {HEADROOM} V of the supply follow {{vdd}}, the others are as at {SUPPLY} V",
              "* generated by tools/hints.py (make hints, or tools/hints.py --loop alone); do not edit"]

    def renamed(temp):
        items = []
        for name, value in regulating[temp].items():
            block = name.split(".")[1] if name.count(".") == 2 else None
            if block in blocks:
                items.append(supply_hint(name.removeprefix("xdut."), value, SUPPLY, HEADROOM))
            else:
                items += [supply_hint(net, value, SUPPLY, HEADROOM) for net in nets.get(name, ())]
        return wrap(items)

    pathlib.Path(output).write_text(by_temperature(header, renamed))
    count = renamed(CONDITIONS[-1][1]).count("v(")
    print(f"hints: {count} node voltages a temperature written to {output}")


def write_loops():
    for output, (blocks, nets) in LOOPS.items():
        write_loop(output, blocks, nets)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", default="build/extracted/ldo_core_merged.spice")
    parser.add_argument("--work", default="build/hints")
    parser.add_argument("--loop", action="store_true", help="only write the loop-gain benches' hints")
    args = parser.parse_args()
    if args.loop:
        try:
            write_loops()
        except (HintError, OSError) as error:
            sys.exit(f"hints: {error}")
        return
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = pathlib.Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {OSDI.format(pdk=pdk)}/{name}\n" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    core = pathlib.Path(args.core).resolve()
    jobs = [(mode, temp, None) for mode in MODES for temp in TEMPERATURES]
    jobs += [("off", temp, vdd) for temp in TEMPERATURES for vdd in OFF_SUPPLIES]
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        runs = {job: pool.submit(settle, job[0], job[1], folder, core, pdk, job[2]) for job in jobs}
    try:
        settled = {job: run.result() for job, run in runs.items()}
    except HintError as error:
        sys.exit(f"hints: {error}")
    for mode in MODES:
        write(mode, {temp: settled[(mode, temp, None)] for temp in TEMPERATURES})
    write_off({(temp, vdd): settled[("off", temp, vdd)] for temp in TEMPERATURES for vdd in OFF_SUPPLIES})
    try:
        write_loops()
    except HintError as error:
        sys.exit(f"hints: {error}")


if __name__ == "__main__":
    main()
