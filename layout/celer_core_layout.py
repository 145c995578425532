# ============================================================================
# celer_core_layout.py    Magic layout of celer_core from the netlists
# ============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "circuits" / "celer_core.spice"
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
TAB = U(1.6)          # bottom plate below the MIM, where its feeder lands
CAP_GAP = U(4.0)      # between two MIMs of the column
PITCH = U(0.7)        # between channel tracks; a lifted track's metal4 needs 0.34 um and 0.3 um apart
M4_LINE = U(0.34)
CHANNEL_EDGE = U(0.6) # from a channelled cell's edge to its first track
STUB = U(0.23)        # metal1 from a pin to its track
COLUMN_GAP = U(1.0)   # between two trunks sharing one column of the bus
LIFT = U(1.5)         # room left of the side column where its tracks rise to metal4
SHORT_L = 0.26        # below this the kit's generator alternates gate contacts top and bottom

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
    nets: list   # d g s b for a MOS, ends and body for a resistor, top bottom for a MIM
    w: float
    l: float
    nf: int = 1
    where: str = ""   # instance of celer_core holding it (xea, xgain, ...), empty at the top

    @property
    def path(self):
        return f"{self.where}/{self.name}"


PAIR = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
FUNCTIONS = {name: getattr(math, name) for name in ("sqrt", "exp", "log", "floor", "ceil")}
FUNCTIONS |= {"abs": abs, "min": min, "max": max}


def value(text, scope):
    """A number, or a {expression} of parameters."""
    text = text.strip("{}'")
    try:
        return float(text)
    except ValueError:
        pass
    try:
        return float(eval(text, {"__builtins__": {}} | FUNCTIONS, dict(scope)))
    except Exception as error:
        raise SystemExit(f"layout: cannot evaluate {text!r}: {error}")


