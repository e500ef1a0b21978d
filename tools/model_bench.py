#!/usr/bin/env python3
"""Fits the Verilog-A model to block runs at the run's corner and compares its delay with the transistors'."""
import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import macro_wiring  # noqa: E402
import model_fit  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ["xbias", "xpre", "xncap", "xstage2", "xout", "xinv"]
KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]
# FAST and DCM of each range, and its parameters' suffix in the model
RANGES = {"fast": (1, 0), "low": (0, 0), "dcm": (0, 1)}
SUFFIX = {"fast": "f", "low": "l", "dcm": "d"}
HYS_CODES = (1, 2, 3)
OUTSTAGE_SHIFTS = [-0.15, -0.075, 0.0, 0.1, 0.3]
RAIL_OFFSETS = [0.02, 0.05, 0.1, 0.2, 0.3]
RAIL_DRIVES = [("rail", "low", -0.01), ("rail", "high", 0.01), ("leave", "low", 0.01), ("leave", "high", -0.01)]
SUPPLY_STEP = 0.05
FAR_ZERO = 1e15
SUPPLY_PLATEAU = 30e6
BISECTIONS = 26


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_FAST", "SIGNOFF_VCM", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("error: not set: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    # rows of the fast and low-power ranges name neither, and run at the fixture's defaults
    env["SIGNOFF_DCM"] = os.environ.get("SIGNOFF_DCM", "0")
    env["SIGNOFF_HYS"] = os.environ.get("SIGNOFF_HYS", "0")
    run_range(env)
    return env


def run_range(env):
    """The range that a run's FAST and DCM select, and its hysteresis code."""
    try:
        fast, dcm, code = float(env["SIGNOFF_FAST"]), float(env["SIGNOFF_DCM"]), float(env["SIGNOFF_HYS"])
    except ValueError:
        raise SystemExit("error: SIGNOFF_FAST, SIGNOFF_DCM and SIGNOFF_HYS must be numbers") from None
    if fast not in (0, 1) or dcm not in (0, 1) or code not in (0, 1, 2, 3):
        raise SystemExit(f"error: no range for fast {fast:g}, dcm {dcm:g} and hysteresis code {code:g}")
    return ("dcm" if dcm else "fast" if fast else "low"), int(code)


