# Guard ring and dummy check

import os
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from layout import ROOT, CheckError, check_cells, read_gds, region, tclsh

# Kit layers of the tie rings, the gates and their ports
LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.text", "Metal2.drawing",
          "Metal2.text", "pSD.drawing", "Via1.drawing", "NWell.drawing")

DEVICE_GENERATORS = ("hv_switch", "matched_pair", "mirror")
RING_GENERATORS = {"ptap_ring": "ptap", "nwell_ring": "ntap"}
# Logic cells tie their wells at the rails and draw no dummies
BARE_GENERATORS = ("mim_array", "inverter", "nand2", "nor2", "or2", "delay")
TIE_NAMES = {"ptap": "ptap", "ntap": "n-well tie"}

# Tcl for an instance's parameters. A script read from standard input goes on
# after an error and exits 0, so catch every error and end with a marker line.
INSTANCE_SCRIPT = """
if {[catch {
    source [file join $env(RINGS_ROOT) primitives lib.tcl]
    source [file join $env(RINGS_ROOT) primitives sweep.tcl]
    lassign [jabs::instance_or_file $env(RINGS_CELL) $env(RINGS_PARAMS)] generator parameters
    puts "generator $generator"
    flush stdout
    source [file join $env(RINGS_ROOT) primitives $generator.tcl]
    dict for {key value} [jabs::${generator}_check $parameters] {
        puts "$key $value"
    }
    puts "end of parameters"
} message]} {
    puts stderr $message
    exit 1
}
exit 0
"""


@dataclass
class Finding:
    kind: str
    detail: str
    side: str = ""
    x: float | None = None
    y: float | None = None

    def __str__(self):
        return f"{self.kind}: {self.detail}"


@dataclass
class Expectation:
    ring: str | None
    dummies: int | None


def microns(value, dbu):
    return f"{value * dbu:.3f}"


def plural(count, one, many=None):
    return f"{count} {one if count == 1 else many or one + 's'}"


def place(point, dbu):
    return f"({microns(point[0], dbu)}, {microns(point[1], dbu)}) um"


# Parameters

def instance(cell, params=None):
    """The generator of a cell and its parameters with the generator's defaults."""
    if params is not None and not Path(params).is_file():
        raise CheckError(f"parameter file {params} is missing")
    environment = dict(os.environ, RINGS_ROOT=str(ROOT), RINGS_CELL=cell,
                       RINGS_PARAMS="" if params is None else str(params))
    result = tclsh([], input=INSTANCE_SCRIPT, env=environment)
    lines = result.stdout.splitlines()
    generator = lines[0].split(maxsplit=1)[1] if lines and lines[0].startswith("generator ") else None

    # Judge the generator before the Tcl result, so that a generator without a
    # file of its own is named as unknown rather than as a missing file.
    if generator is not None and generator not in (*DEVICE_GENERATORS, *RING_GENERATORS, *BARE_GENERATORS):
        raise CheckError(f"generator '{generator}' is unknown to the ring check; "
                         "add its rings and dummies to checks/rings.py")
    if result.returncode != 0 or generator is None or lines[-1] != "end of parameters":
        message = result.stderr.strip().splitlines()
        raise CheckError(f"parameters not read: {message[0] if message else 'tclsh gave no output'}")
    parameters = {}
    for line in lines[1:-1]:
        key, _, value = line.partition(" ")
        parameters[key] = value
    return generator, parameters


def expectation(generator, parameters):
    if generator in BARE_GENERATORS:
        return Expectation(None, None)
    if generator in RING_GENERATORS:
        return Expectation(RING_GENERATORS[generator], None)
    if generator not in DEVICE_GENERATORS:
        raise CheckError(f"generator '{generator}' is unknown to the ring check; "
                         "add its rings and dummies to checks/rings.py")

    # read type, ring and dummies of a device generator
    for key in ("type", "ring", "dummies"):
        if key not in parameters:
            raise CheckError(f"{generator} parameters have no '{key}'")
    kind = parameters["type"]
    if kind not in ("nmos", "pmos"):
        raise CheckError(f"{generator} type '{kind}' is not nmos or pmos")
    if parameters["ring"] not in ("0", "1"):
        raise CheckError(f"{generator} ring '{parameters['ring']}' is not 0 or 1")
    if not parameters["dummies"].isdigit():
        raise CheckError(f"{generator} dummies '{parameters['dummies']}' is not a count")
    ring = None
    if parameters["ring"] == "1":
        ring = "ptap" if kind == "nmos" else "ntap"
    return Expectation(ring, int(parameters["dummies"]))


# Layout

