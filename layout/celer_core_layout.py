# ============================================================================
# celer_core_layout.py    Magic layout of celer_core from the netlists
# ============================================================================
import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "circuits" / name for name in ("celer_ea.spice", "celer_gain.spice", "celer_core.spice")]
TOP = "celer_core"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def U(um):
    """Micrometres to Magic's internal unit (5 nm at magscale 1 2)."""
    return int(round(um / 0.005))


# Rules used by the wiring, in internal units
VIA1 = U(0.26)        # via1 contact box (0.15 cut and its enclosure)
VIA2 = U(0.28)
VIA3 = U(0.32)
MCON = U(0.17)
VIA_END = U(0.2)      # a metal2 line ends this far past the via's centre (0.085 um beyond the cut)
M2_LINE = U(0.30)     # height of a gate or tie line in metal2
TRACK_GAP = U(0.30)   # between metal2 tracks over a diffusion
NARROW_GAP = U(0.15)  # the same where four nets share a 2 um finger
LEVEL_GAP = U(2.0)    # between the boxes of two levels (wells included)
PAIR_GAP = U(1.6)     # between two cells of one level (separate nwells need 1.27)
BUS_GAP = U(2.5)      # from the stack to the first trunk
TRUNK_GAP = U(0.6)    # between trunks
PLATE_MARGIN = U(0.2) # metal3 past the MIM, and MIM past its contact
CONTACT_STRIP = U(1.2) # width of the top plate's contact

# Loop nets
# The folded nodes take the outer tracks of a row. The bus puts the amplifier output
# nearest the stack, with quiet nets beside it rather than gate.
LOOP_TRACKS = {"nodea": 0, "xea_nodeb": 2}   # bottom and top, the rest between
BUS_ORDER = ["ea", "vss", "xea_nodeb", "vin", "xea_mirror", "xea_lowa", "xea_lowb"]
WIDE = ("vin", "vss", "gate")

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------


@dataclass
class Device:
    name: str    # leaf name, e.g. XMIA1
    model: str
    nets: list   # d g s b for a MOS, top bottom for a MIM
    w: float
    l: float
    nf: int = 1


def read_subckts(paths):
    """{name: (ports, [words of each element line])} from SPICE files."""
    subckts, current = {}, None
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subckts[words[1]] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                current[1].append(words)
    return subckts


def flatten(subckts, top):
    """The devices of top with nets named at the top (an inner net n of instance x is x_n).

    Ideal capacitors (C lines) are the schematic's wire loads; they are returned apart."""
    devices, ideal = [], []

    def walk(name, nets):
        ports, elements = subckts[name]
        for words in elements:
            if words[0][0] in "cC":
                ideal.append(words[0])
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model, nodes = plain[-1], plain[:-1]
            mapped = [nets.get(node, f"{nets['.']}{node}") for node in nodes]
            if model in subckts:
                inner = dict(zip(subckts[model][0], mapped))
                inner["."] = f"{words[0]}_"
                walk(model, inner)
            else:
                devices.append(Device(words[0], model, mapped, float(params["w"]), float(params["l"]),
                                      int(float(params.get("nf", 1)))))

    walk(top, {port: port for port in subckts[top][0]} | {".": ""})
    return devices, ideal


# ---------------------------------------------------------------------------
# Cells: one generated device array each, with the net of every strip and gate
# ---------------------------------------------------------------------------


@dataclass
class Cell:
    name: str
    model: str
    w: float            # finger width, um
    l: float
    strips: list        # for each row (bottom up): the net of each source/drain strip
    gates: list         # for each row: the net of each finger's gate
    bulk: str
    dummies: set = field(default_factory=set)   # (row, finger): gate tied to the outer strip
    sides: dict = field(default_factory=dict)   # gate net: "top", "bottom" or "both"
    cover: int = 100    # percent of each strip under metal1

    @property
    def nf(self):
        return len(self.gates[0])