def kit_cells(pdk_root):
    library = pathlib.Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    cells = []
    for name in KIT_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise SystemExit(f"error: {name} is not in the kit's cell netlist")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def top_netlist(wires=()):
    """Instance and capacitor lines of the narzcd subcircuit, as token lists, with the wires added."""
    text = (ROOT / "spice/narzcd.spice").read_text()
    body = re.search(r"^\.subckt narzcd (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise SystemExit("error: no narzcd subcircuit in spice/narzcd.spice")
    ports = body.group(1).split()
    lines = [line.split() for line in body.group(2).splitlines()
             if line.strip() and not line.startswith("*")]
    return ports, lines + [list(wire) for wire in wires]


def holds_macro(env):
    """Whether the bench's netlist holds the flat extracted macro."""
    text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    return re.search(r"^\.subckt narzcd\s", text, re.M | re.I) is not None


def wiring_loads(env, folder=ROOT / "build/extracted"):
    """The flat macro's top-level wiring on the nets of its budget, as capacitors to VSS.

    The netlists that signoff extract writes name the macro's nets as the
    schematic does, where the run's own netlist numbers them, so the wiring is
    read from those: the capacitance on each net less that of the blocks' own
    ports, as make macro reports it. Without the macro in the run there is none.
    """
    if not holds_macro(env):
        return []
    cells = {cell for _, joins in macro_wiring.BUDGET.values() for cell, _ in joins}
    macro = macro_wiring.read_netlist(pathlib.Path(folder) / "narzcd.spice")
    blocks = {cell: macro_wiring.read_netlist(pathlib.Path(folder) / f"{cell}.spice") for cell in sorted(cells)}
    loads = macro_wiring.wiring(macro, blocks)
    return [(f"cwire_{net.lower()}", net, "VSS", f"{value:.6g}f") for net, value in loads.items()]


# fixtures

def fixture(tag, keep, split_supply=False, shared=(), pins=None, wires=()):
    """Blocks of the top level, named as there, with nodes prefixed by tag.

    With split_supply every block draws through its own zero-volt source, so
    its current can be read. VSS is ground, FAST and DCM are the shared range
    nodes and the nodes in shared (bias lines) come from the bias of fixture s.
    The hysteresis code is 0 and OUT, without the inverter, is low, unless pins
    names their nodes. The wires join the netlist's capacitors.
    """
    _, lines = top_netlist(wires)
    pins = pins or {}

    def node(name):
        if name in pins:
            return pins[name]
        if name in ("VSS", "HYS1", "HYS0") or (name == "OUT" and "xinv" not in keep):
            return "0"
        if name in ("FAST", "DCM"):
            return name.lower()
        if name in shared:
            return f"s_{name.lower()}"
        return f"{tag}_{name.lower()}"

    out = []
    kept_nodes = set()
    for tokens in lines:
        if tokens[0].lower().startswith("x") and tokens[0] in keep:
            nodes = [node(n) for n in tokens[1:-1]]
            if split_supply:
                nodes = [f"{tag}_vdd_{tokens[0]}" if n == f"{tag}_vdd" else n for n in nodes]
                out.append(f"v{tag}_{tokens[0]} {tag}_vdd {tag}_vdd_{tokens[0]} 0")
            out.append(" ".join([f"x{tag}_{tokens[0][1:]}"] + nodes + [tokens[-1]]))
            kept_nodes.update(tokens[1:-1])
    for tokens in lines:
        if (tokens[0].lower().startswith("c") and set(tokens[1:3]) <= kept_nodes | {"VDD", "VSS"}
                and not set(tokens[1:3]) & set(shared)):
            out.append(" ".join([f"c{tag}_{tokens[0][1:]}", node(tokens[1]), node(tokens[2]), tokens[3]]))
    return out


def range_sources(env, r):
    fast, dcm = RANGES[r]
    vdd = float(env["SIGNOFF_VDD"])
    # either FAST gives the discontinuous range, which is run at the row's own
    if r == "dcm":
        fast = float(env["SIGNOFF_FAST"])
    return [f"vfast fast 0 dc {fast * vdd:g}", f"vdcm dcm 0 dc {dcm * vdd:g}"]


def deck_head(env, r, title):
    """Title, the run's header and netlist, the kit cells and the range's static pins."""
    return [title,
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            ".include kit_cells.spice",
            *range_sources(env, r)]


def shared_bias(vdd, wires):
    """s: one bias for the block fixtures, which draw no current from its lines."""
    return fixture("s", ["xbias"], wires=wires) + [f"vs_sup s_vdd 0 {vdd}", "is_ref s_vdd s_ibias 10u"]


def chain_deck(env, r):
    vdd = float(env["SIGNOFF_VDD"])
    vcm = float(env["SIGNOFF_VCM"])
    wires = wiring_loads(env)
    lines = deck_head(env, r, "narzcd chain runs for the behavioural model")

    # a: the whole chain with a supply source a block
    lines += fixture("a", BLOCKS, split_supply=True, wires=wires)
    lines += [f"va_sup a_vdd 0 dc {vdd} ac 0",
              "ia_ref a_vdd a_ibias 10u",
              f"va_p a_sp 0 dc {vcm} ac 1",
              f"va_m a_sm 0 dc {vcm}",
              "ra_p a_sp a_inp 1k",
              "ra_m a_sm a_inm 1k",
              "xa_load a_out 0 0 a_vdd a_vdd a_outb sky130_fd_sc_hd__inv_4"]

    lines += [f".csparam vddv={vdd}", f".csparam vcmv={vcm}", ".control", *operating_points(r)]
    lines += chain_control(r, vdd)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_deck(env, values, r):
    vdd = float(env["SIGNOFF_VDD"])
    vcm = float(env["SIGNOFF_VCM"])
    wires = wiring_loads(env)
    lines = deck_head(env, r, "narzcd block runs for the behavioural model") + shared_bias(vdd, wires)
    lines_bias = ["PB1", "PB2", "PB3"]

    # b: second stage driven at OP, OM, free X
    lines += fixture("b", ["xstage2", "xout", "xinv"], shared=lines_bias, wires=wires)
    lines += [f"vb_sup b_vdd 0 {vdd}",
              "vb_p b_op 0 dc 0", "vb_m b_om 0 dc 0",
              "xb_load b_out 0 0 b_vdd b_vdd b_outb sky130_fd_sc_hd__inv_4"]

    # e: second stage with X held
    lines += fixture("e", ["xstage2", "xout", "xinv"], shared=lines_bias, wires=wires)
    lines += [f"ve_sup e_vdd 0 {vdd}",
              "ve_p e_op 0 dc 0", "ve_m e_om 0 dc 0", "ve_x e_x 0 dc 0 ac 0",
              "xe_load e_out 0 0 e_vdd e_vdd e_outb sky130_fd_sc_hd__inv_4"]

    # c: output stage and inverter driven at X
    lines += fixture("c", ["xout", "xinv"], shared=lines_bias, wires=wires)
    lines += [f"vc_sup c_vdd 0 {vdd}", "vc_x c_x 0 dc 0",
              "xc_load c_out 0 0 c_vdd c_vdd c_outb sky130_fd_sc_hd__inv_4"]

    # g: output stage with XB held
    lines += fixture("g", ["xout", "xinv"], shared=lines_bias, wires=wires)
    lines += [f"vg_sup g_vdd 0 {vdd}", "vg_x g_x 0 dc 0",
              "vg_xb g_xb 0 dc 0 ac 0",
              "xg_load g_out 0 0 g_vdd g_vdd g_outb sky130_fd_sc_hd__inv_4"]

    # d: kit inverter alone, and with its output held
    lines += fixture("d", ["xinv"], wires=wires)
    lines += [f"vd_sup d_vdd 0 {vdd}", "vd_xb d_xb 0 dc 0",
              "xd_load d_out 0 0 d_vdd d_vdd d_outb sky130_fd_sc_hd__inv_4"]
    lines += fixture("h", ["xinv"], wires=wires)
    lines += [f"vh_sup h_vdd 0 {vdd}", "vh_xb h_xb 0 dc 0", "vh_out h_out 0 dc 0 ac 0"]

    # y: preamplifier with OUT held high at each hysteresis code, code 0 as reference
    if r == "dcm":
        for code in (0, *HYS_CODES):
            tag = f"y{code}"
            pins = {"OUT": f"{tag}_vdd", "HYS1": f"{tag}_vdd" if code & 2 else "0",
                    "HYS0": f"{tag}_vdd" if code & 1 else "0"}
            lines += fixture(tag, ["xpre", "xncap"], shared=lines_bias, pins=pins, wires=wires)
            lines += [f"v{tag}_sup {tag}_vdd 0 {vdd}", f"v{tag}_p {tag}_inp 0 dc {vcm}",
                      f"v{tag}_m {tag}_inm 0 dc {vcm}"]

    lines += [f".csparam vddv={vdd}", f".csparam vcmv={vcm}", ".control", *operating_points(r)]
    # the chain's results that the fixtures start from
    for name in ("level", "trip", *(f"pre_{label(step)}" for step in PREAMP_STEPS)):
        lines.append(f"set {name} = \"{values[f'{name}_{r}']:.9g}\"")
    lines += block_control(r, vdd)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_points(r):
    lines = ["set num_threads=1"]
    # the idle mirror legs' drains sit nanovolts above VSS, where a direct Newton solve never
    # converges, so every operating point of this range starts with gmin stepping
    if r == "dcm":
        lines.append("option noopiter")
    return lines


def label(value):
    """A name part for a signed number, 0.05 as p0d05 and -0.2 as m0d2."""
    return ("m" if value < 0 else "p") + f"{abs(value):g}".replace(".", "d")


PREAMP_STEPS = [0.0, 0.01, -0.01, 0.05, -0.05, 0.2, -0.2]


def bisection(searches, half, r):
    """Control lines that bisect several thresholds side by side, one operating point a step.

    Each search is (key, low, high, apply, rising, name, offset): apply holds the lines that
    set its fixture from $KEY_mid, and the fixture's OUT rises (or falls) with it.
    """
    out = []
    for key, low, high, *_ in searches:
        out += [f"let edge = {low}", f"set {key}_low = \"$&edge\"",
                f"let edge = {high}", f"set {key}_high = \"$&edge\""]
    out += [f"repeat {BISECTIONS}"]
    for key, *_ in searches:
        out += [f"  let mid = (${key}_low + ${key}_high)/2", f"  set {key}_mid = \"$&mid\""]
    for _, _, _, apply, *_ in searches:
        out += [f"  {line}" for line in apply]
    out += ["  op"]
    for key, _, _, _, rising, *_ in searches:
        above, below = ("high", "low") if rising else ("low", "high")
        out += [f"  if v({key}_out) gt {half:.6g}",
                f"    set {key}_{above} = \"${key}_mid\"",
                "  else",
                f"    set {key}_{below} = \"${key}_mid\"",
                "  end"]
    out += ["end"]
    for key, _, _, _, _, name, offset in searches:
        out += [f"let value = (${key}_low + ${key}_high)/2{offset}",
                f"set {name} = \"$&value\"",
                f"echo \"fit {name}_{r} $&value\""]
    return out


def chain_control(r, vdd):
    """Control lines of the chain deck; results are echoed as 'fit NAME_RANGE VALUE'."""
    half = vdd / 2
    out = [f"* {r} range"]

    # preamplifier transfer, INM at the common mode, and block currents at 50 mV
    for step in PREAMP_STEPS:
        out += [f"let input = vcmv + {step}",
                "alter va_p dc = $&input",
                "op",
                "let output = v(a_op) - v(a_om)",
                f"echo \"fit pre_{label(step)}_{r} $&output\""]
        if step == 0:
            out += [f"echo \"fit vref_{r} $&v(a_ibias)\"",
                    "let level = (v(a_op) + v(a_om))/2",
                    f"echo \"fit level_{r} $&level\""]
        if step == 0.05:
            for block in BLOCKS:
                out += [f"let current = i(va_{block})",
                        f"echo \"fit current_{block}_{r} $&current\""]
            out += ["let current = -i(va_sup)",
                    f"echo \"fit current_total_{r} $&current\""]

    # trip point of the chain
    out += bisection([("a", "vcmv - 0.03", "vcmv + 0.03", ["alter va_p dc = $a_mid"], True,
                       "trip", " - vcmv")], half, r)

    # preamplifier gain and pole, and input capacitance, at the trip point
    out += ["let input = vcmv + $trip",
            "alter va_p dc = $&input",
            "ac dec 20 1k 10g",
            "let gain = mag((v(a_op) - v(a_om))/(v(a_inp) - v(a_inm)))",
            "let input_c = imag((v(a_sp) - v(a_inp))/1k/v(a_inp))/(2*pi*real(frequency))",
            f"wrdata gain_{r}.txt gain",
            "let input_c_10meg = input_c[80]",
            f"echo \"fit cin_{r} $&input_c_10meg\""]

    # supply coupling against frequency: X's answer to the supply over its answer to the input
    out += ["alter va_p acmag = 0", "alter va_sup acmag = 1",
            "ac dec 20 1k 10g",
            "let real_part = real(v(a_x))",
            "let imaginary_part = imag(v(a_x))",
            f"wrdata supply_{r}.txt real_part imaginary_part",
            "alter va_sup acmag = 0", "alter va_p acmag = 1",
            "ac dec 20 1k 10g",
            "let answer = v(a_x)/(v(a_inp) - v(a_inm))",
            "let real_part = real(answer)",
            "let imaginary_part = imag(answer)",
            f"wrdata input_{r}.txt real_part imaginary_part"]

    # trip point at the two levels of a 100 mVpp supply ripple
    for step in (-SUPPLY_STEP, SUPPLY_STEP):
        out += [f"alter va_sup dc = {vdd + step:.4f}"]
        out += bisection([("a", "vcmv - 0.03", "vcmv + 0.03", ["alter va_p dc = $a_mid"], True,
                           f"trip_supply_{label(step)}", " - vcmv")], (vdd + step) / 2, r)
    out += [f"alter va_sup dc = {vdd}"]
    return out


def block_control(r, vdd):
    """Control lines of the block deck; results are echoed as 'fit NAME_RANGE VALUE'."""
    half = vdd / 2
    out = [f"* {r} range"]

    # second-stage balance, output-stage and inverter thresholds, side by side; OUT rises with
    # the input in b and c, and falls with XB in d
    searches = [("b", "-0.1", "0.1", ["let op_b = $level + $b_mid/2", "let om_b = $level - $b_mid/2",
                                      "alter vb_p dc = $&op_b", "alter vb_m dc = $&om_b"], True, "balance", ""),
                ("c", "0", "vddv", ["alter vc_x dc = $c_mid"], True, "threshold", ""),
                ("d", "0", "vddv", ["alter vd_xb dc = $d_mid"], False, "inverter", "")]
    out += bisection(searches, half, r)

    # input at which the preamplifier with OUT high gives the second stage's balance, each code;
    # its transfer is close to linear over the steps, so two secant steps from the trip point and
    # 20 mV below it take the place of a bisection of 26 operating points
    if r == "dcm":
        codes = (0, *HYS_CODES)
        for code in codes:
            out += ["let edge = vcmv + $trip", f"set y{code}_a = \"$&edge\"",
                    "let edge = vcmv + $trip - 0.02", f"set y{code}_b = \"$&edge\""]
        for point in ("a", "b"):
            out += [f"alter vy{code}_p dc = $y{code}_{point}" for code in codes]
            out += ["op"]
            for code in codes:
                out += [f"let miss = v(y{code}_op) - v(y{code}_om) - $balance",
                        f"set y{code}_miss_{point} = \"$&miss\""]
        out += ["repeat 2"]
        for code in codes:
            out += [f"  let next = $y{code}_b - ($y{code}_miss_b)*($y{code}_b - $y{code}_a)/(($y{code}_miss_b) - ($y{code}_miss_a))",
                    f"  set y{code}_a = \"$y{code}_b\"",
                    f"  set y{code}_miss_a = \"$y{code}_miss_b\"",
                    f"  set y{code}_b = \"$&next\"",
                    f"  alter vy{code}_p dc = $y{code}_b"]
        out += ["  op"]
        for code in codes:
            out += [f"  let miss = v(y{code}_op) - v(y{code}_om) - $balance",
                    f"  set y{code}_miss_b = \"$&miss\""]
        out += ["end"]
        for code in codes:
            out += [f"let value = $y{code}_b - vcmv",
                    f"echo \"fit hys_input_{code}_{r} $&value\"",
                    f"echo \"fit hys_miss_{code}_{r} $y{code}_miss_b\""]

    # rails of X with the preamplifier's outputs at 50 mV either way
    for side, step in (("high", 0.05), ("low", -0.05)):
        out += [f"let drive = $balance + $pre_{label(step)} - $pre_p0",
                "let op_b = $level + drive/2",
                "let om_b = $level - drive/2",
                "alter vb_p dc = $&op_b",
                "alter vb_m dc = $&om_b",
                "op",
                f"set xrail_{side} = \"$&v(b_x)\"",
                f"echo \"fit xrail_{side}_{r} $&v(b_x)\""]

    # second-stage current into X held at the threshold
    out += ["alter ve_x dc = $threshold"]
    drives = [("zero", "0"), ("up", "0.001"), ("down", "-0.001")]
    drives += [(f"pre_{label(s)}", f"$pre_{label(s)} - $pre_p0") for s in (0.01, -0.01, 0.05, -0.05)]
    for name, drive in drives:
        out += [f"let input = $balance + {drive}",
                "let op_e = $level + input/2",
                "let om_e = $level - input/2",
                "alter ve_p dc = $&op_e",
                "alter ve_m dc = $&om_e",
                "op",
                "let current = i(ve_x)",
                f"echo \"fit stage2_{name}_{r} $&current\""]
    # and near the rails, with the preamplifier's outputs at 10 mV either way: towards the rail,
    # where X settles after a decision, and away from it, where X leaves it on the next step
    for kind, side, step in RAIL_DRIVES:
        out += [f"let input = $balance + $pre_{label(step)} - $pre_p0",
                "let op_e = $level + input/2",
                "let om_e = $level - input/2",
                "alter ve_p dc = $&op_e",
                "alter ve_m dc = $&om_e"]
        for index, offset in enumerate(RAIL_OFFSETS):
            level = f"{offset}" if side == "low" else f"$xrail_high - {offset}"
            out += [f"let level_x = {level}",
                    "alter ve_x dc = $&level_x",
                    "op",
                    "let current = i(ve_x)",
                    f"echo \"fit stage2_{kind}_{side}_{index}_{r} $&current\""]
    out += ["let op_e = $level + $balance/2",
            "let om_e = $level - $balance/2",
            "alter ve_p dc = $&op_e",
            "alter ve_m dc = $&om_e"]
    for shift in (0.02, -0.02):
        out += [f"let level_x = $threshold + {shift}",
                "alter ve_x dc = $&level_x",
                "op",
                "let current = i(ve_x)",
                f"echo \"fit stage2_x{label(shift)}_{r} $&current\""]

    # output-stage currents with XB held at the inverter's threshold
    out += ["alter vg_xb dc = $inverter"]
    for shift in OUTSTAGE_SHIFTS:
        out += [f"let level_x = $threshold + {shift}",
                "alter vg_x dc = $&level_x",
                "op",
                "let current = i(vg_xb)",
                f"echo \"fit outstage_{label(shift)}_{r} $&current\""]
    out += ["alter vg_x dc = 0"]
    for name, level in (("low", "0.3"), ("high", f"{vdd - 0.3:.4f}"), ("mid", "$inverter")):
        out += [f"alter vg_xb dc = {level}",
                "op",
                "let current = i(vg_xb)",
                f"echo \"fit pullup_{name}_{r} $&current\""]

    # gate-drain capacitance of the output stage, X held at the threshold and XB at the inverter's
    out += ["alter vg_x dc = $threshold", "alter vg_xb acmag = 1",
            "ac lin 1 10meg 10meg",
            "let cmiller = imag(i(vg_x))/(2*pi*1e7)",
            f"echo \"fit cmiller_{r} $&cmiller\"",
            "alter vg_xb acmag = 0"]

    # capacitance at the inverter's output, at 1 GHz, where its conductance is small
    out += ["alter vh_out acmag = 1", f"alter vh_out dc = {half}", "alter vh_xb dc = 0",
            "ac lin 1 1g 1g",
            "let cout = -imag(i(vh_out))/(2*pi*1e9)",
            f"echo \"fit cout_{r} $&cout\"",
            "alter vh_out acmag = 0"]

    # inverter drive, output held at half the supply
    for name, level in (("low", "0"), ("high", f"{vdd}")):
        out += [f"alter vh_xb dc = {level}",
                "op",
                "let current = i(vh_out)",
                f"echo \"fit inverter_drive_{name}_{r} $&current\""]

    return out


STEP_UNIT = {"fast": 10e-9, "low": 50e-9, "dcm": 125e-9}
# time steps a unit; 400 in the discontinuous range still keep its step at 0.3 ns
STEP_POINTS = {"fast": 800, "low": 800, "dcm": 400}
JUMP_START = 4.9
JUMP_STOP = 5.45
KICK_START = 11
SHARE_START = 15
STEP_STOP = 17


def pwl(points):
    return "[ " + " ".join(f"{value:.6g}" for point in points for value in point) + " ]"


def step_deck(env, values, r):
    """Steps through each block alone, in the states that the delay bench's steps start from."""
    vdd = float(env["SIGNOFF_VDD"])
    vcm = float(env["SIGNOFF_VCM"])
    wires = wiring_loads(env)
    lines = deck_head(env, r, "narzcd block steps for the behavioural model") + shared_bias(vdd, wires)
    shared = ["PB1", "PB2", "PB3"]

    # k: preamplifier with X held at the rail that each step starts from
    lines += fixture("k", ["xpre", "xncap", "xstage2", "xout"], shared=shared, wires=wires)
    lines += [f"vk_sup k_vdd 0 {vdd}", f"vk_p k_sp 0 pwl(0 {vcm} 1 {vcm})", f"vk_m k_sm 0 dc {vcm}",
              "rk_p k_sp k_inp 1k", "rk_m k_sm k_inm 1k", "vk_x k_x 0 pwl(0 0 1 0)"]

    # b: second stage driven by ramps between the preamplifier's levels, X free
    lines += fixture("b", ["xstage2", "xout", "xinv"], shared=shared, wires=wires)
    lines += [f"vb_sup b_vdd 0 {vdd}", "vb_p b_op 0 pwl(0 0 1 0)", "vb_m b_om 0 pwl(0 0 1 0)",
              "xb_load b_out 0 0 b_vdd b_vdd b_outb sky130_fd_sc_hd__inv_4"]

    # c: output stage and inverter driven by ramps of X
    lines += fixture("c", ["xout", "xinv"], shared=shared, wires=wires)
    lines += [f"vc_sup c_vdd 0 {vdd}", "vc_x c_x 0 pwl(0 0 1 0)",
              "xc_load c_out 0 0 c_vdd c_vdd c_outb sky130_fd_sc_hd__inv_4"]

    lines += [".control", *operating_points(r)]

    def v(name):
        return values[f"{name}_{r}"]

    unit = STEP_UNIT[r]
    trip, level, balance = vcm + v("trip"), v("level"), v("balance")
    low_x, high_x, threshold = v("xrail_low"), v("xrail_high"), v("threshold")
    edge = 1e-9
    preamp_input = [(0, trip - 0.05), (2 * unit, trip - 0.05), (2 * unit + edge, trip + 0.01),
                    (5.5 * unit, trip + 0.01), (5.5 * unit + edge, trip + 0.05),
                    (7 * unit, trip + 0.05), (7 * unit + edge, trip - 0.01),
                    (10 * unit, trip - 0.01), (10 * unit + edge, trip),
                    (13 * unit, trip), (13 * unit + edge, trip + 0.05), (STEP_STOP * unit, trip + 0.05)]
    hold_x = [(0, low_x), (5 * unit, low_x), (5 * unit + edge, high_x), (KICK_START * unit, high_x),
              (KICK_START * unit + 0.1 * unit, threshold), (13 * unit, threshold),
              (13 * unit + 0.1 * unit, high_x), (SHARE_START * unit, high_x),
              (SHARE_START * unit + 0.1 * unit, threshold), (STEP_STOP * unit, threshold)]
    drives = [balance + v("pre_m0d05") - v("pre_p0"), balance + v("pre_p0d01") - v("pre_p0"),
              balance + v("pre_p0d05") - v("pre_p0"), balance + v("pre_m0d01") - v("pre_p0")]
    ramp = 0.2 * unit
    drive = [(0, drives[0]), (2 * unit, drives[0]), (2 * unit + ramp, drives[1]),
             (5.5 * unit, drives[1]), (5.5 * unit + ramp, drives[2]),
             (7 * unit, drives[2]), (7 * unit + ramp, drives[3]), (STEP_STOP * unit, drives[3])]
    ramp_x = 0.1 * unit
    output_x = [(0, low_x), (2 * unit, low_x), (2 * unit + ramp_x, high_x),
                (7 * unit, high_x), (7 * unit + ramp_x, low_x), (STEP_STOP * unit, low_x)]
    lines += [f"* {r} range",
              f"alter @vk_p[pwl] = {pwl(preamp_input)}",
              f"alter @vk_x[pwl] = {pwl(hold_x)}",
              f"alter @vb_p[pwl] = {pwl([(t, level + d / 2) for t, d in drive])}",
              f"alter @vb_m[pwl] = {pwl([(t, level - d / 2) for t, d in drive])}",
              f"alter @vc_x[pwl] = {pwl(output_x)}",
              f"tran {unit / STEP_POINTS[r]:.4g} {STEP_STOP * unit:.4g}",
              f"wrdata steps_{r}.txt v(k_inp)-v(k_inm) v(k_op)-v(k_om) v(b_op)-v(b_om) v(b_x) v(c_x) v(c_xb) v(k_x)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_names(r):
    """Every value that the chain deck must leave for range r."""
    names = ["vref", "level", "trip", "cin", "current_total"]
    names += [f"pre_{label(step)}" for step in PREAMP_STEPS]
    names += [f"current_{block}" for block in BLOCKS]
    names += [f"trip_supply_{label(s)}" for s in (-SUPPLY_STEP, SUPPLY_STEP)]
    return [f"{name}_{r}" for name in names]


def block_names(r):
    """Every value that the block deck must leave for range r."""
    names = ["cout", "cmiller", "balance", "threshold", "inverter", "xrail_high", "xrail_low",
             "pullup_low", "pullup_high", "pullup_mid", "inverter_drive_low", "inverter_drive_high"]
    names += ["stage2_zero", "stage2_up", "stage2_down"]
    names += [f"stage2_pre_{label(s)}" for s in (0.01, -0.01, 0.05, -0.05)]
    names += [f"stage2_x{label(s)}" for s in (0.02, -0.02)]
    names += [f"stage2_{kind}_{side}_{k}" for kind, side, _ in RAIL_DRIVES for k in range(len(RAIL_OFFSETS))]
    names += [f"outstage_{label(s)}" for s in OUTSTAGE_SHIFTS]
    if r == "dcm":
        names += [f"hys_{kind}_{code}" for kind in ("input", "miss") for code in (0, *HYS_CODES)]
    return [f"{name}_{r}" for name in names]


def output_threshold(params, r):
    """X at which the model's output-stage nmos sinks the pull-up current with XB at the inverter's threshold."""
    target = params[f"ipu_{r}"] * math.tanh((params["vdd0"] - params["vinv"]) / params["pu_knee"])
    knee = math.tanh(params["vinv"] / params["n_knee"])
    low, high = -0.5, 2.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        sink = model_fit.ekv_current(middle, params["isn"], params["vtn"], params["nn"], params["ut"]) * knee
        if sink > target:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def solve(function, target, low, high):
    """Root of function(x) = target on [low, high] by bisection, function rising."""
    if not (function(low) - target) * (function(high) - target) <= 0:
        raise ValueError("no root in the interval")
    rising = function(high) > function(low)
    for _ in range(100):
        middle = 0.5 * (low + high)
        if (function(middle) > target) == rising:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def fit(values, vdd, temp, folder, r):
    """Model parameters of range r from its block runs."""
    params = {"vdd0": vdd, "ut": model_fit.thermal_voltage(temp),
              "pu_knee": 0.15, "n_knee": 0.1, "vinv_width": 0.05, "out_knee": 0.2, "iref": 10e-6}

    def v(name, r):
        return values[f"{name}_{r}"]

    params["vinv"] = v("inverter", r)
    params["ion_n"] = abs(v("inverter_drive_high", r))
    params["ion_p"] = abs(v("inverter_drive_low", r))
    params["cout"] = v("cout", r)
    if not v("cmiller", r) > 0:
        raise SystemExit(f"error: the output stage's gate-drain capacitance came out as {v('cmiller', r):.3g} F")
    params["vref"] = v("vref", r)
    params["vref_slope"] = 0.05

    # output-stage nmos from the currents with XB held
    gates, currents = [], []
    pull_up = v("pullup_mid", r)
    for shift in OUTSTAGE_SHIFTS:
        sink = pull_up - v(f"outstage_{label(shift)}", r)
        if sink > 0:
            gates.append(v("threshold", r) + shift)
            currents.append(sink / math.tanh(params["vinv"] / params["n_knee"]))
    params["isn"], params["vtn"], params["nn"] = model_fit.fit_ekv(gates, currents, params["ut"])

    s = SUFFIX[r]
    params[f"a1_{s}"] = (v("pre_p0d01", r) - v("pre_m0d01", r)) / 0.02
    frequency, gain = read_curve(folder / f"gain_{r}.txt")
    if r == "dcm":
        # with the cell off, a zero fitted to the gain curve falls below the pole pair and leads
        # the steps by far more than the transistors do, so the pole pair stands alone
        params[f"f0_{s}"], params[f"q_{s}"] = model_fit.fit_pole_pair(frequency, gain)
        params[f"fz_{s}"] = FAR_ZERO
    else:
        params[f"fz_{s}"], params[f"f0_{s}"], params[f"q_{s}"] = model_fit.fit_second_order(frequency, gain)
    swing = 0.5 * (abs(v("pre_p0d2", r)) + abs(v("pre_m0d2", r)))
    params[f"v1max_{s}"] = model_fit.tanh_limit(params[f"a1_{s}"], 0.2, swing)
    params[f"cin_{s}"] = max(v("cin", r), 0.0)
    params[f"cmiller_{s}"] = v("cmiller", r)
    params[f"icell_{s}"] = v("current_xncap", r)
    params[f"idd_{s}"] = v("current_total", r) - params["iref"] - params[f"icell_{s}"]

    # second stage: currents into X held at the threshold and near both rails, and the free rails
    gm2 = (v("stage2_up", r) - v("stage2_down", r)) / 0.002
    drive = 0.5 * ((v("pre_p0d05", r) - v("pre_m0d05", r)))
    current = 0.5 * (v("stage2_pre_p0d05", r) - v("stage2_pre_m0d05", r))
    i2 = model_fit.tanh_limit(gm2, drive, current)
    balance, threshold = v("balance", r), v("threshold", r)
    points = [(balance, threshold, v("stage2_zero", r), 1),
              (balance + 0.001, threshold, v("stage2_up", r), 1),
              (balance - 0.001, threshold, v("stage2_down", r), 1),
              (balance, threshold + 0.02, v("stage2_xp0d02", r), 1),
              (balance, threshold - 0.02, v("stage2_xm0d02", r), 1)]
    for step in (0.01, -0.01, 0.05, -0.05):
        points.append((balance + v(f"pre_{label(step)}", r) - v("pre_p0", r), threshold,
                       v(f"stage2_pre_{label(step)}", r), 1))
    for kind, side, step in RAIL_DRIVES:
        for index, offset in enumerate(RAIL_OFFSETS):
            level = offset if side == "low" else v("xrail_high", r) - offset
            points.append((balance + v(f"pre_{label(step)}", r) - v("pre_p0", r), level,
                           v(f"stage2_{kind}_{side}_{index}", r), 1))
    points.append((balance + v("pre_p0d05", r) - v("pre_p0", r), v("xrail_high", r), 0.0, 3))
    points.append((balance + v("pre_m0d05", r) - v("pre_p0", r), v("xrail_low", r), 0.0, 3))
    drives, levels, currents, weights = (np.array(column) for column in zip(*points))
    names = ["i2", "gm2", "vos2", "knee_up", "knee_down", "xtop", "clm_up", "clm_down"]

    def residuals(x):
        trial = dict(zip(names, x), xbal=threshold)
        return weights * (model_fit.stage2_current(trial, drives, levels) - currents) / i2

    start = [i2, gm2, balance, 0.2, 0.2, v("xrail_high", r) + 0.1, 0.3, 0.3]
    lower = [0.5 * i2, 0.5 * gm2, balance - 0.02, 0.02, 0.02, v("xrail_high", r), 0.0, 0.0]
    upper = [2 * i2, 2 * gm2, balance + 0.02, 1.0, 1.0, v("xrail_high", r) + 1.0, 1.5, 1.5]
    best, _ = model_fit.least_squares(residuals, start, lower, upper)
    for name, value in zip(names, best):
        params[f"{name}_{s}"] = float(value)
    params[f"xbal_{s}"] = threshold

    pull_up = v("pullup_mid", r)
    params[f"ipu_{s}"] = pull_up / math.tanh((vdd - params["vinv"]) / params["pu_knee"])
    slope = (v("pullup_low", r) - v("pullup_high", r)) / (vdd - 0.6)
    params[f"lambda_pu_{s}"] = slope / pull_up

    # input offset that puts the model's trip where the blocks' trip is
    stage2 = {name: params[f"{name}_{s}"] for name in names + ["xbal"]}
    threshold_model = output_threshold(params, s)
    balance_model = solve(lambda d: float(model_fit.stage2_current(stage2, d, threshold_model)), 0.0,
                          balance - 0.1, balance + 0.1)
    v1max, a1 = params[f"v1max_{s}"], params[f"a1_{s}"]
    params[f"vos_{s}"] = v("trip", r) - v1max / a1 * math.atanh(balance_model / v1max)

    # supply coupling from the trip points at the ripple's two levels
    trips = (v(f"trip_supply_{label(-SUPPLY_STEP)}", r), v("trip", r), v(f"trip_supply_{label(SUPPLY_STEP)}", r))
    params[f"ksup_{s}"], params[f"ksup2_{s}"] = model_fit.supply_terms(trips, SUPPLY_STEP)
    # and its shape against frequency: X's answer to the supply over its answer to the input
    frequency, supply = read_complex(folder / f"supply_{r}.txt")
    _, answer = read_complex(folder / f"input_{r}.txt")
    coupling = supply / answer
    params[f"fsup_{s}"], share = model_fit.supply_shape(frequency, coupling, SUPPLY_PLATEAU)
    params[f"ksup_hf_{s}"] = params[f"ksup_{s}"] * share
    fit_steps(params, values, folder, r, s)
    if r == "dcm":
        params.update(hysteresis_steps(values))
    return params


def hysteresis_steps(values):
    """Each code's fall of the preamplifier's balance input with OUT high, from code 0's."""
    steps = {}
    for code in (0, *HYS_CODES):
        # 10 uV at the preamplifier's output is about 3 uV at its input
        if abs(values[f"hys_miss_{code}_dcm"]) > 1e-5:
            raise SystemExit(f"error: the balance search of hysteresis code {code} did not converge")
    for code in HYS_CODES:
        step = values["hys_input_0_dcm"] - values[f"hys_input_{code}_dcm"]
        if not 0 < step < 0.06:
            raise SystemExit(f"error: hysteresis code {code} moves the preamplifier's balance by "
                             f"{step * 1e3:.3g} mV, not down by less than 60 mV")
        steps[f"hys{code}_d"] = step
    return steps


def fit_steps(params, values, folder, r, s):
    """Loading factors and capacitances that give each block's own step times, from the block steps."""
    data = np.loadtxt(folder / f"steps_{r}.txt")
    if data.ndim != 2 or data.shape[1] != 14:
        raise SystemExit(f"error: steps_{r}.txt is garbled")
    time = data[:, 0]
    preamp_input, preamp_output, drive, x_free, x_driven, xb_free = (data[:, k] for k in (1, 3, 5, 7, 9, 11))
    held_x = data[:, 13]
    unit = STEP_UNIT[r]
    vcm = float(os.environ["SIGNOFF_VCM"])

    def v(name):
        return values[f"{name}_{r}"]

    # preamplifier: loading with X held low (rising step) and high (falling step)
    a1, v1max, vos = params[f"a1_{s}"], params[f"v1max_{s}"], params[f"vos_{s}"]
    omega, q, lead = 2 * math.pi * params[f"f0_{s}"], params[f"q_{s}"], params[f"f0_{s}"] / params[f"fz_{s}"]
    level = v("balance")

    def preamp_delay(start, rising):
        begin = start - 0.5 * unit
        u0 = v1max * math.tanh(a1 * (np.interp(begin, time, preamp_input) - vos) / v1max)

        def delay(factor):
            def derivative(y, vin):
                u = v1max * math.tanh(a1 * (vin - vos) / v1max)
                return [omega * y[1] / factor, omega * (u - y[0] - y[1] / q)]

            grid, states = model_fit.integrate(derivative, [u0, 0.0], begin, start + 3 * unit,
                                               1 / (20 * omega), time, [preamp_input])
            return model_fit.crossing(grid, states[:, 0] + lead * states[:, 1], level, start, rising) - start
        target = model_fit.crossing(time, preamp_output, level, start, rising) - start
        return model_fit.bisect_parameter(delay, target, 0.3, 6.0, 20) - 1

    params[f"load_low_{s}"] = preamp_delay(2 * unit, True)
    params[f"load_high_{s}"] = preamp_delay(7 * unit, False)

    # X pushes OP - OM down as it rises, by kick_low over its whole range and by kick more over
    # its upper range, where the pair device on OM is in triode. Its jump from the lower to the
    # upper rail (input 10 mV past the trip) and its fall from the upper rail to the threshold
    # (input at the trip) give both, and the model's answer is linear in each, so a run with a
    # unit of each is scaled by least squares.
    x_rate = np.gradient(held_x, time)
    middle = 0.5 * (params[f"xbal_{s}"] + params[f"xtop_{s}"])

    def upper(vx):
        return 0.5 * (1 + math.tanh((vx - middle) / 0.1))

    def unit_answer(begin, end, share, step):
        def kicked(y, vx, rate_x):
            loading = 1 + params[f"load_low_{s}"] + (params[f"load_high_{s}"] - params[f"load_low_{s}"]) \
                * 0.5 * (1 + math.tanh((vx - middle) / 0.05))
            return [(omega * y[1] - share(vx) * rate_x) / loading, omega * (-y[0] - y[1] / q)]
        grid, states = model_fit.integrate(kicked, [0.0, 0.0], begin, end, step, time, [held_x, x_rate])
        window = (time >= begin) & (time <= end)
        return np.interp(time[window], grid, states[:, 0] + lead * states[:, 1])

    windows = []
    for begin, end, step in ((JUMP_START * unit, JUMP_STOP * unit, 1e-10),
                             (KICK_START * unit, 13 * unit, 1 / (20 * omega))):
        window = (time >= begin) & (time <= end)
        answer = preamp_output[window] - float(np.interp(begin, time, preamp_output))
        windows.append(([unit_answer(begin, end, lambda vx: 1.0, step), unit_answer(begin, end, upper, step)],
                        answer))
    kick_low, kick = model_fit.window_scales(windows)
    params[f"kick_low_{s}"], params[f"kick_{s}"] = kick_low, kick

    # the same fall of X with the output far from zero (50 mV at the input) shows how much of
    # the loading's change comes back onto the output as charge
    begin, end = SHARE_START * unit, STEP_STOP * unit
    rest = float(np.interp(begin, time, preamp_output))
    window = (time >= begin) & (time <= end)
    measured = preamp_output[window] - rest
    load_low, load_high = params[f"load_low_{s}"], params[f"load_high_{s}"]

    def answer(share):
        def derivative(y, vx, rate_x):
            edge = 0.5 * (1 + math.tanh((vx - middle) / 0.05))
            loading = 1 + load_low + (load_high - load_low) * edge
            loading_rate = (load_high - load_low) * 0.5 / 0.05 / math.cosh((vx - middle) / 0.05) ** 2 * rate_x
            kicked_rate = (kick_low + kick * upper(vx)) * rate_x
            return [(omega * y[1] - kicked_rate - share * y[0] * loading_rate) / loading,
                    omega * (u0 - y[0] - y[1] / q)]
        u0 = v1max * math.tanh(a1 * (np.interp(begin, time, preamp_input) - vos) / v1max)
        grid, states = model_fit.integrate(derivative, [u0, 0.0], begin, end, 1 / (20 * omega), time,
                                           [held_x, x_rate])
        return np.interp(time[window], grid, states[:, 0] + lead * states[:, 1] - u0)

    # least squares over the answer's whole course, on a grid and then refined
    shares = np.linspace(-2.0, 3.0, 51)
    errors = [float(np.sum((answer(w) - measured) ** 2)) for w in shares]
    k = int(np.argmin(errors))
    low, high = shares[max(k - 1, 0)], shares[min(k + 1, shares.size - 1)]
    for _ in range(20):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if np.sum((answer(first) - measured) ** 2) < np.sum((answer(second) - measured) ** 2):
            high = second
        else:
            low = first
    params[f"charge_share_{s}"] = float(0.5 * (low + high))

    def node_capacitance(current, prepare, conductance, state, begin, start, driving, node, level, rising,
                         lowest):
        """Capacitance that lets a node driven by current(y, *u) cross level when the block's node does.

        prepare maps the driving inputs to the arrays that current takes, once a trial.
        """
        def delay(capacitance):
            # explicit steps stay stable under twice the node's time constant at its steepest
            step = min(unit / 400, 2 * capacitance / conductance)
            return model_fit.integrate_node(lambda y, *u: current(y, *u) / capacitance, state, begin,
                                            start + 3 * unit, step, time, driving, level, start, rising,
                                            prepare) - start
        target = model_fit.crossing(time, node, level, start, rising) - start
        return model_fit.search_parameter(delay, target, lowest, 1e-12, 20)

    # second stage: capacitance at X below and above the threshold
    names = ["i2", "gm2", "vos2", "knee_up", "knee_down", "xtop", "clm_up", "clm_down", "xbal"]
    stage2 = {name: params[f"{name}_{s}"] for name in names}
    threshold = v("threshold")
    steepest = stage2["i2"] * (1 + stage2["clm_up"] + stage2["clm_down"]) / min(stage2["knee_up"], stage2["knee_down"])
    i2, xtop, xbal = stage2["i2"], stage2["xtop"], stage2["xbal"]
    knee_up, knee_down, clm_up, clm_down = (stage2[name] for name in ("knee_up", "knee_down", "clm_up", "clm_down"))

    def stage2_current(vx, d):
        return float(model_fit.stage2_current(stage2, d, vx))

    def steering(d):
        return [np.tanh(stage2["gm2"] * (d - stage2["vos2"]) / i2)]

    def steered_current(vx, steer):
        up = (0.5 * i2 * (1 + steer) * math.tanh((xtop - vx) / knee_up)
              * float(model_fit.length_factor(clm_up, xbal - vx)))
        down = (0.5 * i2 * (1 - steer) * math.tanh(vx / knee_down)
                * float(model_fit.length_factor(clm_down, vx - xbal)))
        return up - down

    # the search gives the whole capacitance at X, XB being still until X crosses, and the
    # gate-drain capacitance that the model places between X and XB is taken out of it
    cmiller = params[f"cmiller_{s}"]
    for name, start, rising in (("cx_low", 2 * unit, True), ("cx_high", 7 * unit, False)):
        begin = start - 0.5 * unit
        d0 = float(np.interp(begin, time, drive))
        x0 = solve(lambda x: -stage2_current(x, d0), 0.0, 0.0, stage2["xtop"])
        total = node_capacitance(steered_current, steering, steepest, x0, begin, start, [drive],
                                 x_free, threshold, rising, 10e-15 + cmiller)
        params[f"{name}_{s}"] = total - cmiller

    # output stage: capacitance at XB above the inverter's threshold (XB falls) and below it
    vinv, vdd = params["vinv"], params["vdd0"]
    ipu, lambda_pu, pu_knee, n_knee = params[f"ipu_{s}"], params[f"lambda_pu_{s}"], params["pu_knee"], params["n_knee"]

    # X's ramp also pushes charge into XB through the gate-drain capacitance
    def sinking(vx, rate_x):
        return [model_fit.ekv_current(vx, params["isn"], params["vtn"], params["nn"], params["ut"]), cmiller * rate_x]

    def output_current(vxb, sink, injected):
        return (ipu * (1 + lambda_pu * (vinv - vxb)) * math.tanh((vdd - vxb) / pu_knee) - sink * math.tanh(vxb / n_knee)
                + injected)

    steepest = ipu / pu_knee + model_fit.ekv_current(max(x_driven), params["isn"], params["vtn"], params["nn"],
                                                      params["ut"]) / n_knee
    driven_rate = np.gradient(x_driven, time)
    for name, start, rising in (("cxb_high", 2 * unit, False), ("cxb_low", 7 * unit, True)):
        begin = start - 0.1 * unit
        total = node_capacitance(output_current, sinking, steepest, float(np.interp(begin, time, xb_free)), begin,
                                 start, [x_driven, driven_rate], xb_free, vinv, rising, 2e-15 + cmiller)
        params[f"{name}_{s}"] = total - cmiller


def read_complex(path):
    """Frequency and complex values of a curve written by wrdata as real and imaginary parts."""
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}: garbled line: {line}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: no curve")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def read_curve(path):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}: garbled line: {line}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 2:
        raise ValueError(f"{path}: no curve")
    return [row[0] for row in rows], [row[1] for row in rows]


def control_text(name):
    """A bench's control file with its includes written out, as signoff writes them."""
    lines = []
    for line in (ROOT / "benches" / name).read_text().splitlines():
        match = re.match(r"^\.include (\S+)$", line.strip())
        lines += control_text(match.group(1)).splitlines() if match else [line]
    return "\n".join(lines) + "\n"


INCLUDE = re.compile(r"^\.include (\S+)$")
TOP_LEVEL = ".include ../spice/narzcd.spice"


def bench_parts(name):
    """Netlist and control lines of a bench deck, title left out."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    try:
        start = [line.strip().lower() for line in lines].index(".control")
        end = [line.strip().lower() for line in lines].index(".endc")
    except ValueError:
        raise SystemExit(f"error: benches/{name} has no control block") from None
    return lines[1:start], lines[start + 1:end]


def inline(lines):
    """Lines with every include of a bench file written out."""
    out = []
    for line in lines:
        match = INCLUDE.match(line.strip())
        out += control_text(match.group(1)).splitlines() if match else [line]
    return out


def bench_deck(env, bench, dut, first=(), title=None, control=None, parameters=()):
    """A bench deck of benches/ around dut in place of the top-level include, with the run's
    header, its own control lines if given, and first run ahead of the control block."""
    netlist, bench_control = bench_parts(bench)
    if sum(line.strip() == TOP_LEVEL for line in netlist) != 1:
        raise SystemExit(f"error: benches/{bench} does not include the top-level netlist once")
    netlist = [line for line in netlist if line.strip() != TOP_LEVEL]
    heading = title or (ROOT / "benches" / bench).read_text().splitlines()[0]
    lines = [heading, *dut, f".include {env['SIGNOFF_HEADER']}", ".include kit_cells.spice"]
    lines += inline(netlist)
    # after the fixture's defaults, as signoff writes them
    run = [("dcm", float(env["SIGNOFF_DCM"])), ("hys", float(env["SIGNOFF_HYS"]))]
    lines += [f".param {name}={value:.9g}" for name, value in [*run, *parameters]]
    lines += [".control", *first]
    lines += inline(bench_control) if control is None else control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(env, dut, first=(), waves=None):
    """The delay bench around either the transistors or the model."""
    control = None
    if waves:
        text = "\n".join(inline(bench_parts("delay.sp")[1]))
        control = text.replace("tran $&tstep $&tstop",
                               f"tran $&tstep $&tstop\nwrdata {waves} v(inp)-v(inm) v(out)").splitlines()
    return bench_deck(env, "delay.sp", dut, first, control=control)


def transistor_dut(env):
    """The flat extracted macro where the bench's netlist holds it, else its blocks under the top-level netlist."""
    if holds_macro(env):
        return [f".include {env['SIGNOFF_NETLIST']}"]
    return [f".include {env['SIGNOFF_NETLIST']}", f".include {ROOT / 'spice/narzcd.spice'}"]


def model_dut(params):
    card = " ".join(f"{name}={value:.6g}" for name, value in sorted(params.items()))
    return [".subckt narzcd VDD VSS INP INM FAST DCM HYS1 HYS0 IBIAS OUT",
            "nmodel VDD VSS INP INM FAST DCM HYS1 HYS0 IBIAS OUT narzcd_model",
            ".ends narzcd",
            f".model narzcd_model narzcd_va {card}"]


DELAY = re.compile(r"^delay_(rise|fall)_ns = (\S+)\s*$", re.M)


def delays(text, name):
    found = {m.group(1): float(m.group(2)) for m in DELAY.finditer(text)}
    if set(found) != {"rise", "fall"}:
        raise SystemExit(f"error: the {name} delay run printed no rising and falling delay")
    return found


def run_deck(deck, folder, name):
    """Runs a deck in folder and returns its exit status, log and notes.

    ngspice's notes go to their own file, so that no line of the log is split.
    """
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(notes, "w") as err:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err).returncode
    return status, log.read_text(), notes.read_text()