class Geometry:
    """Merged regions of one flattened cell, in database units."""

    def __init__(self, layout, layers):
        self.layout = layout
        self.layers = layers
        self.dbu = layout.dbu
        activ = region(layout, layers["Activ.drawing"])
        poly = region(layout, layers["GatPoly.drawing"])
        psd = region(layout, layers["pSD.drawing"])
        nwell = region(layout, layers["NWell.drawing"])

        # Take the tie as implanted diffusion off the poly: poly over it would
        # cut the ring into source and drain, and corners that only touch are
        # kept apart, since they do not carry current.
        ptap_area = (activ & psd) - nwell
        ntap_area = (activ & nwell) - psd
        self.ties = {"ptap": self.coherent(ptap_area - poly), "ntap": self.coherent(ntap_area - poly)}
        self.gates = self.coherent((poly & activ) - ptap_area - ntap_area)

    @staticmethod
    def coherent(region):
        region.min_coherence = True
        return region.merged(True, 0)

    def gate_list(self):
        return sorted(self.gates.each(), key=lambda gate: (gate.bbox().bottom, gate.bbox().left))


# Rings

def hole_polygon(polygon, index):
    return kdb.Polygon(list(polygon.each_point_hole(index)))


def check_ring(geometry, kind):
    tie = geometry.ties[kind]
    name = TIE_NAMES[kind]
    dbu = geometry.dbu
    if tie.is_empty():
        return [Finding("ring missing", f"no {name} diffusion in the cell")]
    gates = geometry.gates

    # look for one loop whose hole holds every gate
    holes = [kdb.Region(hole_polygon(polygon, index))
             for polygon in tie.each() for index in range(polygon.holes())]
    for hole in holes:
        if (gates - hole).is_empty():
            return []

    # name gates that no loop holds, when loops exist
    if holes:
        findings = []
        for gate in gates.each():
            if not any(not (kdb.Region(gate) & hole).is_empty() for hole in holes):
                centre = gate.bbox().center()
                findings.append(Finding("gate outside ring",
                                        f"gate at {place((centre.x, centre.y), dbu)} lies in no closed {name} loop",
                                        "", centre.x * dbu, centre.y * dbu))
        if findings:
            return findings
        return [Finding("ring open", f"no single {name} loop holds every gate; {len(holes)} loops hold them")]
    return gap_findings(tie, name, dbu)


def run_depth(tie, box, side, at):
    """Depth of the tie inward from the outer edge of box, on a line across side at a coordinate."""
    if side in ("bottom", "top"):
        line = kdb.Region(kdb.Box(at, box.bottom, at + 1, box.top))
    else:
        line = kdb.Region(kdb.Box(box.left, at, box.right, at + 1))
    for piece in (line & tie).each():
        edge = piece.bbox()
        if side == "bottom" and edge.bottom == box.bottom:
            return edge.height()
        if side == "top" and edge.top == box.top:
            return edge.height()
        if side == "left" and edge.left == box.left:
            return edge.width()
        if side == "right" and edge.right == box.right:
            return edge.width()
    return None


def side_widths(tie, box):
    """Each side's width: the thinnest run of the tie inward from its outer edge.

    Runs are taken at the middle of each covered stretch of the edge. A run
    that crosses the whole box started in a corner and measured the next side
    along its length, so a side with only such runs takes the thinnest of the
    others.
    """
    edges = {
        "bottom": kdb.Box(box.left, box.bottom, box.right, box.bottom + 1),
        "top": kdb.Box(box.left, box.top - 1, box.right, box.top),
        "left": kdb.Box(box.left, box.bottom, box.left + 1, box.top),
        "right": kdb.Box(box.right - 1, box.bottom, box.right, box.top),
    }
    widths = {}
    for side, edge in edges.items():
        across = box.height() if side in ("bottom", "top") else box.width()
        depths = []
        for piece in (kdb.Region(edge) & tie).each():
            centre = piece.bbox().center()
            depth = run_depth(tie, box, side, centre.x if side in ("bottom", "top") else centre.y)
            if depth is not None and depth < across:
                depths.append(depth)
        if depths:
            widths[side] = min(depths)
    if not widths:
        return None
    thinnest = min(widths.values())
    return {side: widths.get(side, thinnest) for side in edges}


