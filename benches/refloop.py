"""Phase margin of the reference's NTC loop"""

import cmath
import math
import re
import sys
from pathlib import Path

from command_bench import BenchError, existing, fill, run_ngspice, setting

CELL = "cumbias_ref"
DEVICE = "sg13_hv_nmos"
LOOP_NETS = ("pg1", "g2", "r0")
PROBE_NET = "refloop_gate"
HERE = Path(__file__).resolve().parent
TEMPLATE = HERE / "refloop.sp"
STATE = HERE / "cumbias_ref_state.spice"
GAIN_TABLE = "refloop_gain.txt"

# Net counts of plain elements
NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "l": 2,
               "m": 4, "q": 3, "r": 2, "s": 4, "t": 4, "v": 2, "w": 2}


def logical_lines(text):
    """The netlist's lines, each with its continuation lines joined."""
    lines, last = [], None
    for line in text.splitlines():
        # Join a continuation to the last element line, since ngspice skips comments in between
        if line.startswith("+") and last is not None:
            lines[last] += " " + line[1:].strip()
            continue
        lines.append(line.rstrip())
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(lines) - 1
    return lines


def words(line):
    """A line's words without its inline comment, each name=value as one word."""
    line = re.split(r"\s[$;]", line)[0]
    return re.sub(r"\s*=\s*", "=", line).split()


def instance_parts(tokens):
    """(nets, model) of a subcircuit instance: the model is the last word before the parameters."""
    named = next((k for k, word in enumerate(tokens) if "=" in word or word.lower() == "params:"), len(tokens))
    return tokens[1:named - 1], tokens[named - 1].lower()


def element_nets(tokens):
    kind = tokens[0][0].lower()
    if kind == "x":
        return instance_parts(tokens)[0]
    return [word for word in tokens[1:1 + NODE_COUNTS.get(kind, 0)] if "=" not in word and "(" not in word]


def net_of(node):
    """The schematic net of a node. Extraction with wire resistance splits a net N into pieces named N__suffix."""
    return node.lower().split("__")[0]


def is_feedback(tokens):
    """MN12 or one of its fingers: gate on g2, drain and source on pg1 and r0 in either order, each maybe on a piece."""
    if not tokens[0].lower().startswith("x"):
        return False
    nets, model = instance_parts(tokens)
    if model != DEVICE or len(nets) != 4:
        return False
    drain, gate, source, _ = (net_of(node) for node in nets)
    return gate == "g2" and {drain, source} == {"pg1", "r0"}


def split_loop(text):
    """The netlist with MN12's gate on the probe's net, g2 and that net added to the cell's ports; and the instances moved.

    On a netlist with wire resistance, the port on g2's side is the piece that the first finger's
    gate sat on, so the wire from g2 to that gate stays in the loop.
    """
    lines = logical_lines(text)

    # Find the cell's body
    open_subcircuits, definitions, body = [], [], []
    for index, line in enumerate(lines):
        tokens = words(line)
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            open_subcircuits.append(tokens[1].lower() if len(tokens) > 1 else "")
            if open_subcircuits == [CELL]:
                definitions.append(index)
        elif keyword == ".ends":
            open_subcircuits = open_subcircuits[:-1]
        elif open_subcircuits == [CELL] and not keyword.startswith("."):
            body.append(index)
    if not definitions:
        raise BenchError(f"the netlist defines no subcircuit {CELL}")
    if len(definitions) > 1:
        raise BenchError(f"the netlist defines {CELL} {len(definitions)} times")

    # Check the loop's nets
    heading = words(lines[definitions[0]])
    ports_end = next((k for k, word in enumerate(heading) if "=" in word or word.lower() == "params:"), len(heading))
    nodes = {node.lower() for node in heading[2:ports_end]}
    nodes |= {node.lower() for index in body for node in element_nets(words(lines[index]))}
    nets = {net_of(node) for node in nodes}
    missing = [net for net in LOOP_NETS if net not in nets]
    if missing:
        raise BenchError(f"{CELL} has no net{'s' * (len(missing) > 1)} {', '.join(missing)}, so its nets are not the schematic's")
    if PROBE_NET in nets:
        raise BenchError(f"{CELL} already has a net {PROBE_NET}, the name that the probe needs")

    # Move every finger's gate
    moved, gate_nodes = [], []
    for index in body:
        tokens = words(lines[index])
        if is_feedback(tokens):
            gate_nodes.append(tokens[2])
            tokens[2] = PROBE_NET
            lines[index] = " ".join(tokens)
            moved.append(tokens[0])
    if not moved:
        raise BenchError(f"{CELL} has no {DEVICE} with gate g2 and drain and source on pg1 and r0, so the loop cannot be broken")

    # Bring out both nets
    lines[definitions[0]] = " ".join(heading[:ports_end] + [gate_nodes[0], PROBE_NET] + heading[ports_end:])
    return "\n".join(lines) + "\n", moved, gate_nodes[0]


