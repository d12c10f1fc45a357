# ============================================================================
# noisesplit.py    input-referred noise of lpf_top by device and block
# ============================================================================
# The kit's OSDI devices print a total per device that is not the root sum
# of its parts, so every device is summed again from its parts, and the
# total lines only serve to name the devices.

import argparse
import math
import re
import sys
from pathlib import Path

OUTPUT_PREFIX = "onoise_total_"
OUTPUT_TOTAL = "onoise_total"
GAIN = "split_gain"
TOTAL_TOLERANCE = 0.01
BENCH_BLOCK = "(bench)"


class SplitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Integrated noise file
# ----------------------------------------------------------------------------

def read_split(path):
    """Output total, gain and the per-device sources of a print all of the integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: no such file")

    sources = []
    scalars = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, word = line.rpartition(" = ")
        name = name.strip()
        if not separator or not name:
            raise SplitError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        try:
            value = float(word)
        except ValueError:
            raise SplitError(f"{path}:{number}: not a number: {word.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise SplitError(f"{path}:{number}: {name} is {value}, an rms noise must be finite and not negative")

        if name.startswith(OUTPUT_PREFIX):
            sources.append((name[len(OUTPUT_PREFIX):], value))
        elif name in (OUTPUT_TOTAL, GAIN):
            if name in scalars:
                raise SplitError(f"{path}:{number}: {name} is printed twice")
            scalars[name] = value

    for needed in (OUTPUT_TOTAL, GAIN):
        if needed not in scalars:
            raise SplitError(f"{path}: no {needed} line")
    for needed in (OUTPUT_TOTAL, GAIN):
        if scalars[needed] <= 0:
            raise SplitError(f"{path}: {needed} is {scalars[needed]}")
    if not sources:
        raise SplitError(f"{path}: no per-device {OUTPUT_PREFIX}* lines")
    return scalars[OUTPUT_TOTAL], scalars[GAIN], sources


def device_powers(sources):
    """Output noise power of each device, from its parts alone."""
    names = {name for name, _ in sources}
    totals = {prefix for name in names for prefix in _prefixes(name) if prefix in names}

    powers = {}
    for name, value in sources:
        if name in totals:
            continue
        owner = _owner(name, totals)
        if owner is None:
            raise SplitError(f"noise source {name} belongs to no device total line")
        powers[owner] = powers.get(owner, 0.0) + value * value
    return powers


def _prefixes(name):
    return (name[:position] for position, letter in enumerate(name) if letter == "_" and position > 0)


def _owner(part, totals):
    # longest device name that the part extends by "_suffix"
    position = len(part)
    while True:
        position = part.rfind("_", 0, position)
        if position <= 0:
            return None
        if part[:position] in totals:
            return part[:position]


# ----------------------------------------------------------------------------
# Netlist hierarchy
# ----------------------------------------------------------------------------

BRACES = re.compile(r"\{[^}]*\}")


def read_hierarchy(path):
    """Instances of every subcircuit (top level under ""), following relative includes."""
    hierarchy = {"": {}}
    _read_netlist(Path(path), hierarchy, set(), title=True)
    return hierarchy


def _read_netlist(path, hierarchy, seen, title=False):
    if not path.is_file():
        raise SplitError(f"{path}: no such netlist")
    if path.resolve() in seen:
        return
    seen.add(path.resolve())

    raw_lines = path.read_text(errors="replace").splitlines()
    lines = []
    for raw in raw_lines[1:] if title else raw_lines:
        text = raw.strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    cell = ""
    in_control = False
    for line in lines:
        words = BRACES.sub("{}", line).split()
        keyword = words[0]
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".include" and len(words) > 1:
            included = Path(words[1].strip("'\""))
            _read_netlist(included if included.is_absolute() else path.parent / included,
                          hierarchy, seen)
        elif keyword == ".subckt" and len(words) > 1:
            cell = words[1]
            hierarchy[cell] = {}
        elif keyword == ".ends":
            cell = ""
        elif keyword.startswith("x"):
            nodes_and_cell = [word for word in words[1:] if "=" not in word]
            if not nodes_and_cell:
                raise SplitError(f"{path}: instance {keyword} names no subcircuit")
            hierarchy[cell][keyword] = nodes_and_cell[-1]


def place(device, hierarchy, block_cells):
    """Schematic device and its cell, and the instance path and cell of its block."""
    words = device.split(".")
    if len(words) == 1:
        return device, "", BENCH_BLOCK, ""

    # an ngspice name inside a subcircuit reads TYPE.PATH.DEVICE
    path = words[1:-1]
    cell = ""
    block, block_cell = BENCH_BLOCK, ""
    for depth, instance in enumerate(path):
        instances = hierarchy.get(cell, {})
        if instance not in instances:
            raise SplitError(f"{device}: no instance {instance} in {cell or 'the top level'}")
        child = instances[instance]
        if child not in hierarchy:
            return ".".join(path[:depth + 1]), child, block, block_cell
        if child in block_cells:
            block, block_cell = ".".join(path[:depth + 1]), child
        cell = child
    return ".".join(path + words[-1:]), "", block, block_cell


# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------

def split(noise_file, netlist, block_cells):
    """Input-referred rms noise of every device and block, and the checked total."""
    output_total, gain, sources = read_split(noise_file)
    powers = device_powers(sources)
    hierarchy = read_hierarchy(netlist)

    parts_total = math.sqrt(sum(powers.values()))
    if abs(parts_total - output_total) > TOTAL_TOLERANCE * output_total:
        raise SplitError(f"root sum of the parts {parts_total:.6g} V against onoise_total {output_total:.6g} V,"
                         f" more than {TOTAL_TOLERANCE:.0%} apart")

    devices = {}
    blocks = {}
    for name, power in powers.items():
        label, model, block, block_cell = place(name, hierarchy, block_cells)
        referred = power / gain ** 2
        devices[(label, model)] = devices.get((label, model), 0.0) + referred
        blocks[(block, block_cell)] = blocks.get((block, block_cell), 0.0) + referred

    return {
        "gain": gain,
        "output_uvrms": 1e6 * output_total,
        "parts_error": parts_total / output_total - 1,
        "input_uvrms": 1e6 * parts_total / gain,
        "devices": _ranked(devices),
        "blocks": _ranked(blocks),
    }


def _ranked(powers):
    return sorted(((key, 1e6 * math.sqrt(power)) for key, power in powers.items()), key=lambda item: -item[1])


def format_split(result, corner):
    total_power = result["input_uvrms"] ** 2
    lines = [
        f"Input-referred noise of lpf_top, 1 to 20 MHz, corner {corner}",
        "",
        f"Gain at 1 MHz             {result['gain']:.4f}",
        f"Output noise              {result['output_uvrms']:.2f} uVrms (onoise_total)",
        f"Root sum of device parts  {result['parts_error']:+.3%} from onoise_total",
        f"Input-referred total      {result['input_uvrms']:.2f} uVrms",
        "",
        "Blocks",
        f"{'uVrms':>9} {'share':>7}  {'block':<30} cell",
    ]
    for (block, cell), value in result["blocks"]:
        lines.append(f"{value:9.2f} {value ** 2 / total_power:7.1%}  {block:<30} {cell}".rstrip())

    lines += ["", "Devices", f"{'uVrms':>9} {'share':>7}  {'device':<42} cell"]
    for (label, model), value in result["devices"]:
        lines.append(f"{value:9.2f} {value ** 2 / total_power:7.1%}  {label:<42} {model}".rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Per-device split of the noise_split bench's integrated noise.")
    parser.add_argument("run", type=Path, help="run folder of the noise_split bench")
    parser.add_argument("--circuits", type=Path, default=Path("circuits"),
                        help="folder whose NAME.spice files name the block cells")
    parser.add_argument("--blocks", help="block cells, comma-separated, in place of --circuits")
    parser.add_argument("--corner", help="label of the table, by default the run folder's name")
    parser.add_argument("--out", type=Path, help="file for the table, written only when the split holds")
    arguments = parser.parse_args(argv)

    if arguments.blocks:
        block_cells = {name.strip().lower() for name in arguments.blocks.split(",") if name.strip()}
    else:
        block_cells = {path.stem.lower() for path in arguments.circuits.glob("*.spice")}
    if not block_cells:
        sys.exit(f"noisesplit: no block cells in {arguments.circuits}")

    try:
        result = split(arguments.run / "noise_split.txt", arguments.run / "noise_split.sp", block_cells)
    except SplitError as error:
        sys.exit(f"noisesplit: {error}")

    table = format_split(result, arguments.corner or arguments.run.name)
    if arguments.out:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(table)
    sys.stdout.write(table)


if __name__ == "__main__":
    main()