def read_subckts(path, subckts=None, params=None):
    """{name: (ports, default parameters, [(words, parameters) of each element])} and the global .param
    values of a SPICE file and the files it includes."""
    subckts = {} if subckts is None else subckts
    params = {} if params is None else params
    lines, current = [], None
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        pairs = dict(PAIR.findall(line))
        words = PAIR.sub(" ", line).split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subckts(path.parent / words[1].strip("'\""), subckts, params)
        elif keyword == ".param" and current is None:
            for key, text in pairs.items():
                params[key] = value(text, params)
        elif keyword == ".param":
            current[1].update(pairs)
        elif keyword == ".subckt":
            current = subckts[words[1]] = (words[2:], pairs, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append((words, pairs))
    return subckts, params


def flatten(subckts, params, top):
    """The devices of top with nets named at the top (an inner net n of instance x is x_n).

    Ideal elements (C, R and L lines) are the schematic's wire loads; they are returned apart."""
    devices, ideal = [], []

    def walk(name, nets, scope, where):
        for words, pairs in subckts[name][2]:
            if words[0][0] in "cCrRlL":
                ideal.append(words[0])
                continue
            model, nodes = words[-1], words[1:-1]
            mapped = [nets.get(node, f"{nets['.']}{node}") for node in nodes]
            if value(pairs.get("m", "1"), scope) != 1:
                raise SystemExit(f"layout: {words[0]} has m; repeat the instance instead")
            if model in subckts:
                ports, defaults, _ = subckts[model]
                inner = dict(zip(ports, mapped)) | {".": f"{nets['.']}{words[0]}_"}
                inner_scope = dict(scope)
                for key, text in defaults.items():
                    inner_scope[key] = value(text, inner_scope)
                inner_scope |= {key: value(text, scope) for key, text in pairs.items()}
                walk(model, inner, inner_scope, where or words[0])
            else:
                devices.append(Device(words[0], model, mapped, value(pairs["w"], scope), value(pairs["l"], scope),
                                      int(value(pairs.get("nf", "1"), scope)), where))

    walk(top, {port: port for port in subckts[top][0]} | {".": ""}, params, "")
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
    kind: str = "mos"   # "mos" (tracks over the diffusion), "small" or "string" (channels above and below)
    uses: dict = field(default_factory=dict)    # a string's nets: terminals on each net in the whole core

    @property
    def nf(self):
        return len(self.strips[0]) if self.kind == "string" else len(self.gates[0])


class Level(list):
    """Cells side by side. A channelled level also holds its tracks; a level of the side column holds the
    MIMs drawn in bands above it."""

    def __init__(self, cells, channelled=False, column=0):
        super().__init__(cells)
        self.channelled = channelled
        self.column = column
        self.caps = []
        self.tracks = {}   # side (-1 below, 1 above): {net: y}
        self.bands = []    # (MIM, y of its bottom edge)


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


def small(name, device):
    """One device for a channelled level, gates contacted on top only; short multi-finger devices come apart
    into single fingers, whose contacts the kit would otherwise alternate top and bottom."""
    if device.nf > 1 and device.l < SHORT_L:
        parts = [Device(device.name, device.model, device.nets, device.w / device.nf, device.l, 1, device.where)
                 for _ in range(device.nf)]
        return [small(f"{name}_{k + 1}", part)[0] for k, part in enumerate(parts)]
    cell = single(name, device)
    cell.kind, cell.sides = "small", {device.nets[1]: "top"}
    return [cell]


def strings(name, resistors, uses):
    """Poly resistors in series, one cell for each run of equal segments, ends joined in metal1 as a serpentine."""
    by_net = defaultdict(list)
    for resistor in resistors:
        for net in resistor.nets[:2]:
            by_net[net].append(resistor)
    left, chain_order = list(resistors), []
    while left:
        free = lambda net: [other for other in by_net[net] if other in left]
        start = next((r for r in left if any(len(free(net)) == 1 for net in r.nets[:2])), left[0])
        net = next((net for net in start.nets[:2] if len(free(net)) == 1), start.nets[0])
        current = start
        while current:
            left.remove(current)
            far = current.nets[1] if current.nets[0] == net else current.nets[0]
            chain_order.append((current, net, far))
            following = free(far)
            current, net = (following[0], far) if len(following) == 1 else (None, far)

    cells, bottom, top, previous = [], [], [], None
    for k, (resistor, near, far) in enumerate(chain_order):
        kind = (resistor.model, resistor.w, resistor.l, resistor.nets[2])
        if previous is None or kind != previous[0]:
            bottom, top = [], []
            cells.append((kind, bottom, top))
        near_top = previous is not None and near == previous[1] and previous[2] == "top"
        (top if near_top else bottom).append(near)
        (bottom if near_top else top).append(far)
        previous = kind, far, "bottom" if near_top else "top"
    result = []
    for k, ((model, w, l, body), bottom, top) in enumerate(cells):
        generator = f"{model}_{w:.2f}".replace(".", "p")
        nets = set(bottom) | set(top)
        result.append(Cell(f"{name}{k + 1}", generator, w, l, [bottom, top], [], body, kind="string",
                           uses={net: uses[net] for net in nets}))
    return result


def rows(cells, geometry, width):
    """Each string a level of its own, and the small cells in levels at most width wide, tallest first."""
    size = lambda cell, axis: geometry[cell.name]["box"][axis + 2] - geometry[cell.name]["box"][axis]
    strings = [Level([cell], channelled=True) for cell in cells if cell.kind == "string"]
    levels, used = [], None
    for cell in sorted((c for c in cells if c.kind == "small"), key=lambda c: -size(c, 1)):
        if used is not None and used + PAIR_GAP + size(cell, 0) <= width:
            levels[-1].append(cell)
            used += PAIR_GAP + size(cell, 0)
        else:
            levels.append(Level([cell], channelled=True, column=1))
            used = size(cell, 0)
    return strings, levels[::-1]


# Device groups by instance and name; every device of the amplifier, M13, Ma, Mc and Cc falls in exactly one.
# The rest of each block in REGIONS is drawn by kind in channelled levels of its own.
GROUPS = {
    "pair":   r"xea/XMI[AB]\d+",
    "topsrc": r"xea/XMP[ABD]\d+",
    "units":  r"xea/XM(T[FL]|D[BFLZT])\d+",
    "track":  r"xea/XMCT",
    "casc":   r"xea/XMC[AB]",
    "mirror": r"xea/XMM[AB]",
    "kasc":   r"xea/XMK[AB]",
    "m13":    r"xgain/XM13",
    "ma":     r"xgain/XMA\d+",
    "mc":     r"xgain/XMC",
    "cc":     r"/xcc",
}
REGIONS = {"xgain": "bias", "xboost": "assist", "xea": "assist"}
KINDS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "res_high_po", "cap_mim_m3_1")