def run_ngspice(deck, folder, name):
    """Runs a deck in folder and returns its log; any error fails the bench."""
    status, text, notes = run_deck(deck, folder, name)
    both = text + notes
    if status != 0 or re.search(r"^error|Error:|Fatal", both, re.M):
        tail = "\n".join(both.splitlines()[-15:])
        raise SystemExit(f"error: ngspice failed on {name}.sp (exit {status}):\n{tail}")
    return text


def fitted_model(env, folder):
    """Chain and block runs of the run's range at its corner and the model parameters fitted to them, also left in model.json."""
    r, _ = run_range(env)
    (folder / "kit_cells.spice").write_text(kit_cells(env["PDK_ROOT"]))
    text = run_ngspice(chain_deck(env, r), folder, "chain")
    values = model_fit.read_results(text, chain_names(r))
    text = run_ngspice(block_deck(env, values, r), folder, "blocks")
    values.update(model_fit.read_results(text, block_names(r)))
    run_ngspice(step_deck(env, values, r), folder, "steps")
    params = fit(values, float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), folder, r)
    (folder / "model.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    return values, params


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", action="store_true", help="write the delay runs' waveforms")
    args = parser.parse_args()
    env = environment()
    r, code = run_range(env)
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    osdi = ROOT / "build/model/narzcd.osdi"
    if not osdi.exists():
        raise SystemExit(f"error: {osdi.relative_to(ROOT)} is not built (make model)")
    values, params = fitted_model(env, folder)

    runs = {}
    for name, dut, first in (("transistors", transistor_dut(env), []),
                             ("model", model_dut(params), [f"pre_osdi {osdi}"])):
        waves = f"{name}_waves.txt" if args.waves else None
        runs[name] = delays(run_ngspice(delay_deck(env, dut, first, waves), folder, f"delay_{name}"), name)

    suffix = SUFFIX[r]
    print(f"cell_current_ua = {params['icell_' + suffix] * 1e6:.4g}")
    print(f"supply_current_ua = {(params['idd_' + suffix] + params['icell_' + suffix] + params['iref']) * 1e6:.4g}")
    print(f"preamp_gain = {params['a1_' + suffix]:.4g}")
    print(f"preamp_natural_mhz = {params['f0_' + suffix] * 1e-6:.4g}")
    print(f"stage2_current_ua = {params['i2_' + suffix] * 1e6:.4g}")
    print(f"output_threshold_v = {params['xbal_' + suffix]:.4g}")
    if code:
        print(f"hysteresis_mv = {params[f'hys{code}_d'] * 1e3:.4g}")
    for name, run in runs.items():
        for direction, value in run.items():
            print(f"{name}_{direction}_ns = {value:.4g}")
    print(f"delay_error_pct = {model_fit.delay_error_pct(runs['model'], runs['transistors']):.4g}")


if __name__ == "__main__":
    main()