def gap_findings(tie, name, dbu):
    """Find where an open ring is cut, as the missing pieces of a frame of the ring's widths."""
    box = tie.bbox()
    widths = side_widths(tie, box)
    if widths is None:
        return [Finding("ring open", f"{name} diffusion has no side along the edges of its box "
                        f"{place((box.left, box.bottom), dbu)} to {place((box.right, box.top), dbu)}")]
    inner = kdb.Box(box.left + widths["left"], box.bottom + widths["bottom"],
                    box.right - widths["right"], box.top - widths["top"])
    frame = kdb.Region(box)
    if inner.width() > 0 and inner.height() > 0:
        frame -= kdb.Region(inner)
    bands = {
        "bottom": kdb.Box(box.left, box.bottom, box.right, inner.bottom),
        "top": kdb.Box(box.left, inner.top, box.right, box.top),
        "left": kdb.Box(box.left, box.bottom, inner.left, box.top),
        "right": kdb.Box(inner.right, box.bottom, box.right, box.top),
    }

    # keep the pieces that cut the frame from the outer edge to the hole
    findings = []
    for piece in Geometry.coherent(frame - tie).each():
        edge = piece.bbox()
        cuts = ((edge.bottom == box.bottom and edge.top >= inner.bottom)
                or (edge.top == box.top and edge.bottom <= inner.top)
                or (edge.left == box.left and edge.right >= inner.left)
                or (edge.right == box.right and edge.left <= inner.right))
        if not cuts:
            continue
        inside = [side for side, band in bands.items() if band.contains(edge.p1) and band.contains(edge.p2)]
        if len(inside) == 1:
            side = inside[0]
            where = f"on the {side} side"
        elif len(inside) == 2:
            side = " ".join(sorted(inside, key=("bottom", "top", "left", "right").index)) + " corner"
            where = f"at the {side}"
        else:
            side = " and ".join(side for side, band in bands.items() if band.overlaps(edge))
            where = f"across the {side} sides"
        centre = edge.center()
        findings.append(Finding(
            "ring open",
            f"{name} diffusion missing {where}, "
            f"{microns(edge.width(), dbu)} x {microns(edge.height(), dbu)} um at {place((centre.x, centre.y), dbu)}",
            side, centre.x * dbu, centre.y * dbu))
    if not findings:
        findings.append(Finding("ring open", f"{name} diffusion forms no closed loop and the gap is not on "
                                f"the outer edges of its box {place((box.left, box.bottom), dbu)} to "
                                f"{place((box.right, box.top), dbu)}"))
    return findings


# Dummies

def gate_ports(layout, layers):
    """The extracted nets of a cell, its poly layer and its two text layers.

    Nets are traced through GatPoly, Cont, Metal1, Via1 and Metal2 only, with
    the texts of Metal1 and Metal2 as their names. Diffusion is left out, so a
    dummy tied to its source or drain is never joined to the gate bar through
    the channel region that the Activ layer draws under every stripe.
    """
    top = layout.top_cell()
    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    conductors = {}
    for name, layer in (("poly", "GatPoly.drawing"), ("cont", "Cont.drawing"), ("metal1", "Metal1.drawing"),
                        ("via1", "Via1.drawing"), ("metal2", "Metal2.drawing")):
        conductors[name] = netlist.make_layer(layout.layer(*layers[layer]), name)
        netlist.connect(conductors[name])
    for lower, upper in (("poly", "cont"), ("cont", "metal1"), ("metal1", "via1"), ("via1", "metal2")):
        netlist.connect(conductors[lower], conductors[upper])
    texts = []
    for name, layer, metal in (("metal1_text", "Metal1.text", "metal1"), ("metal2_text", "Metal2.text", "metal2")):
        text_layer = netlist.make_text_layer(layout.layer(*layers[layer]), name)
        netlist.connect(conductors[metal], text_layer)
        texts.append(text_layer)
    netlist.extract_netlist()
    return netlist, conductors["poly"], texts


def stripe_labels(netlist, poly, texts, gate):
    inside = gate.decompose_trapezoids()[0].bbox().center()
    net = netlist.probe_net(poly, inside)
    if net is None:
        return set()
    return {text.string for layer in texts for text in netlist.shapes_of_net(net, layer, True).each()}


def rows_of(gates):
    """Gates grouped into rows by overlapping vertical spans, each row left to right."""
    rows = []
    for gate in sorted(gates, key=lambda item: item["box"].bottom):
        box = gate["box"]
        if rows and box.bottom < rows[-1]["top"]:
            rows[-1]["gates"].append(gate)
            rows[-1]["top"] = max(rows[-1]["top"], box.top)
        else:
            rows.append({"gates": [gate], "top": box.top})
    return [sorted(row["gates"], key=lambda item: item["box"].center().x) for row in rows]