def finger(devices):
    """Finger width, length, model and bulk shared by a group of devices."""
    shapes = {(d.model, round(d.w / d.nf, 4), d.l, d.nets[3]) for d in devices}
    if len(shapes) != 1:
        raise SystemExit(f"layout: {[d.name for d in devices]} differ in model, finger, L or bulk: {shapes}")
    return shapes.pop()


def alternating(count, source, drain):
    """Strips of count fingers in one diffusion, source first: S D S D ..."""
    return [source if i % 2 == 0 else drain for i in range(count + 1)]


def plain_cells(name, devices, rows=1, parts=1):
    """All fingers of devices (one d, g, s) in parts equal cells of rows equal rows, sources and drains alternating.

    Several parts keep every diffusion within the kit's 15 um of a substrate or well tap (LU.2)."""
    model, w, l, bulk = finger(devices)
    d, g, s = devices[0].nets[:3]
    assert all(dev.nets[:3] == [d, g, s] for dev in devices), name
    total = sum(dev.nf for dev in devices)
    if total % (rows * parts):
        raise SystemExit(f"layout: {total} fingers of {name} do not fill {parts} cells of {rows} rows")
    per_row = total // rows // parts
    return [Cell(f"{name}{part + 1 if parts > 1 else ''}", model, w, l, [alternating(per_row, s, d)] * rows,
                 [[g] * per_row] * rows, bulk, sides={g: "both" if l < 1 else "top"}) for part in range(parts)]


def common_centroid(name, sides, pattern, filler=None):
    """Clusters of two fingers about one drain strip, letters of pattern (one string a row) naming sides.

    sides maps a letter to its devices, which share source and bulk; filler is the letter of
    clusters shorted to the source. Every row ends in a dummy tied to the source."""
    everyone = [dev for devices in sides.values() for dev in devices]
    model, w, l, bulk = finger(everyone)
    source = everyone[0].nets[2]
    nets = {}
    for letter, devices in sides.items():
        drain, gate, s = devices[0].nets[:3]
        assert s == source and all(dev.nets[:3] == [drain, gate, s] for dev in devices), (name, letter)
        nets[letter] = drain, gate
        clusters = sum(row.count(letter) for row in pattern)
        if 2 * clusters != sum(dev.nf for dev in devices):
            raise SystemExit(f"layout: {name}: {sum(dev.nf for dev in devices)} fingers of side {letter} "
                             f"do not fill {clusters} clusters of {pattern}")
    if filler:
        nets[filler] = source, source
    strips, gates, dummies = [], [], set()
    for row, letters in enumerate(pattern):
        row_strips, row_gates = [source, source], [source]
        for letter in letters:
            drain, gate = nets[letter]
            row_strips += [drain, source]
            row_gates += [gate, gate]
        strips.append(row_strips + [source])
        gates.append(row_gates + [source])
        dummies |= {(row, 0), (row, len(row_gates))}
    gate_sides = {}
    for letter, (drain, gate) in nets.items():
        if letter != filler:
            gate_sides.setdefault(gate, "top" if not gate_sides else "bottom")
    return Cell(name, model, w, l, strips, gates, bulk, dummies, sides=gate_sides)


def chain(name, devices, sequence, sides):
    """One row in one diffusion: sequence alternates strip nets and finger gates (net, gate, net, ...).

    Each finger must be a finger of one of devices, and every finger of devices must be used."""
    model, w, l, bulk = finger(devices)
    left = defaultdict(int)
    for dev in devices:
        left[frozenset(dev.nets[0:3:2]), dev.nets[1]] += dev.nf
    strips, gates = sequence[0::2], sequence[1::2]
    for k, gate in enumerate(gates):
        key = frozenset((strips[k], strips[k + 1])), gate
        if not left[key]:
            raise SystemExit(f"layout: {name}: no device left for finger {k} ({strips[k]}, {gate}, {strips[k + 1]})")
        left[key] -= 1
    unused = {tuple(sorted(nets)) + (gate,): count for (nets, gate), count in left.items() if count}
    if unused:
        raise SystemExit(f"layout: {name}: fingers not placed: {unused}")
    return Cell(name, model, w, l, [strips], [gates], bulk, sides=sides)