def group_of(device):
    keys = [key for key, pattern in GROUPS.items() if re.fullmatch(pattern, device.path)]
    if not keys and device.where in REGIONS:
        if device.model.removeprefix("sky130_fd_pr__") not in KINDS:
            raise SystemExit(f"layout: {device.path}: no drawing for {device.model}")
        return REGIONS[device.where]
    if len(keys) != 1:
        raise SystemExit(f"layout: {device.path} is in {len(keys)} groups; add it to GROUPS")
    return keys[0]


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
    pick = lambda key, pattern: [d for d in by[key] if re.fullmatch(pattern, d.path)]
    side = lambda key, letter: pick(key, GROUPS[key].replace("[AB]", letter).replace("[ABD]", letter))

    # load-tracking units
    feed = feed_row(pick("units", r"xea/XMTF\d+"), pick("units", r"xea/XMTL\d+"), pick("units", r"xea/XMTB\d+"),
                    pick("units", r"xea/XMDT\d+"))
    ptop, nb, vss = pick("units", r"xea/XMDB\d+")[0].nets[:3]
    xdiode, tracked = pick("units", r"xea/XMDL\d+")[0].nets[0], pick("units", r"xea/XMDZ\d+")[0].nets[0]
    # diode branch: base units about the feed and limit, dead zone at the end
    diode = [ptop, nb, vss, nb, ptop, tracked, xdiode, nb, vss, nb, ptop, nb, vss, nb, tracked]
    unit_sides = {tracked: "top", nb: "bottom"}
    feed_devices = pick("units", r"xea/XM(T[FL]|DT)\d+")
    diode_devices = pick("units", r"xea/XMD[BFLZ]\d+")

    m13 = plain_cells(f"{TOP}_m13_", by["m13"], rows=3, parts=4)
    ma = plain_cells(f"{TOP}_ma", by["ma"], rows=2)
    # Mc in its own well on x, right of Ma in as many rows. Its gate is the filter capacitor's top plate
    # (vbx), whose lines go right, clear of the gate bars of Ma at the same height.
    mc = plain_cells(f"{TOP}_mc", by["mc"], rows=2)
    # Metal1 on 40 % of each strip. Full strips add about 50 fF of fringe from ea to gate
    # across M13, and as much from gate to vin across Ma.
    for cell in m13 + ma + mc:
        cell.cover = 40
    return [Level(cells) for cells in [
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
        ma + mc,
    ]]


