"""Guard-ring rule"""

from collections import namedtuple

import klayout.db as db

from . import gdsfix, kit

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (kit.LAYERS[name] for name in ("Activ", "GatPoly", "Cont", "Metal1",
                                                                             "pSD", "NWell"))

# Diffusion classes, with the tap each gate kind needs
P_TAP = "p+ tap"
N_TAP = "n+ tap"
P_IN_WELL = "p+ diffusion in NWell"
N_OUT_OF_WELL = "n+ diffusion outside NWell"
TAP_OF = {"NMOS": P_TAP, "PMOS": N_TAP}

Ring = namedtuple("Ring", "box holes contacted strap_holes")


class RingError(ValueError):
    pass


def read(path):
    """Read a layout and return it with its one top cell."""
    return gdsfix.read_single(path, RingError)


def flat(layout, cell, layer):
    """Return the merged shapes of one layer under cell, through every level of the hierarchy."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rings_of(tap, cont, metal1):
    """Describe each merged polygon of a diffusion class as a possible ring."""
    strapped_cont = cont.inside(metal1)
    rings = []
    for polygon in tap.each():
        area = db.Region(polygon)
        contacted = not strapped_cont.inside(area).is_empty()

        # Clip Metal1 to the tap, since wiring that crosses the ring could otherwise close a loop of its own
        strap = metal1 & area
        rings.append(Ring(polygon.bbox(), area.holes(), contacted, strap.holes()))
    return rings


def holds(ring, gate):
    return gate.bbox().inside(ring.box) and not db.Region(gate).inside(ring.holes).is_empty()


def problems_of(ring, gate, tap):
    problems = []
    if not ring.contacted:
        problems.append(f"not contacted, its {tap} ring holds no Cont under Metal1")
    if db.Region(gate).inside(ring.strap_holes).is_empty():
        problems.append(f"not strapped, the Metal1 on its {tap} ring does not close around it")
    return problems


def verdict(gate, kind, rings):
    """Return what is wrong with the gate's guard ring, or None when it has a good one."""
    tap = TAP_OF[kind]

    # Judge the closed rings of the right tap, the best one first
    held = [ring for ring in rings[tap] if holds(ring, gate)]
    if held:
        problems = min((problems_of(ring, gate, tap) for ring in held), key=len)
        return "; ".join(problems) or None

    # Name a closed ring of another diffusion
    for other, others in rings.items():
        if other != tap and any(holds(ring, gate) for ring in others):
            return f"wrong kind, its ring is {other}, not {tap}"

    # Tell an open ring from none
    if any(gate.bbox().inside(ring.box) for ring in rings[tap]):
        return f"open ring, the {tap} around it does not close"
    return f"no ring, no closed {tap} lies around it"


def check(layout, cell):
    """Return the number of MOS gates under cell and one finding per gate that fails."""
    activ, poly, cont, metal1, psd, nwell = (flat(layout, cell, layer)
                                             for layer in (ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL))

    # Split gates by kind
    gates = (activ & poly).merged()
    kinds = [("PMOS", gates.inside(nwell)), ("NMOS", gates.not_inside(nwell))]
    count = gates.count()
    if count == 0:
        return 0, [f"no MOS gate found: no Activ {ACTIV[0]}/{ACTIV[1]} under GatPoly {GATPOLY[0]}/{GATPOLY[1]}, "
                   f"so the layers were misread"]

    # Class the diffusion outside the gates
    diffusion = activ - poly
    p_plus = diffusion & psd
    n_plus = diffusion - psd
    classes = {P_TAP: p_plus - nwell, N_TAP: n_plus & nwell, P_IN_WELL: p_plus & nwell, N_OUT_OF_WELL: n_plus - nwell}
    rings = {name: rings_of(region.merged(), cont, metal1) for name, region in classes.items()}

    # Judge each gate, in order of place
    findings = []
    for kind, region in kinds:
        for gate in region.each():
            wrong = verdict(gate, kind, rings)
            if wrong is not None:
                centre = gate.bbox().center()
                findings.append((centre.x, centre.y, f"guard ring missing: {kind} gate at "
                                 f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um: {wrong}"))
    return count, [line for _, _, line in sorted(findings)]


def check_files(paths):
    """Print the verdict on each layout: 0 when every gate has its ring, 1 on a finding."""
    # Read every file before judging any
    layouts = [read(path) for path in paths]

    status = 0
    for layout, cell in layouts:
        count, findings = check(layout, cell)
        for line in findings:
            print(f"rings: {cell.name}: {line}")
        if findings:
            status = 1
        else:
            gates = "1 MOS gate, in" if count == 1 else f"{count} MOS gates, each in"
            print(f"rings: {cell.name}: {gates} a closed p+ or n+ ring, contacted and strapped in Metal1")
    return status