def side_by_side(name, left, right):
    """Two devices with a common source in one diffusion, left's drain on the left."""
    model, w, l, bulk = finger([left, right])
    (dl, g, s), (dr, gr, sr) = left.nets[:3], right.nets[:3]
    assert (g, s) == (gr, sr), name
    strips = [s if (left.nf - i) % 2 == 0 else dl for i in range(left.nf + 1)]
    strips += alternating(right.nf, s, dr)[1:]
    return Cell(name, model, w, l, [strips], [[g] * (left.nf + right.nf)], bulk, sides={g: "top"})


def single(name, device, mirrored=False):
    """One device alone, sources outermost for an even nf; mirrored puts the drain left for nf = 1."""
    model, w, l, bulk = finger([device])
    d, g, s = device.nets[:3]
    strips = alternating(device.nf, s, d)
    return Cell(name, model, w, l, [strips[::-1] if mirrored else strips], [[g] * device.nf], bulk,
                sides={g: "both" if l < 1 else "top"})


# Device groups by instance name; every device of celer_core must fall in exactly one
GROUPS = {
    "pair":   r"XMI[AB]\d+",
    "topsrc": r"XMP[ABD]\d+",
    "units":  r"XM(T[BFL]|D[BFLZT])\d+",
    "track":  r"XMCT",
    "casc":   r"XMC[AB]",
    "mirror": r"XMM[AB]",
    "kasc":   r"XMK[AB]",
    "m13":    r"XM13",
    "ma":     r"XMA\d+",
    "cc":     r"xcc",
}

# Top sources (A, B), their diode (D) and filler clusters (X), common centroid on both axes
TOPSRC_PATTERN = ["ABBA", "ADXB", "BXDA", "BAAB"]
PAIR_PATTERN = ["ABBA"]