def region_cells(region, devices, uses):
    """The small devices and strings of a block, and its MIMs."""
    cells, mims = [], []
    resistors = [dev for dev in devices if "res_high_po" in dev.model]
    for dev in devices:
        if "cap_mim" in dev.model:
            mims.append(dev)
        elif "fet" in dev.model:
            cells += small(f"{TOP}_{region}_{dev.name.lower()}", dev)
    return cells + strings(f"{TOP}_{region}_string", resistors, uses), mims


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
        if cell.kind == "string":
            params = f"w {cell.w} l {cell.l} nx {cell.nf} guard 1"
        else:
            params = (f"w {cell.w} l {cell.l} nf {cell.nf} m {len(cell.strips)} guard 1 "
                      f"viasrc {cell.cover} viadrn {cell.cover}")
        if cell.kind == "small":
            params += " topc 1 botc 0"
        lines.append(f"mk {cell.name} {cell.model} {{{params}}}")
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


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def measure(cell, folder):
    """Strips, poly contacts, ring and box of a generated cell, checked against the cell's nets.

    A string's rows are its bottom and top ends, each contact of an end standing for a strip."""
    layers = read_mag(folder / f"{cell.name}.mag")
    contacts = layers["viali"]
    if cell.kind == "string":
        ends = [sorted((r for r in contacts if r[3] < 0)), sorted((r for r in contacts if r[1] > 0))]
        assert [len(end) for end in ends] == [cell.nf, cell.nf], (cell.name, [len(end) for end in ends])
        geometry = {"rows": [{"x": [(r[0] + r[2]) // 2 for r in end], "ends": end} for end in ends]}
    else:
        diffusion = layers.get("ndiffc", []) + layers.get("pdiffc", [])
        on_strip = [r for r in contacts if any(overlaps(r, c) for c in diffusion)]
        rows = []
        for r in sorted(on_strip, key=lambda r: (r[1], r[0])):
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
            if r in on_strip:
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


def pins(cell, geometry):
    """Metal1 and mcon of a channelled cell, and its pins (net, x, y, side), all in the cell's units.

    Side 1 is the channel above (gates, a string's top end), -1 the one below (strips, a string's bottom
    end, the ring). Neighbouring ends of a string on one net are joined in metal1, and get a pin only
    when the net goes on."""
    paint, found = [], []
    rows = geometry["rows"]
    if cell.kind == "string":
        for side, row, nets in ((-1, rows[0], cell.strips[0]), (1, rows[1], cell.strips[1])):
            first = 0
            for k in range(1, len(nets) + 1):
                if k < len(nets) and nets[k] == nets[first]:
                    continue
                a, b = row["ends"][first], row["ends"][k - 1]
                outer = a[3] + U(0.06) if side > 0 else a[1] - U(0.06)
                if k - 1 > first:
                    paint.append(("m1", a[0] - U(0.03), outer - side * U(0.3), b[2] + U(0.03), outer))
                if cell.uses[nets[first]] > k - first:
                    found.append((nets[first], (a[0] + a[2]) // 2, (a[1] + a[3]) // 2, side))
                first = k
    else:
        row, strips, gates = rows[0], cell.strips[0], cell.gates[0]
        pads = row["pads"]["top"]
        first = 0
        for k in range(1, cell.nf + 1):
            if k < cell.nf and gates[k] == gates[first]:
                continue
            x1, y1, _, y2 = pads[first]
            x2 = pads[k - 1][2]
            paint.append(("m1", x1, y1, x2, y2 + U(0.06)))
            joined = [j for j in (first, k) if strips[j] == gates[first]]
            if joined:
                sx = row["x"][joined[0]]
                paint.append(("m1", sx - U(0.115), row["y1"] - U(0.3), sx + U(0.115), y2))
                paint.append(("m1", min(sx - U(0.115), x1), y1, max(sx + U(0.115), x2), y2))
            else:
                found.append((gates[first], (x1 + x2) // 2, (y1 + y2) // 2, 1))
            first = k
        found += [(net, x, row["y0"] + U(0.1), -1) for net, x in zip(strips, row["x"])]
    rx, ry = geometry["ring_x"], geometry["ring_y"]
    paint += [("m1", rx - U(0.185), ry - U(0.145), rx + U(0.185), ry + U(0.145)),
              ("mcon", rx - MCON // 2, ry - MCON // 2, rx - MCON // 2 + MCON, ry - MCON // 2 + MCON)]
    found.append((cell.bulk, rx, ry, -1))
    return paint, found


def place(levels, geometry):
    """Origins of every cell: the stack's levels bottom up on the axis x = 0, and the side column's
    bottom up from x = 0, its MIMs in bands above their levels, its top level with the stack's.

    A channelled level lines its cells up, bottoms level, and keeps one metal2 track a net in a
    channel below the cells and another above them. The side column is moved right in draw."""
    origins, heights = {}, [0, 0]
    for cells in levels:
        y = heights[cells.column]
        boxes = [geometry[c.name]["box"] for c in cells]
        if cells.channelled:
            nets = {side: list(dict.fromkeys(net for c in cells for net, *_, s in pins(c, geometry[c.name])[1]
                                             if s == side)) for side in (-1, 1)}
            base = y + U(0.2) + CHANNEL_EDGE + (len(nets[-1]) - 1) * PITCH
            width = sum(b[2] - b[0] for b in boxes) + PAIR_GAP * (len(cells) - 1)
            x = 0 if cells.column else -width // 2
            for cell, box in zip(cells, boxes):
                origins[cell.name] = (x - box[0], base - box[1])
                x += box[2] - box[0] + PAIR_GAP
            top = base + max(b[3] - b[1] for b in boxes)
            cells.tracks = {-1: {net: base - CHANNEL_EDGE - i * PITCH for i, net in enumerate(nets[-1])},
                            1: {net: top + CHANNEL_EDGE + i * PITCH for i, net in enumerate(nets[1])}}
            y = top + CHANNEL_EDGE + (len(nets[1]) - 1) * PITCH + U(0.2) + LEVEL_GAP
        else:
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
        for mim in cells.caps if cells.column else []:
            cells.bands.append((mim, y + PLATE_MARGIN + TAB))
            y += PLATE_MARGIN + TAB + U(mim.l) + PLATE_MARGIN + LEVEL_GAP
        heights[cells.column] = y

    move_column(levels, origins, 0, heights[0] - heights[1])
    return origins


def move_column(levels, origins, dx, dy):
    """Moves the side column's cells, tracks and bands."""
    for level in levels:
        if level.column:
            for cell in level:
                origins[cell.name] = (origins[cell.name][0] + dx, origins[cell.name][1] + dy)
            level.tracks = {side: {net: y + dy for net, y in channel.items()} for side, channel in level.tracks.items()}
            level.bands = [(mim, y + dy) for mim, y in level.bands]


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


def channel_routes(d, level, index, origins, geometry, routes):
    """Metal1 of a channelled level's cells, and a stub and via1 from each pin to its net's track."""
    for cell in level:
        ox, oy = origins[cell.name]
        paint, found = pins(cell, geometry[cell.name])
        for layer, x1, y1, x2, y2 in paint:
            d.paint(layer, ox + x1, oy + y1, ox + x2, oy + y2)
        for net, x, y, side in found:
            ty = level.tracks[side][net]
            d.paint("m1", ox + x - STUB // 2, oy + y, ox + x - STUB // 2 + STUB, ty)
            via_stack(d, ox + x, ty, on_strip=True)
            routes.append((net, ty, M2_LINE, ox + x - VIA_END, ox + x + VIA_END, index))


def draw(levels, cap, geometry, ports):
    """Tcl of the top cell: instances, wires, ties, Cc (a MIM Device, top plate first) and labels."""
    plate_top, plate_bottom = cap.nets
    d = Drawing()
    origins = place(levels, geometry)
    routes = []   # (net, y of the line's centre, height, leftmost x, rightmost x, level)

    for index, level in enumerate(levels):
        if level.channelled:
            if not level.column:
                channel_routes(d, level, index, origins, geometry, routes)
            continue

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

    # Cc beside the lines of its top plate, and the side column raised clear of it where needed
    ys = [y for net, y, *_ in routes if net == plate_top]
    cap_y = (min(ys) + max(ys) - U(cap.l)) // 2
    side = [level for level in levels if level.column]
    floor = min([y - PITCH for level in side for y in level.tracks[-1].values()] +
                [y - TAB - PLATE_MARGIN for level in side for _, y in level.bands], default=cap_y)
    move_column(levels, origins, 0, max(0, cap_y + U(cap.l) + PLATE_MARGIN + CAP_GAP - floor))

    # net classes: MIM top plates go to trunks right of the stack, a net on one line stays local,
    # the rest go to the bus left of the stack
    side_caps = [(mim, level, y1) for level in levels for mim, y1 in level.bands]
    right_nets = {plate_top} | {mim.nets[0] for mim, *_ in side_caps}
    fed = {plate_bottom} | {mim.nets[1] for mim, *_ in side_caps}
    stack = [(origins[c.name], geometry[c.name]["box"]) for level in levels if not level.column for c in level]
    edge = lambda cells, y1, y2: max((o[0] + b[2] for o, b in cells if o[1] + b[1] < y2 and o[1] + b[3] > y1),
                                     default=0)
    widths = defaultdict(lambda: U(0.5)) | {net: U(1.0) for net in WIDE}
    spans = defaultdict(list)
    for net, y, *_ in routes:
        if net in right_nets:
            spans[net].append(y)
    for level in side:
        for channel in level.tracks.values():
            for net in right_nets & set(channel):
                spans[net].append(channel[net])

    placed = [[cap, plate_top, plate_bottom, cap_y, None]]
    placed += [[mim, *mim.nets, y1, level] for mim, level, y1 in side_caps]
    for mim, top, bottom, y1, _ in placed:
        spans[top].append(y1 + U(mim.l) // 2)

    # trunks right of the stack, each clear of the levels it passes and of the trunks before it. Nets
    # with a line in the stack come first, so a line from the stack to its trunk never meets the
    # line of a side-column net, which runs right from a trunk further out.
    trunk_x, taken = {}, []
    in_stack = {net for net, *_ in routes}
    for net in sorted(right_nets, key=lambda net: (net not in in_stack, min(spans[net]))):
        y1, y2 = min(spans[net]) - BUS_GAP, max(spans[net]) + BUS_GAP
        x = edge(stack, y1, y2) + BUS_GAP
        for tx, ty1, ty2, w in taken:
            if ty1 < y2 and y1 < ty2:
                x = max(x, tx + w // 2 + TRUNK_GAP)
        trunk_x[net] = x + widths[net] // 2
        taken.append((trunk_x[net], y1, y2, widths[net]))
    beyond = lambda y1, y2: max([tx + w // 2 for tx, ty1, ty2, w in taken if ty1 < y2 and y1 < ty2]
                                + [edge(stack, y1, y2)])

    # the side column right of those trunks, its lines lifted to metal4 at its left edge
    if side:
        y1 = min(level.tracks[-1][net] for level in side for net in level.tracks[-1]) - BUS_GAP
        y2 = max([y for level in side for y in level.tracks[1].values()] +
                 [y + U(mim.l) for mim, _, y in side_caps]) + BUS_GAP
        column_x = beyond(y1, y2) + BUS_GAP + LIFT
        move_column(levels, origins, column_x, 0)
        for level in side:
            channel_routes(d, level, levels.index(level), origins, geometry, routes)
        for item in placed[1:]:
            item[4] = column_x + PLATE_MARGIN
    cells = [(origins[c.name], geometry[c.name]["box"]) for level in levels for c in level]

    lines = defaultdict(lambda: [None, None])
    for net, y, height, x1, x2, index in routes:
        span = lines[net, y, height, levels[index].column]
        span[0] = x1 if span[0] is None else min(span[0], x1)
        span[1] = x2 if span[1] is None else max(span[1], x2)
    keys = defaultdict(set)
    for net, y, height, column in lines:
        keys[net].add((y, height, column))
    local = {net for net, ys in keys.items() if len(ys) == 1 and net not in set(ports) | right_nets | fed}
    for net, y, _, _ in lines:
        if net not in local | right_nets:
            spans[net].append(y)

    # Cc right of the trunks and levels beside it; every bottom plate fed in metal4 from below its MIM
    for item in placed:
        mim, top, bottom, y1, x0 = item
        fy = y1 - PLATE_MARGIN - TAB // 2
        if x0 is None:
            item[4] = max(beyond(fy - BUS_GAP, y1 + U(mim.l) + BUS_GAP),
                          edge(cells, fy - BUS_GAP, y1 + U(mim.l) + BUS_GAP)) + BUS_GAP + PLATE_MARGIN
        spans[bottom].append(fy)

    # the bus: one metal3 trunk a net, left of the stack, nearest first; the amplifier's nets keep
    # a column each, the others share one where their spans do not meet
    left = min(o[0] + b[0] for o, b in stack)
    nets = [net for net in spans if net not in right_nets]
    nets.sort(key=lambda net: (BUS_ORDER.index(net) if net in BUS_ORDER else len(BUS_ORDER),
                               ports.index(net) if net in ports else len(ports)))
    columns, column_of = [], {}   # [width, [(low, high)]]
    for net in nets:
        low, high = min(spans[net]) - U(0.5), max(spans[net]) + U(0.5)
        free = [k for k, (_, used) in enumerate(columns) if net not in BUS_ORDER
                and all(high + COLUMN_GAP < a or low > b + COLUMN_GAP for a, b in used)]
        if not free:
            columns.append([0, []])
            free = [len(columns) - 1]
        columns[free[0]][0] = max(columns[free[0]][0], widths[net])
        columns[free[0]][1].append((low, high))
        column_of[net] = free[0]
    x, centres = left - BUS_GAP, []
    for width, _ in columns:
        centres.append(x - width // 2)
        x -= width + TRUNK_GAP
    trunk_x |= {net: centres[column_of[net]] for net in nets}

    for (net, y, height, column), (x1, x2) in lines.items():
        tx = trunk_x.get(net)
        if net in local:
            d.line("m2", net, x1, y - height // 2, x2, y + height // 2)
        elif net in right_nets and not column:
            d.line("m2", net, x1, y - height // 2, tx + widths[net] // 2, y + height // 2)
            d.square("via2", tx, y, VIA2)
        elif net in right_nets or not column:
            d.line("m2", net, tx - widths[net] // 2, y - height // 2, x2, y + height // 2)
            d.square("via2", tx, y, VIA2)
        else:
            lift = column_x - LIFT // 2
            d.line("m2", net, lift - VIA_END, y - height // 2, x2, y + height // 2)
            d.square("via2", lift, y, VIA2)
            d.paint("m3", lift - U(0.4), y - U(0.19), lift + U(0.4), y + U(0.19))
            d.square("via3", lift, y, VIA3)
            d.line("m4", net, tx - U(0.25), y - M4_LINE // 2, lift + U(0.25), y + M4_LINE // 2)
            d.square("via3", tx, y, VIA3)

    # Each MIM right of its top plate's trunk, the top plate contacted along its near edge only.
    # Magic counts metal4 over the plate as metal4-to-metal3 overlap on top of the MIM device,
    # so metal4 covers only the contact strip. The bottom plate reaches out below the MIM, where
    # a metal4 feeder takes it to its trunk.
    for mim, top, bottom, y1, x0 in placed:
        width, y2 = U(mim.w), y1 + U(mim.l)
        cy, fy = (y1 + y2) // 2, y1 - PLATE_MARGIN - TAB // 2
        d.line("m3", bottom, x0 - PLATE_MARGIN, y1 - PLATE_MARGIN - TAB, x0 + width + PLATE_MARGIN, y2 + PLATE_MARGIN)
        d.paint("mimcap", x0, y1, x0 + width, y2)
        strip = x0 + PLATE_MARGIN, x0 + PLATE_MARGIN + CONTACT_STRIP
        d.line("m4", top, trunk_x[top] - U(0.3), cy - U(0.5), strip[1], cy + U(0.5))
        d.paint("m4", strip[0] - 1, y1 + PLATE_MARGIN - 1, strip[1] + 1, y2 - PLATE_MARGIN + 1)   # met4.3 wants a rim
        d.paint("mimcapcontact", strip[0], y1 + PLATE_MARGIN, strip[1], y2 - PLATE_MARGIN)
        d.square("via3", trunk_x[top], cy, VIA3)
        d.line("m4", bottom, trunk_x[bottom] - U(0.3), fy - U(0.5), x0 + U(1.0), fy + U(0.5))
        d.square("via3", trunk_x[bottom], fy, VIA3)
        d.square("via3", x0 + U(0.5), fy, VIA3)

    for net, ys in spans.items():
        y1, y2 = min(ys) - U(0.5), max(ys) + U(0.5)
        d.line("m3", net, trunk_x[net] - widths[net] // 2, y1, trunk_x[net] + widths[net] // 2, y2)
        if net in ports:
            d.label(net, "metal3", trunk_x[net], y2 - U(0.3))
    missing = [port for port in ports if port not in spans]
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

    subckts, params = read_subckts(NETLIST)
    ports = subckts[TOP][0]
    devices, ideal = flatten(subckts, params, TOP)
    groups = defaultdict(list)
    for dev in devices:
        groups[group_of(dev)].append(dev)
    uses = defaultdict(int, {port: 1 for port in ports})
    for dev in devices:
        for net in dev.nets[:2] if "res_high_po" in dev.model else dev.nets:
            uses[net] += 1

    core = build_levels(groups)
    (cap,) = groups["cc"]
    regions = {region: region_cells(region, groups[region], uses) for region in REGIONS.values()}
    cells = [c for level in core for c in level] + [c for found, _ in regions.values() for c in found]
    generate(cells, cells_dir)
    geometry = {c.name: measure(c, cells_dir) for c in cells}

    # The stack ends in the gain stage's strings. The side column holds the assist with its MIMs,
    # then the bias of the gain stage with the filter's MIM, level with the strings.
    mims = [mim for _, found in regions.values() for mim in found]
    width = max([U(mim.w) + 2 * PLATE_MARGIN for mim in mims] + [U(20)])
    levels = list(core)
    side = []
    for region in ("assist", "bias"):
        found, mims = regions[region]
        strings_levels, small_levels = rows(found, geometry, width)
        if region == "bias":
            levels += strings_levels
        else:
            for level in strings_levels:
                level.column = 1
            small_levels = strings_levels + small_levels
        if mims and not small_levels:
            raise SystemExit(f"layout: the MIMs of {region} have no level to stand by")
        if mims:
            small_levels[-1].caps = mims
        side += small_levels
    levels += side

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