def end_findings(row, side, dummies, dbu):
    ordered = row if side == "left" else row[::-1]
    found = 0
    while found < len(ordered) and not ordered[found]["port"]:
        found += 1
    row_y = statistics.median(gate["box"].center().y for gate in row)
    where = f"{side} end of the row at y {microns(row_y, dbu)} um"
    if found == dummies:
        return []

    # name the first stripe that should be a gate
    if found > dummies:
        box = ordered[dummies]["box"]
        centre = box.center()
        return [Finding("dummy extra",
                        f"{where} has {found} stripes off the gate ports for {plural(dummies, 'dummy', 'dummies')}; "
                        f"the stripe at {place((centre.x, centre.y), dbu)} is on no g port",
                        side, centre.x * dbu, centre.y * dbu)]

    # Place each empty slot one finger pitch apart outward from the first gate
    # on a port, which is where the generator draws its dummies.
    first = ordered[found]["box"].center()
    centres = [gate["box"].center().x for gate in row]
    if len(centres) < 2:
        return [Finding("dummy missing",
                        f"{where} has {found} of {dummies} dummies beside the gate at {place((first.x, first.y), dbu)}",
                        side, first.x * dbu, first.y * dbu)]
    pitch = statistics.median(right - left for left, right in zip(centres, centres[1:]))
    step = -pitch if side == "left" else pitch
    dummy_centres = [gate["box"].center().x for gate in ordered if not gate["port"]]
    findings = []
    for slot in range(1, dummies + 1):
        x = first.x + slot * step
        if any(abs(x - centre) <= pitch / 4 for centre in dummy_centres):
            continue
        findings.append(Finding(
            "dummy missing",
            f"{where} has {found} of {dummies} dummies; slot {slot} at {place((x, row_y), dbu)} is empty "
            f"(pitch {microns(pitch, dbu)} um from the first gate on a g port at {place((first.x, first.y), dbu)})",
            side, x * dbu, row_y * dbu))
    if not findings:
        findings.append(Finding("dummy missing", f"{where} has {found} of {dummies} dummies "
                                f"before the gate at {place((first.x, first.y), dbu)}",
                                side, first.x * dbu, first.y * dbu))
    return findings


def check_dummies(geometry, dummies):
    dbu = geometry.dbu
    netlist, poly, texts = gate_ports(geometry.layout, geometry.layers)
    gates = []
    for gate in geometry.gate_list():
        labels = stripe_labels(netlist, poly, texts, gate)
        gates.append({"box": gate.bbox(), "port": any(label.startswith("g") for label in labels)})

    findings = []
    rows = rows_of(gates)
    for row in rows:
        if not any(gate["port"] for gate in row):
            centre = row[0]["box"].center()
            findings.append(Finding("gate port missing",
                                    f"no stripe of the row at y {microns(centre.y, dbu)} um, first at "
                                    f"{place((centre.x, centre.y), dbu)}, reaches a port named g*",
                                    "", centre.x * dbu, centre.y * dbu))
            continue
        for side in ("left", "right"):
            findings.extend(end_findings(row, side, dummies, dbu))
    return findings, len(rows)


# One cell

def check_cell(path, cell, generator, parameters, layers):
    """Findings of one cell's GDS against its generator's parameters, and a summary line."""
    expected = expectation(generator, parameters)
    geometry = Geometry(read_gds(path, cell), layers)
    gate_count = geometry.gates.count()
    findings = []
    summary = []

    # check the ring
    if expected.ring is not None:
        findings.extend(check_ring(geometry, expected.ring))
        summary.append(f"{TIE_NAMES[expected.ring]} ring around {plural(gate_count, 'gate')}")

    # check the dummies of each row
    if expected.dummies is not None:
        if gate_count == 0:
            raise CheckError(f"{path} has no gate (GatPoly over Activ) for {generator}")
        row_findings, row_count = check_dummies(geometry, expected.dummies)
        findings.extend(row_findings)
        summary.append(f"{plural(expected.dummies, 'dummy', 'dummies')} a side in {plural(row_count, 'row')}")
    if not summary:
        summary.append("neither ring nor dummies")
    return findings, ", ".join(summary)


def judge(cell, path, layers, arguments):
    generator, parameters = instance(cell, arguments.params)
    findings, summary = check_cell(path, cell, generator, parameters, layers)
    lines = [f"{cell} ({generator}): expects {summary}: {'fail' if findings else 'pass'}"]
    lines.extend(f"{cell}: {finding}" for finding in findings)
    return lines, not findings


def refuse(arguments, cells):
    if arguments.params is not None and len(cells) != 1:
        raise CheckError("--params needs exactly one CELL")


def main(argv=None):
    return check_cells("rings", "Check tie rings and dummy fingers of built primitive GDS.", LAYERS, judge, argv,
                       options=[("--params", "parameter file of the one CELL, as build.tcl reads it")],
                       refuse=refuse, cell_times=False)


if __name__ == "__main__":
    sys.exit(main())