def feed_row(tail_feed, tail_limit, tail_base, track_diode):
    """Strips and gates of the tail's feed, limit and base, with the tracking diode at the centre.

    Feed and limit alternate in mirrored pairs (tail F xtail L vss L xtail F tail), so every unit
    of the tail branch and the diode sit in one row of identical fingers."""
    tail, gate_feed, xtail = tail_feed[0].nets[:3]
    _, gate_limit, vss = tail_limit[0].nets[:3]
    tracked = track_diode[0].nets[0]
    pairs = sum(dev.nf for dev in tail_feed)
    sequence = [tail]
    for k in range(pairs):
        if k % 2 == 0:
            sequence += [gate_feed, xtail, gate_limit, vss]
        else:
            sequence += [gate_limit, xtail, gate_feed, tail]
    centre = min((i for i, net in enumerate(sequence) if net == vss and i % 2 == 0),
                 key=lambda i: abs(i - len(sequence) // 2))
    diode = [tracked, tracked, tracked, vss] * (sum(dev.nf for dev in track_diode) // 2)
    sequence[centre + 1:centre + 1] = diode
    for _ in range(sum(dev.nf for dev in tail_base)):
        sequence += [gate_limit, vss if sequence[-1] == tail else tail]
    return sequence


def build_levels(groups):
    """The levels of the stack, bottom up: each one cell on the axis or two mirrored about it."""
    by = {key: sorted(devs, key=lambda d: d.name) for key, devs in groups.items()}
    pick = lambda key, pattern: [d for d in by[key] if re.fullmatch(pattern, d.name)]
    side = lambda key, letter: pick(key, GROUPS[key].replace("[AB]", letter).replace("[ABD]", letter))

    # load-tracking units
    feed = feed_row(pick("units", r"XMTF\d+"), pick("units", r"XMTL\d+"), pick("units", r"XMTB\d+"),
                    pick("units", r"XMDT\d+"))
    ptop, nb, vss = pick("units", r"XMDB\d+")[0].nets[:3]
    xdiode, tracked = pick("units", r"XMDL\d+")[0].nets[0], pick("units", r"XMDZ\d+")[0].nets[0]
    # diode branch: base units about the feed and limit, dead zone at the end
    diode = [ptop, nb, vss, nb, ptop, tracked, xdiode, nb, vss, nb, ptop, nb, vss, nb, tracked]
    unit_sides = {tracked: "top", nb: "bottom"}
    feed_devices = pick("units", r"XM(T[BFL]|DT)\d+")
    diode_devices = pick("units", r"XMD[BFLZ]\d+")

    m13 = plain_cells(f"{TOP}_m13_", by["m13"], rows=3, parts=4)
    ma = plain_cells(f"{TOP}_ma", by["ma"], rows=2)
    # Metal1 on 40 % of each strip. Full strips add about 50 fF of fringe from ea to gate
    # across M13, and as much from gate to vin across Ma.
    for cell in m13 + ma:
        cell.cover = 40
    return [
        [single(f"{TOP}_track", *by["track"])],
        [chain(f"{TOP}_diode", diode_devices, diode, unit_sides)],
        [chain(f"{TOP}_feed", feed_devices, feed, unit_sides)],
        [common_centroid(f"{TOP}_pair", {"A": side("pair", "A"), "B": side("pair", "B")}, PAIR_PATTERN)],
        [common_centroid(f"{TOP}_topsrc", {letter: side("topsrc", letter) for letter in "ABD"}, TOPSRC_PATTERN,
                         filler="X")],
        [single(f"{TOP}_cascb", *side("casc", "B")), single(f"{TOP}_casca", *side("casc", "A"))],
        [single(f"{TOP}_kascb", *side("kasc", "B"), mirrored=True), single(f"{TOP}_kasca", *side("kasc", "A"))],
        [side_by_side(f"{TOP}_mirror", *side("mirror", "B"), *side("mirror", "A"))],
        *[[cell] for cell in m13],
        ma,
    ]


# ---------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------


def magic(script, folder):
    """Runs a Tcl script in batch Magic in folder; returns its output."""
    path = folder / "run.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(path)],
                            cwd=folder, capture_output=True, text=True, timeout=900)
    if result.returncode or "Error" in result.stderr:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"layout: Magic failed in {folder}")
    return result.stdout


def generate(cells, folder):
    """Draws every cell with the kit's generators, one .mag each."""
    lines = ["proc mk {name dev params} {",
             "  load $name -silent", "  box values 0 0 0 0",
             "  sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $params]",
             "  save $name", "}"]
    for cell in cells:
        rows = len(cell.strips)
        lines.append(f"mk {cell.name} {cell.model} {{w {cell.w} l {cell.l} nf {cell.nf} m {rows} guard 1 "
                     f"viasrc {cell.cover} viadrn {cell.cover}}}")
    magic("\n".join(lines), folder)


def read_mag(path):
    """{layer: [(x1, y1, x2, y2)]} of a .mag file, in internal units."""
    layers, layer = defaultdict(list), None
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            layers[layer].append(tuple(map(int, line.split()[1:5])))
    return layers


def measure(cell, folder):
    """Strips, poly contacts, ring and box of a generated cell, checked against the cell's nets."""
    layers = read_mag(folder / f"{cell.name}.mag")
    contacts = layers["viali"]
    tall = sorted((r for r in contacts if r[3] - r[1] > U(0.5)), key=lambda r: (r[1], r[0]))
    rows = []
    for r in tall:
        if not rows or r[1] != rows[-1][0][1]:
            rows.append([])
        rows[-1].append(r)
    assert [len(row) for row in rows] == [len(s) for s in cell.strips], (cell.name, [len(row) for row in rows])
    geometry = {"rows": []}
    for row in rows:
        xs = [(r[0] + r[2]) // 2 for r in row]
        geometry["rows"].append({"x": xs, "y0": row[0][1] - U(0.06), "y1": row[0][3] + U(0.06),
                                 "yc": (row[0][1] + row[0][3]) // 2, "pads": {"top": {}, "bottom": {}}})
    for r in contacts:
        if r[3] - r[1] > U(0.5):
            continue
        yc, xc = (r[1] + r[3]) // 2, (r[0] + r[2]) // 2
        index = min(range(len(rows)), key=lambda i: abs(geometry["rows"][i]["yc"] - yc))
        row = geometry["rows"][index]
        side = "top" if yc > row["yc"] else "bottom"
        finger_index = sum(1 for x in row["x"] if x < xc) - 1
        row["pads"][side][finger_index] = (r[0] - U(0.06), r[1] - U(0.03), r[2] + U(0.06), r[3] + U(0.03))
    ring = layers.get("psubdiffcont") or layers["nsubdiffcont"]
    geometry["ring_x"] = min((r[0] + r[2]) // 2 for r in ring if r[3] - r[1] > r[2] - r[0])
    geometry["ring_y"] = min((r[1] + r[3]) // 2 for r in ring if r[2] - r[0] > r[3] - r[1])
    geometry["box"] = bounds([r for name, rects in layers.items() if name != "checkpaint" for r in rects])
    return geometry


def bounds(rects):
    """The box around rects."""
    return min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------


class Drawing:
    """Paint commands for the top cell, with the metal2 lines and trunks kept for a short check."""

    def __init__(self):
        self.tcl, self.lines = [], []

    def paint(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.tcl.append(f"box values {x1}i {y1}i {x2}i {y2}i; paint {layer}")

    def square(self, layer, x, y, size):
        self.paint(layer, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)

    def line(self, layer, net, x1, y1, x2, y2):
        """A wire of one net; kept so that wires of two nets on one layer can be checked apart."""
        self.lines.append((layer, net, *sorted((x1, x2)), *sorted((y1, y2))))
        self.paint(layer, x1, y1, x2, y2)

    def label(self, text, layer, x, y):
        self.tcl.append(f"box values {x - 20}i {y - 20}i {x + 20}i {y + 20}i; label {text} c {layer}; port make")

    def check(self):
        """Wires of different nets on one layer must keep 0.14 um (metal2) or 0.3 um (metal3, 4) apart."""
        space = {"m2": U(0.14), "m3": U(0.3), "m4": U(0.3)}
        for i, a in enumerate(self.lines):
            for b in self.lines[i + 1:]:
                if a[0] == b[0] and a[1] != b[1]:
                    gap = space[a[0]]
                    if a[2] < b[3] + gap and b[2] < a[3] + gap and a[4] < b[5] + gap and b[4] < a[5] + gap:
                        raise SystemExit(f"layout: {a[1]} and {b[1]} touch on {a[0]} near ({a[2] * 0.005:.2f}, {a[4] * 0.005:.2f}) um")


def via_stack(drawing, x, y, down_to_li=False, on_strip=False):
    """via1 (and mcon under it) at x, y with their metal1 enclosure; a strip's metal1 is narrower than via1."""
    if down_to_li:
        drawing.paint("m1", x - U(0.185), y - U(0.145), x + U(0.185), y + U(0.145))
        drawing.square("mcon", x, y, MCON)
    if on_strip:
        drawing.paint("m1", x - VIA1 // 2, y - U(0.17), x + VIA1 // 2, y + U(0.17))
    drawing.square("via1", x, y, VIA1)


def place(levels, geometry):
    """Origins of every cell: levels stacked bottom up on the axis x = 0."""
    origins, y = {}, 0
    for cells in levels:
        boxes = [geometry[c.name]["box"] for c in cells]
        below = max(-b[1] for b in boxes)
        above = max(b[3] for b in boxes)
        yc = y + below
        if len(cells) == 1:
            origins[cells[0].name] = (0, yc)
        else:
            left, right = cells
            origins[left.name] = (-PAIR_GAP // 2 - geometry[left.name]["box"][2], yc)
            origins[right.name] = (PAIR_GAP // 2 - geometry[right.name]["box"][0], yc)
        y = yc + above + LEVEL_GAP
    return origins


def shorted(cell, row, k):
    """Whether finger k of a row has its gate and both strips on one net."""
    return cell.gates[row][k] == cell.strips[row][k] == cell.strips[row][k + 1]


def tracks(nets, y0, y1):
    """Centre of each net's metal2 track over a diffusion from y0 to y1, and the track height."""
    nets = sorted(nets, key=lambda net: LOOP_TRACKS.get(net, 1))
    span = y1 - y0 - 2 * U(0.2)
    for gap in (TRACK_GAP, NARROW_GAP):
        height = min(U(1.0), (span - (len(nets) - 1) * gap) // len(nets)) // 2 * 2
        if height >= U(0.28):
            break
    else:
        raise SystemExit(f"layout: {len(nets)} tracks ({' '.join(nets)}) do not fit over {span * 0.005:.2f} um")
    pitch = (span - height) // max(1, len(nets) - 1)
    return {net: y0 + U(0.2) + height // 2 + i * pitch for i, net in enumerate(nets)}, height


def draw(levels, cap, geometry, ports):
    """Tcl of the top cell: instances, wires, ties, Cc (a MIM Device, top plate first) and labels."""
    plate_top, plate_bottom = cap.nets
    d = Drawing()
    origins = place(levels, geometry)
    routes = []   # (net, y of the line's centre, height, leftmost x, rightmost x, level)

    for index, level in enumerate(levels):
        first = level[0]
        ox0, oy0 = origins[first.name]
        for r in range(len(first.strips)):
            row0 = geometry[first.name]["rows"][r]
            nets = dict.fromkeys(net for cell in level for net in cell.strips[r])
            track, height = tracks(nets, oy0 + row0["y0"], oy0 + row0["y1"])
            for cell in level:
                ox, oy = origins[cell.name]
                row = geometry[cell.name]["rows"][r]
                for k, net in enumerate(cell.strips[r]):
                    x = ox + row["x"][k]
                    via_stack(d, x, track[net], on_strip=True)
                    routes.append((net, track[net], height, x - VIA_END, x + VIA_END, index))

                # guard ring ties, on the bulk's track or else at the ring's corner
                rx = ox + geometry[cell.name]["ring_x"]
                if cell.bulk in track:
                    via_stack(d, rx, track[cell.bulk], down_to_li=True)
                    routes.append((cell.bulk, track[cell.bulk], height, rx - VIA_END, rx + VIA_END, index))
                elif r == 0:
                    ry = oy + geometry[cell.name]["ring_y"]
                    via_stack(d, rx, ry, down_to_li=True)
                    routes.append((cell.bulk, ry, M2_LINE, rx - VIA_END, rx + VIA_END, index))

                # gate bars in metal1 over runs of neighbouring pads of one net
                for side in ("top", "bottom"):
                    pads = row["pads"][side]
                    runs, joined = [], False
                    for k in sorted(pads):
                        net = cell.gates[r][k]
                        if (r, k) in cell.dummies or cell.sides.get(net) not in (side, "both"):
                            joined = False
                        elif joined and runs[-1][0] == net:
                            runs[-1].append(k)
                        else:
                            runs.append([net, k])
                            joined = True
                    out = 1 if side == "top" else -1
                    for net, *fingers in runs:
                        x1, y1, _, y2 = pads[fingers[0]]
                        x2 = pads[fingers[-1]][2]
                        grow = U(0.06)
                        d.paint("m1", ox + x1, oy + y1 - grow * (out < 0), ox + x2, oy + y2 + grow * (out > 0))
                        vx = ox + (x1 + x2) // 2
                        vy = oy + (y1 + y2) // 2 + out * U(0.03)
                        via_stack(d, vx, vy)
                        routes.append((net, vy, M2_LINE, vx - VIA_END, vx + VIA_END, index))

                    # fillers: fingers shorted on every terminal, gate pad joined to a strip
                    for k in range(cell.nf):
                        if side != "top" or k not in pads or (r, k) in cell.dummies or not shorted(cell, r, k):
                            continue
                        j = k + 1 if k + 1 < cell.nf and shorted(cell, r, k + 1) else k
                        sx = ox + row["x"][j]
                        px1, py1, px2, py2 = pads[k]
                        d.paint("m1", sx - U(0.115), oy + row["y1"] - U(0.3), sx + U(0.115), oy + py2)
                        d.paint("m1", min(sx - U(0.115), ox + px1), oy + py1, max(sx + U(0.115), ox + px2), oy + py2)

                    # dummies: gate pad joined to the outer strip
                    for k in (0, cell.nf - 1):
                        if (r, k) in cell.dummies and side == "top" and k in pads:
                            sx = ox + row["x"][0 if k == 0 else cell.nf]
                            px1, py1, px2, py2 = pads[k]
                            d.paint("m1", sx - U(0.115), oy + row["y1"] - U(0.3), sx + U(0.115), oy + py2)
                            d.paint("m1", min(sx - U(0.115), ox + px1), oy + py1, max(sx + U(0.115), ox + px2), oy + py2)

    # net classes: Cc's top plate goes right, a net on one line stays local, the rest go to the bus
    right_nets = {plate_top}
    lines = defaultdict(lambda: [None, None])
    for net, y, height, x1, x2, _ in routes:
        span = lines[net, y, height]
        span[0] = x1 if span[0] is None else min(span[0], x1)
        span[1] = x2 if span[1] is None else max(span[1], x2)
    heights = defaultdict(set)
    for net, y, height in lines:
        heights[net].add((y, height))
    local = {net for net, ys in heights.items() if len(ys) == 1 and net not in ports and net not in right_nets}

    # the bus: one metal3 trunk a net, left of the stack, nearest first
    cells = [(c, origins[c.name], geometry[c.name]["box"]) for level in levels for c in level]
    left = min(o[0] + b[0] for _, o, b in cells)
    nets = [net for net in dict.fromkeys(net for net, *_ in routes) if net not in local | right_nets]
    nets.sort(key=lambda net: (BUS_ORDER.index(net) if net in BUS_ORDER else len(BUS_ORDER),
                               ports.index(net) if net in ports else len(ports)))
    widths = {net: U(1.0) if net in WIDE else U(0.5) for net in nets + sorted(right_nets)}
    trunk_x, x = {}, left - BUS_GAP
    for net in nets:
        trunk_x[net] = x - widths[net] // 2
        x -= widths[net] + TRUNK_GAP

    # the right trunk beside the levels that Cc's top plate reaches
    reach = {index for net, *_, index in routes if net in right_nets}
    right = max(origins[c.name][0] + geometry[c.name]["box"][2] for i in reach for c in levels[i])
    for net in right_nets:
        trunk_x[net] = right + BUS_GAP + widths[net] // 2

    spans = defaultdict(list)
    for (net, y, height), (x1, x2) in lines.items():
        if net in local:
            d.line("m2", net, x1, y - height // 2, x2, y + height // 2)
            continue
        tx = trunk_x[net]
        if net in right_nets:
            d.line("m2", net, x1, y - height // 2, tx + widths[net] // 2, y + height // 2)
        else:
            d.line("m2", net, tx - widths[net] // 2, y - height // 2, x2, y + height // 2)
        d.square("via2", tx, y, VIA2)
        spans[net].append(y)

    # Cc right of its trunk, the top plate contacted along its near edge only.
    # Magic counts metal4 over the plate as metal4-to-metal3 overlap on top of the MIM device,
    # so metal4 covers only the contact strip.
    width, length = U(cap.w), U(cap.l)
    cy = (min(spans[plate_top]) + max(spans[plate_top])) // 2
    y1, y2 = cy - length // 2, cy + length // 2
    beside = [o[0] + b[2] for _, o, b in cells if o[1] + b[1] < y2 + BUS_GAP and o[1] + b[3] > y1 - BUS_GAP]
    x0 = max(beside + [trunk_x[plate_top] + widths[plate_top] // 2]) + BUS_GAP + PLATE_MARGIN
    d.line("m3", plate_bottom, x0 - PLATE_MARGIN, y1 - PLATE_MARGIN, x0 + width + PLATE_MARGIN, y2 + PLATE_MARGIN)
    d.paint("mimcap", x0, y1, x0 + width, y2)
    strip = x0 + PLATE_MARGIN, x0 + PLATE_MARGIN + CONTACT_STRIP
    d.line("m4", plate_top, trunk_x[plate_top] - U(0.3), cy - U(0.5), strip[1], cy + U(0.5))
    d.paint("m4", strip[0] - 1, y1 + PLATE_MARGIN - 1, strip[1] + 1, y2 - PLATE_MARGIN + 1)   # met4.3 wants a rim
    d.paint("mimcapcontact", strip[0], y1 + PLATE_MARGIN, strip[1], y2 - PLATE_MARGIN)
    d.square("via3", trunk_x[plate_top], cy, VIA3)
    spans[plate_top].append(cy)
    tab = x0 + width + PLATE_MARGIN
    d.line("m3", plate_bottom, tab - U(1.0), cy - U(1.0), tab + U(2.0), cy + U(1.0))
    d.label(plate_bottom, "metal3", tab + U(1.0), cy)

    for net, ys in spans.items():
        y1, y2 = min(ys) - U(0.5), max(ys) + U(0.5)
        d.line("m3", net, trunk_x[net] - widths[net] // 2, y1, trunk_x[net] + widths[net] // 2, y2)
        if net in ports:
            d.label(net, "metal3", trunk_x[net], y2 - U(0.3))
    missing = [port for port in ports if port not in spans and port != plate_bottom]
    if missing:
        raise SystemExit(f"layout: ports with no wire: {missing}")
    d.check()

    instances = [f"getcell {c.name} child 0i 0i parent {origins[c.name][0]}i {origins[c.name][1]}i"
                 for level in levels for c in level]
    return instances + d.tcl


def main():
    parser = argparse.ArgumentParser(description="Draws build/layout/celer_core.gds from circuits/")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--drc", action="store_true", help="also count Magic's full DRC errors")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    cells_dir = out / "cells"
    cells_dir.mkdir(parents=True, exist_ok=True)
    for old in [*cells_dir.glob("*.mag"), out / f"{TOP}.mag", out / f"{TOP}_draft.mag"]:
        old.unlink(missing_ok=True)   # Magic would load a stale cell and paint over it

    subckts = read_subckts(NETLISTS)
    ports = subckts[TOP][0]
    devices, ideal = flatten(subckts, TOP)
    groups = defaultdict(list)
    for dev in devices:
        keys = [key for key, pattern in GROUPS.items() if re.fullmatch(pattern, dev.name)]
        if len(keys) != 1:
            raise SystemExit(f"layout: {dev.name} is in {len(keys)} groups; add it to GROUPS")
        groups[keys[0]].append(dev)
    levels = build_levels(groups)
    (cap,) = groups["cc"]

    generate([c for level in levels for c in level], cells_dir)
    geometry = {c.name: measure(c, cells_dir) for level in levels for c in level}

    body = draw(levels, cap, geometry, ports)
    # drawn as a draft over the generated cells, then flattened: the wires overlap the cells' contacts
    script = [f"addpath {cells_dir}", "drc off", f"load {TOP}_draft -silent", *body, f"save {TOP}_draft",
              f"flatten {TOP}", f"load {TOP}", f"save {TOP}", f"gds write {out / (TOP + '.gds')}"]
    if args.drc:
        script += ["drc style drc(full)", "drc on", "select top cell", "drc check", "drc catchup",
                   "set n [drc list count total]", "puts \"DRC errors: $n\"",
                "foreach {why boxes} [drc listall why] {puts \"$why: [llength $boxes] [lrange $boxes 0 2]\"}"]
    text = magic("\n".join(script), out)
    if args.drc:
        print(text[text.find("DRC errors"):][:6000])
    if ideal:
        print(f"layout: ideal elements left out of the layout: {' '.join(ideal)}")
    print(f"layout: wrote {out / (TOP + '.gds')}")


if __name__ == "__main__":
    main()
