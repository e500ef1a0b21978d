#!/usr/bin/env python3
"""Top-level wiring of the narzcd macro: the flat extraction's capacitance on a net less the blocks' own."""
import argparse
import pathlib
import re
import sys

# net: the limit in fF and the blocks' ports that it joins
BUDGET = {
    "OP": (6.0, [("narzcd_preamp", "OP"), ("narzcd_ncap", "OP"), ("narzcd_stage2", "OP")]),
    "OM": (6.0, [("narzcd_preamp", "OM"), ("narzcd_ncap", "OM"), ("narzcd_stage2", "OM")]),
    "X": (3.0, [("narzcd_stage2", "X"), ("narzcd_outstage", "X")]),
    "XB": (2.0, [("narzcd_outstage", "XB"), ("sky130_fd_sc_hd__inv_2", "A")]),
    "OUT": (8.0, [("narzcd_preamp", "OUT"), ("sky130_fd_sc_hd__inv_2", "Y")]),
}
MATCHED = [("OP", "OM")]
MATCH_PCT = 10.0

# a budget still missed stands in signoff/pending under this key, with its reason
PENDING_KEY = "macro_wiring_{net}"

VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_netlist(path):
    """Ports and the wiring capacitance on each net of a one-subcircuit extracted netlist.

    Names are read in lower case, since the flat extraction spells the top-level nets so.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing (signoff extract)")
    ports = None
    charge = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head[0] == "c":
            if len(words) < 4:
                raise SystemExit(f"error: {path}:{number}: garbled capacitor line")
            try:
                value = farads(words[3])
            except ValueError as problem:
                raise SystemExit(f"error: {path}:{number}: {problem}") from None
            for net in {words[1], words[2]}:
                charge[net] = charge.get(net, 0.0) + value
    if ports is None:
        raise SystemExit(f"error: {path} holds no subcircuit")
    return ports, charge


def wiring(macro, blocks):
    """Top-level wiring in fF per budgeted net; blocks maps a cell to its (ports, charge)."""
    ports, charge = macro
    result = {}
    for net, (_, joins) in BUDGET.items():
        if net.lower() not in charge:
            raise SystemExit(f"error: the macro's extraction has no net {net}")
        own = 0.0
        for cell, port in joins:
            cell_ports, cell_charge = blocks[cell]
            if port.lower() not in cell_ports:
                raise SystemExit(f"error: {cell} has no port {port}")
            own += cell_charge.get(port.lower(), 0.0)
        result[net] = (charge[net.lower()] - own) * 1e15
    return result


def read_pending(path):
    """Keys of signoff/pending."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def judge(result, pending=frozenset()):
    """Lines of the report and the number of failures.

    A missed budget fails unless signoff/pending lists it, and a listed one that is met fails too,
    since its row must then be removed.
    """
    lines = [f"{'net':<4} {'top level (fF)':>15} {'budget (fF)':>12}"]
    failures = 0

    def verdict(name, over):
        nonlocal failures
        listed = PENDING_KEY.format(net=name) in pending
        failures += over != listed
        if over:
            return "over, in signoff/pending" if listed else "over"
        return "met, but still in signoff/pending" if listed else "met"

    for net, (limit, _) in BUDGET.items():
        value = result[net]
        lines.append(f"{net:<4} {value:15.2f} {limit:12.1f}  {verdict(net, value > limit)}")
    for a, b in MATCHED:
        low, high = sorted([result[a], result[b]])
        spread = 100.0 * (high - low) / high if high > 0 else 0.0
        lines.append(f"{a} against {b}: {spread:.1f}% apart, at most {MATCH_PCT:.0f}%  "
                     f"{verdict(a + b, spread > MATCH_PCT)}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/extracted", help="signoff extract's netlists")
    parser.add_argument("--pending", default="signoff/pending", help="the open items")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    macro = read_netlist(folder / "narzcd.spice")
    cells = {cell for _, joins in BUDGET.values() for cell, _ in joins}
    blocks = {cell: read_netlist(folder / f"{cell}.spice") for cell in sorted(cells)}
    lines, failures = judge(wiring(macro, blocks), read_pending(args.pending))
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
