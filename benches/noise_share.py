#!/usr/bin/env python3
"""Share of the output noise at 1 MHz that comes from the preamplifier's load resistors."""
import os
import pathlib
import sys

RAW_FILE = "noise_devices.raw"
FREQUENCY = 1e6

# the res_high_po loads, which the kit's model splits into rhead and rbody. The preamplifier's
# loads are the only res_high_po in narzcd, so they are found by that split whether the
# macro is hierarchical (xdut.xpre.xrp1.rbody) or its flat extraction (xdut.x3.x0.rbody).
LOAD_PREFIX = "onoise_r.xdut."
LOAD_PARTS = ("rhead", "rbody")


def read_raw(path):
    """Vector names and points of an ngspice ASCII raw file."""
    lines = pathlib.Path(path).read_text().splitlines()
    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise ValueError(f"{path}: unreadable variable line: {line.strip()}")
        names.append(fields[1])
    tokens = " ".join(lines[values_at + 1:]).split()
    if not tokens or len(tokens) % (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values do not fill points of {count} vectors")
    try:
        numbers = [float(token) for token in tokens]
    except ValueError as error:
        raise ValueError(f"{path}: unreadable value ({error})") from None
    points = [numbers[at + 1:at + 1 + count] for at in range(0, len(numbers), count + 1)]
    return names, points


def load_share(names, points, frequency=FREQUENCY):
    """Percent of the output noise power from the load resistors at the given frequency."""
    for required in ("frequency", "onoise_spectrum"):
        if required not in names:
            raise ValueError(f"no {required} vector")
    column = {name: index for index, name in enumerate(names)}
    point = next((p for p in points if abs(p[column["frequency"]] / frequency - 1) < 1e-6), None)
    if point is None:
        raise ValueError(f"no point at {frequency:g} Hz")
    loads = [name for name in names if name.startswith(LOAD_PREFIX) and name.split(".")[-1] in LOAD_PARTS]
    if not loads:
        raise ValueError(f"no res_high_po noise contribution under {LOAD_PREFIX}")
    total = point[column["onoise_spectrum"]] ** 2
    if not total > 0:
        raise ValueError("the output noise is not positive")
    share = 100.0 * sum(point[column[name]] ** 2 for name in loads) / total
    if not 0 < share <= 100:
        raise ValueError(f"load share of {share:g}% is not between 0 and 100%")
    return share


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / RAW_FILE
    try:
        share = load_share(*read_raw(path))
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    print(f"load_noise_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