def read_gain(path):
    """[(frequency, loop gain)] from ngspice's wrdata table."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "loop_gain", "loop_gain"]:
        raise BenchError(f"{path}: cannot read the heading '{lines[0].strip() if lines else ''}'")
    points = []
    for line in lines[1:]:
        try:
            frequency, real, imaginary = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"{path}: cannot read '{line.strip()}'") from None
        if not all(map(math.isfinite, (frequency, real, imaginary))) or real == imaginary == 0:
            raise BenchError(f"{path}: no usable loop gain in '{line.strip()}'")
        points.append((frequency, complex(real, imaginary)))
    if len(points) < 2:
        raise BenchError(f"{path} holds fewer than two frequencies")
    return points


def first_crossing(points):
    """(frequency, continuous phase in degrees) where |T| first crosses 1, or None."""
    frequency, gain = points[0]
    phase = cmath.phase(gain)
    for next_frequency, next_gain in points[1:]:
        # Take each phase step as the smaller turn, so the phase runs on past -180 degrees
        step = cmath.phase(next_gain / gain)
        if (abs(gain) >= 1) != (abs(next_gain) >= 1):
            fraction = math.log(abs(gain)) / (math.log(abs(gain)) - math.log(abs(next_gain)))
            crossing = math.exp(math.log(frequency) + fraction * math.log(next_frequency / frequency))
            return crossing, math.degrees(phase + fraction * step)
        frequency, gain, phase = next_frequency, next_gain, phase + step
    return None


def main():
    # Read the run's settings
    header = existing(setting("SIGNOFF_HEADER"))
    netlist = existing(setting("SIGNOFF_NETLIST"))
    folder = Path(setting("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"no folder {folder}")
    label = f"refloop: {setting('SIGNOFF_CORNER')} at {setting('SIGNOFF_TEMP')} C"
    template = existing(TEMPLATE).read_text()
    existing(STATE)

    # Break the loop at MN12
    text, moved, gate_node = split_loop(netlist.read_text())
    cells = folder / "refloop_cells.spice"
    cells.write_text(text)
    print(f"{label}: MN12's gate moved to the probe in {', '.join(moved)}, driven from {gate_node}", flush=True)

    # Inject voltage and current
    print(f"{label}: running ngspice in {folder}", flush=True)
    marks = {"header": f'"{header}"', "netlist": f'"{cells}"', "state": f'"{STATE}"'}
    run_ngspice(folder, "refloop", fill(template, TEMPLATE, marks), results=[GAIN_TABLE])

    # Find the first unity crossing
    points = read_gain(folder / GAIN_TABLE)
    crossing = first_crossing(points)
    (low, low_gain), (high, high_gain) = points[0], points[-1]
    if crossing is None:
        raise BenchError(f"the loop gain does not cross 0 dB between {low:g} Hz and {high:g} Hz; "
                         f"it runs from {20 * math.log10(abs(low_gain)):.1f} dB to {20 * math.log10(abs(high_gain)):.1f} dB")
    frequency, phase = crossing
    print(f"{label}: loop gain {20 * math.log10(abs(low_gain)):.1f} dB at {low:g} Hz, "
          f"unity at {frequency / 1e6:.4g} MHz with phase {phase:.2f} deg", flush=True)
    print(f"phase_margin_deg = {180 + phase:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"refloop: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
