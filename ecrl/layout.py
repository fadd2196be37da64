import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from ecrl import catalogue, rules as rule_table, schematic, sizes as size_table

GRID = 0.005
CONTACT = 0.17
POLY = 0.15
POLY_SPACE = 0.21

# latch block: cross-under contact of the X_N pfet gate
CROSS_UNDER = 1.345

# nfet row: contacts low in the diffusion, so that every column stays free of li1 from
# 0.815 upwards except where a net rises to the upper strap
CONTACT_Y = 0.48
JUMPER_Y = 0.495
UPPER_STRAP_Y = 0.90

# input gate contacts: low groups under the row 3 pin bars, high groups under row 5
LOW_GATE_Y = 1.40
HIGH_GATE_Y = 1.87
LOW_ROW = 3
HIGH_ROW = 5

# magic layer order on output; diffusion comes before poly so that gates form on load
LAYERS = [
    "nwell", "pwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
    "locali", "viali", "metal1",
]

PORT_USE = {
    "PC": "signal input",
    "VGND": "ground bidirectional abutment",
    "VNB": "ground bidirectional",
    "VPB": "power bidirectional",
    "VPWR": "power bidirectional abutment",
}


class LayoutError(ValueError):
    pass


def units(value):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"{value} um is off the {GRID} um grid")
    return round(steps)


class Layout:
    def __init__(self, name, width, height):
        self.name = name
        self.width = width
        self.height = height
        self.shapes = {layer: [] for layer in LAYERS}
        self.labels = []
        self.properties = []

    def rect(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} rectangle {x1} {y1} {x2} {y2}")
        self.shapes[layer].append((x1, y1, x2, y2))

    def contact(self, layer, x, y):
        half = CONTACT / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, box, text, number, use):
        self.labels.append((layer, box, text, number, use))

    def mag(self, first_line):
        lines = [f"magic {first_line}", "tech sky130A", "magscale 1 2", "timestamp 0"]
        for layer in LAYERS:
            if not self.shapes[layer]:
                continue
            lines.append(f"<< {layer} >>")
            for box in self.shapes[layer]:
                lines.append("rect " + " ".join(str(units(v)) for v in box))
        lines.append("<< labels >>")
        for layer, box, text, number, use in self.labels:
            corners = " ".join(str(units(v)) for v in box)
            lines.append(f"flabel {layer} s {corners} 0 FreeSans 160 0 0 0 {text}")
            lines.append(f"port {number} nsew {use}")
        lines.append("<< properties >>")
        lines.append(f"string FIXED_BBOX 0 0 {units(self.width)} {units(self.height)}")
        for key, value in self.properties:
            lines.append(f"string {key} {value}")
        lines.append("<< end >>")
        return "\n".join(lines) + "\n"


def crossings(box, rules, width):
    """li1 column and met1 track crossings whose mcon lies wholly inside box"""
    x1, y1, x2, y2 = box
    half = CONTACT / 2
    inside = 0
    for x in rules.columns(width):
        for y in rules.rows():
            if x1 <= x - half + 1e-9 and x + half <= x2 + 1e-9 \
                    and y1 <= y - half + 1e-9 and y + half <= y2 + 1e-9:
                inside += 1
    return inside


def check_pins(layout, rules):
    needed = rules["pin_grid"]["crossings"]
    for layer, box, text, _, use in layout.labels:
        if layer != "locali":
            continue
        found = crossings(box, rules, layout.width)
        if found < needed:
            raise LayoutError(f"{layout.name}: pin {text} covers {found} grid crossings, "
                              f"fewer than {needed}")


def frame(cell, rules, sites=None):
    """row frame shared by every cell: rails, wells and implant bands"""
    width = (sites or cell.sites) * rules.site_width
    height = rules.row_height
    layout = Layout(cell.name, width, height)
    li1 = rules["rails"]["li1_width"] / 2
    met1 = rules["rails"]["met1_width"] / 2
    overhang = rules["nwell"]["overhang"]

    # rails
    for y in (0.0, height):
        layout.rect("locali", 0.0, y - li1, width, y + li1)
        layout.rect("metal1", 0.0, y - met1, width, y + met1)
        for x in rules.columns(width):
            layout.contact("viali", x, y)
    pins = cell.port_numbers
    layout.label("metal1", (0.0, -met1, width, met1), "VGND", pins["VGND"], PORT_USE["VGND"])
    layout.label("metal1", (0.0, height - met1, width, height + met1), "VPWR",
                 pins["VPWR"], PORT_USE["VPWR"])

    # wells
    layout.rect("nwell", -overhang, rules["nwell"]["bottom"], width + overhang, height + overhang)
    layout.rect("pwell", 0.0, rules["implant"]["lower"][0], width, rules["implant"]["lower"][1])

    # implants are fixed bands, so neighbours never leave a narrow gap
    lower = rules["implant"]["lower"]
    upper = rules["implant"]["upper"]
    top_implant, bottom_implant = ("PSDM", "NSDM") if cell.is_logic else ("NSDM", "PSDM")
    layout.properties.append(("LEFclass", "CORE WELLTAP" if cell.kind == "tap" else "CORE"))
    layout.properties.append(("LEFsite", rules["site"]["name"]))
    layout.properties.append(("LEFsymmetry", "X Y"))
    layout.properties.append((f"MASKHINTS_{bottom_implant}",
                              f"0 {units(lower[0])} {units(width)} {units(lower[1])}"))
    layout.properties.append((f"MASKHINTS_{top_implant}",
                              f"0 {units(upper[0])} {units(width)} {units(upper[1])}"))
    return layout


def tap(cell, rules):
    layout = frame(cell, rules)
    x = rules.columns(layout.width)[0]
    half = CONTACT / 2
    height = layout.height
    lower = rules["diffusion"]["lower"]
    upper = rules["diffusion"]["upper"]

    # substrate tie to VGND; both ties are 0.48 um long, well over the least tap area (psd.10b)
    tie_top = lower[0] + 0.48
    layout.rect("psubdiff", x - half, lower[0], x + half, tie_top)
    contact_y = (lower[0] + tie_top) / 2
    layout.contact("psubdiffcont", x, contact_y)
    layout.rect("locali", x - half, 0.0, x + half, contact_y + half + 0.08)

    # well tie to VPWR
    tie_bottom = upper[1] - 0.48
    layout.rect("nsubdiff", x - half, tie_bottom, x + half, upper[1])
    contact_y = (tie_bottom + upper[1]) / 2
    layout.contact("nsubdiffcont", x, contact_y)
    layout.rect("locali", x - half, contact_y - half - 0.08, x + half, height)
    return layout


@dataclass(frozen=True)
class Edge:
    rail: str
    ends: tuple
    width: float
    network: str


@dataclass(frozen=True)
class Strip:
    nets: tuple
    edges: tuple

    def reversed(self):
        return Strip(self.nets[::-1], self.edges[::-1])


def checked_fingers(cell, widths, rules):
    """every network as fingers the template can draw, refused by cell, device and width"""
    least = rules["devices"]["min_width"]
    missing = [key for key in size_table.NETWORKS
               if not isinstance((widths or {}).get(key), size_table.Fingers)]
    if missing:
        raise LayoutError(f"{cell.name}: no fingers given for {', '.join(missing)}")
    for key in size_table.NETWORKS:
        device = widths[key]
        kind = "pfet" if key == "latch" else "nfet"
        band = rules.band(kind)
        if least - 1e-9 <= device.width <= band + 1e-9:
            continue
        edge = f"a finger under {least} um" if device.width < least else f"a finger over the {band} um {kind} band"
        counts = [count for count in range(1, int(device.total / least + 1e-9) + 1)
                  if least - 1e-9 <= device.total / count <= band + 1e-9]
        if counts:
            raise LayoutError(f"{cell.name}: {key} {kind} of {device}: {edge}; {device.total} um "
                              f"can be drawn as {counts[0]} fingers")
        raise LayoutError(f"{cell.name}: {key} {kind} of {device}: {edge}, and no count of fingers "
                          f"from {least} um to the band makes {device.total} um")
    if widths["latch"].count not in (1, 2):
        raise LayoutError(f"{cell.name}: latch of {widths['latch']}: the latch block draws "
                          f"one or two fingers a pfet")
    return widths


def pull_down_edges(cell, widths):
    """one edge a finger of every pull-down device, between its drain and source nets"""
    true, complement = cell.outputs
    edges = []
    for network, output in (("pull_x_n", complement), ("pull_x", true)):
        try:
            branches = schematic.expand(getattr(cell, network), output, "VGND", cell)
        except schematic.SchematicError as error:
            raise LayoutError(f"{cell.name}: {network} cannot be drawn: {error}") from None
        device = widths[network]
        for gate, drain, source in branches:
            edges += [Edge(gate, (drain, source), device.width, network)] * device.count
    return edges


def trails(edges, limit=4000):
    """decompositions of the edges into trails, each started at an odd net while one is left
    and ended where no edge is left or on VGND, so that the diffusion breaks only where no
    common net exists or on VGND, whose columns meet at the rail without a wire"""
    keys = sorted({(edge.rail, edge.ends, edge.width, edge.network) for edge in edges})
    counts = {key: sum(1 for edge in edges if (edge.rail, edge.ends, edge.width, edge.network) == key)
              for key in keys}
    found = []
    seen = set()

    def degree(vertex, left):
        return sum(count * key[1].count(vertex) for key, count in left.items())

    def walk(vertex, left, nets, taken):
        options = [key for key in keys if left[key] and vertex in key[1]]
        if not options or (vertex == "VGND" and taken):
            yield tuple(nets), tuple(taken)
        if not options:
            return
        for key in options:
            left[key] -= 1
            other = key[1][1] if key[1][0] == vertex else key[1][0]
            yield from walk(other, left, nets + [other], taken + [Edge(key[0], key[1], key[2], key[3])])
            left[key] += 1

    def split(left, done):
        if len(found) >= limit:
            return
        vertices = sorted({vertex for key, count in left.items() if count for vertex in key[1]})
        if not vertices:
            name = tuple(sorted(strip.nets + tuple(edge.rail for edge in strip.edges) for strip in done))
            if name not in seen:
                seen.add(name)
                found.append(list(done))
            return
        odd = [vertex for vertex in vertices if degree(vertex, left) % 2]
        for start in odd or vertices:
            for nets, taken in list(walk(start, left, [start], [])):
                for edge in taken:
                    left[(edge.rail, edge.ends, edge.width, edge.network)] -= 1
                split(left, done + [Strip(nets, taken)])
                for edge in taken:
                    left[(edge.rail, edge.ends, edge.width, edge.network)] += 1
                if len(found) >= limit:
                    return

    split(dict(counts), [])

    # beyond the fewest trails, each further trail must end on VGND
    full = dict(counts)
    odd = {vertex for key in keys for vertex in key[1] if degree(vertex, full) % 2}
    fewest = max(1, len(odd) // 2)
    kept = []
    for decomposition in found:
        ends = [end for strip in decomposition for end in (strip.nets[0], strip.nets[-1])]
        if all(end in odd or end == "VGND" for end in ends) and \
                len(decomposition) <= fewest + ends.count("VGND") // 2:
            kept.append(decomposition)
    return kept


@dataclass
class Plan:
    cell: object
    latch: object
    columns: list
    strips: list
    first_block: int
    x_out: int
    x_out_n: int
    routes: dict
    groups: list
    cost: tuple


BLOCK = {1: (3, 0, 2), 2: (7, 2, 4)}
TUCKS = {1: [(False, False)], 2: list(itertools.product((False, True), repeat=2))}


def plan(cell, edges, latch):
    """the cheapest order of strips about the latch block, in columns, met1 jumpers and straps"""
    best = None
    for candidate in orders(cell, edges, latch):
        if best is None or candidate.cost < best.cost:
            best = candidate
    if best is None:
        raise LayoutError(f"{cell.name}: the template finds no order of the pull-down devices whose "
                          f"nets it can join with li1 and one level of met1 jumpers, and whose "
                          f"inputs each stand in one group of neighbouring gates")
    return best


def orders(cell, edges, latch, limit=20000):
    """every drawable order of the trails: the trail ending on X left of the latch block, the
    one starting on X_N right of it, and each other trail on either side either way round"""
    true, complement = cell.outputs
    block, out_offset, out_n_offset = BLOCK[latch.count]
    tried = 0
    for decomposition in trails(edges):
        indices = range(len(decomposition))
        ends = [(strip.nets[0], strip.nets[-1]) for strip in decomposition]
        for x_trail in [None] + [i for i in indices if true in ends[i]]:
            for n_trail in [None] + [i for i in indices if i != x_trail and complement in ends[i]]:
                rest = [i for i in indices if i not in (x_trail, n_trail)]
                for sides in itertools.product(("left", "right"), repeat=len(rest)):
                    for turns in itertools.product((False, True), repeat=len(rest)):
                        left, right = [], []
                        for index, side, turn in zip(rest, sides, turns):
                            strip = decomposition[index].reversed() if turn else decomposition[index]
                            (left if side == "left" else right).append(strip)
                        for x_strip in oriented(decomposition, x_trail, true, last=True):
                            for n_strip in oriented(decomposition, n_trail, complement, last=False):
                                for tuck in TUCKS[latch.count]:
                                    tried += 1
                                    if tried > limit:
                                        return
                                    candidate = place(cell, latch, left + x_strip, n_strip + right,
                                                      block, out_offset, out_n_offset, tuck)
                                    if candidate:
                                        yield candidate


def oriented(decomposition, index, net, last):
    if index is None:
        return [[]]
    strip = decomposition[index]
    found = []
    for candidate in (strip, strip.reversed()):
        end = candidate.nets[-1] if last else candidate.nets[0]
        if end == net and [candidate] not in found:
            found.append([candidate])
    return found


def joinable(groups, levels):
    """whether each rail's groups share a level with only other rails' groups between them"""
    for rail in {group[0] for group in groups}:
        indices = [number for number, group in enumerate(groups) if group[0] == rail]
        for number in range(indices[0], indices[-1] + 1):
            if (groups[number][0] == rail) != (levels[number] == levels[indices[0]]):
                return False
    return True


def place(cell, latch, left, right, block, out_offset, out_n_offset, tuck=(False, False)):
    """columns of one order, or None where its nets or inputs cannot be joined; a tucked side
    puts its X or X_N strip end under the pin column of a two-finger block"""
    true, complement = cell.outputs
    columns = []
    strips = []
    if tuck[0] and not (left and left[-1].nets[-1] == true):
        return None
    if tuck[1] and not (right and right[0].nets[0] == complement):
        return None

    def lay(group):
        for number, strip in enumerate(group):
            if number:
                columns.append(None)
            first = len(columns)
            strips.append((first, strip))
            columns.extend(("net", net) for net in strip.nets)

    if left or latch.count == 1:
        columns.append(None)
    lay(left)
    first_block = len(columns) - 1 if tuck[0] else len(columns)
    columns.extend(("block", offset) for offset in range(tuck[0], block - tuck[1]))
    lay(right)
    if right or latch.count == 1:
        columns.append(None)
    x_out, x_out_n = first_block + out_offset, first_block + out_n_offset

    # gate groups: neighbouring gates on one rail share a contact, and levels alternate in a
    # strip; one rail's groups share one pin bar, so every group between them takes the other level
    groups = []
    for first, strip in strips:
        found = []
        index = 0
        while index < len(strip.edges):
            end = index
            while end + 1 < len(strip.edges) and strip.edges[end + 1].rail == strip.edges[index].rail:
                end += 1
            found.append((strip.edges[index].rail, first + index, first + end))
            index = end + 1
        # a tucked end stands beside the block's pin column, so its group must be low
        low = []
        if tuck[0] and strip is left[-1]:
            low.append(len(found) - 1)
        if tuck[1] and right and strip is right[0]:
            low.append(0)
        for shift in (0, 1):
            levels = [(number + shift) % 2 for number in range(len(found))]
            if joinable(found, levels) and not any(levels[number] for number in low):
                break
        else:
            return None
        groups += [group + (level,) for group, level in zip(found, levels)]
    strip_of = {}
    for number, (first, strip) in enumerate(strips):
        for rail in {edge.rail for edge in strip.edges}:
            if strip_of.setdefault(rail, number) != number:
                return None

    # terminals of each net that needs joining
    places = {}
    for index, column in enumerate(columns):
        if column and column[0] == "net":
            places.setdefault(column[1], []).append(index)
    terminals = {}
    for net, found in places.items():
        if net == "VGND":
            continue
        if net == true:
            terminals[net] = sorted(found + [x_out])
        elif net == complement:
            terminals[net] = sorted(found + [x_out_n])
        elif len(found) > 1:
            terminals[net] = found
    contacted = {index for net, found in places.items() for index in found
                 if net in ("VGND", true, complement) or len(found) > 1}
    contacted |= {x_out, x_out_n}
    trunks = {true: x_out, complement: x_out_n}

    def fits(net, way, chosen):
        low, high = terminals[net][0], terminals[net][-1]
        if way == "contact":
            return all(index not in contacted for index in range(low + 1, high))
        if way == "upper":
            for other, trunk in trunks.items():
                if other != net and low <= trunk <= high:
                    return False
        for other, (other_way, (a, b)) in chosen.items():
            if other_way == way and not (high < a or b < low):
                return False
        return True

    nets = sorted(terminals)
    best = None
    for ways in itertools.product(("contact", "upper", "jumper"), repeat=len(nets)):
        chosen = {}
        for net, way in zip(nets, ways):
            if not fits(net, way, chosen):
                break
            chosen[net] = (way, (terminals[net][0], terminals[net][-1]))
        else:
            spans = [high - low for way, (low, high) in chosen.values() if way == "jumper"]
            cost = (len(spans), sum(spans), sum(way == "upper" for way in ways))
            if best is None or cost < best[0]:
                best = (cost, chosen)
    if best is None:
        return None

    # met1 jumpers take the router's tracks and load their nets, so their count and length
    # come before the width
    jumpers, length, uppers = best[0]
    cost = (jumpers, length, len(columns), uppers, repr([strip.nets for _, strip in strips]))
    return Plan(cell, latch, columns, strips, first_block, x_out, x_out_n, best[1], groups, cost)


def strap_contact(rules):
    """y of the X_N gate contact, whose strap passes 0.17 under the PC pin (li.3)"""
    return rules.rows()[6] - CONTACT / 2 - 0.17 - 0.08 - CONTACT / 2


def latch_block(layout, cell, latch, column, first, rules):
    """the pfets, their cross-coupling and the X and X_N trunks down to the contact level"""
    pins = cell.port_numbers
    half = CONTACT / 2
    gate = POLY / 2

    # the one-finger block starts at its X column, the two-finger block at the X pin column
    base = first - 1 if latch.count == 1 else first
    x_out, x_source, x_out_n = column[base + latch.count:base + latch.count + 3]
    gate_left = (x_out + x_source) / 2
    gate_right = (x_source + x_out_n) / 2
    upper = rules["diffusion"]["upper"]
    track = rules.rows()
    pin_low, pin_high = track[6] - half, track[7] + half
    drain_low = CONTACT_Y - half - 0.08

    p_bottom, p_top = upper[0], upper[0] + latch.width
    cap = p_top + 0.13
    if latch.count == 1:
        # latch pfets: X | gate X_N | PC | gate X | X_N; on fingers past 0.61 um the
        # contacts stop below the middle, where the pins still cover them by 0.08 (li.5)
        p_middle = round((p_bottom + p_top) / 2 / GRID) * GRID
        p_contact = min(p_middle, pin_high - 0.08 - half)
        layout.rect("pdiff", x_out - half - 0.04, p_bottom, x_out_n + half + 0.04, p_top)
        for x in (x_out, x_source, x_out_n):
            layout.contact("pdiffc", x, p_contact)
    else:
        # latch pfets: PC | gate X_N | X | gate X_N | PC | gate X | X_N | gate X | PC; the
        # contacts sit low, 0.06 inside the diffusion (licon.5c), so that a PC strap crosses
        # above the X and X_N contacts under VPWR even on 0.42 um fingers
        p_contact = p_bottom + 0.06 + half
        layout.rect("pdiff", column[base + 1] - half - 0.04, p_bottom,
                    column[base + 5] + half + 0.04, p_top)
        for x in column[base + 1:base + 6]:
            layout.contact("pdiffc", x, p_contact)

    # gate of the X pfet, tied to X_N above the cross-under; the strap stays 0.17 under
    # the PC pin (li.3) and the contact 0.235 under the pdiff (licon.9)
    contact_y = strap_contact(rules)
    strap_low, strap_high = contact_y - half - 0.08, contact_y + half + 0.08
    layout.rect("poly", gate_left - gate, contact_y + half, gate_left + gate, cap)
    layout.rect("poly", gate_left - half - 0.05, contact_y - half - 0.08,
                gate_left + half + 0.05, contact_y + half + 0.08)
    layout.contact("polycont", gate_left, contact_y)
    layout.rect("locali", gate_left - half, contact_y - half - 0.08,
                x_out_n + half, contact_y + half + 0.08)

    # gate of the X_N pfet, run under the X_N strap to the X column; X steps 0.1 um left
    # so that the strap above keeps li.3, and this contact's npc clears the other by 0.27
    jog_x = x_out - 0.10
    contact_y = CROSS_UNDER
    layout.rect("poly", gate_right - gate, contact_y - gate + 0.06, gate_right + gate, cap)
    layout.rect("poly", jog_x - half - 0.08, contact_y - gate + 0.06, gate_right + gate,
                contact_y + gate + 0.06)
    layout.rect("poly", jog_x - half - 0.08, contact_y - half - 0.05,
                jog_x + half + 0.08, contact_y + half + 0.05)
    layout.contact("polycont", jog_x, contact_y)

    if latch.count == 2:
        # outer fingers, joined to the inner gates under the X and X_N contacts; each join
        # starts on the X_N gate contact's pad so that no notch is left between them
        join_high = p_bottom - 0.075
        outer_left = (column[base + 1] + column[base + 2]) / 2
        outer_right = (column[base + 4] + column[base + 5]) / 2
        for x in outer_left, outer_right:
            layout.rect("poly", x - gate, strap_high, x + gate, cap)
        layout.rect("poly", outer_left - gate, strap_high, gate_left + gate, join_high)
        layout.rect("poly", gate_right - gate, strap_high, outer_right + gate, join_high)

    # X trunk, stepped left past the gate contact of the X pfet
    layout.rect("locali", x_out - half, drain_low, x_out + half, 1.65)
    layout.rect("locali", jog_x - half, CROSS_UNDER - half - 0.08, x_out + half, 1.65)
    layout.rect("locali", jog_x - half, 1.65, jog_x + half, pin_low + 0.17)
    layout.rect("locali", jog_x - half, pin_low, x_out + half, pin_low + 0.17)
    if latch.count == 1:
        layout.rect("locali", x_out - half, pin_low, x_out + half, pin_high)
        layout.label("locali", (x_out - half, pin_low, x_out + half, pin_high), "X", pins["X"],
                     "signal output")

        # X_N trunk
        layout.rect("locali", x_out_n - half, drain_low, x_out_n + half, pin_high)
        layout.label("locali", (x_out_n - half, pin_low, x_out_n + half, pin_high), "X_N",
                     pins["X_N"], "signal output")

        # PC on the shared source
        layout.rect("locali", x_source - half, pin_low, x_source + half, pin_high)
        layout.label("locali", (x_source - half, pin_low, x_source + half, pin_high), "PC",
                     pins["PC"], PORT_USE["PC"])
        return x_out, x_out_n

    # X and X_N stop at their pfet contacts, and their pins stand on the outer columns,
    # led there at the height of the X_N strap, since the PC strap closes the row above
    contact_top = p_contact + half + 0.08
    left_pin, right_pin = column[base], column[base + 6]
    layout.rect("locali", x_out - half, pin_low, x_out + half, contact_top)
    layout.rect("locali", x_out_n - half, drain_low, x_out_n + half, contact_top)
    layout.rect("locali", left_pin - half, strap_low, jog_x + half, strap_high)
    layout.rect("locali", x_out_n - half, strap_low, right_pin + half, strap_high)
    for x, name in ((left_pin, "X"), (right_pin, "X_N")):
        layout.rect("locali", x - half, strap_low, x + half, pin_high)
        layout.label("locali", (x - half, pin_low, x + half, pin_high), name, pins[name],
                     "signal output")

    # PC on the three shared sources, strapped above the row
    pc_low = contact_top + 0.17
    pc_high = pc_low + 0.17
    layout.rect("locali", column[base + 1] - half, pc_low, column[base + 5] + half, pc_high)
    for x in column[base + 1], column[base + 5]:
        layout.rect("locali", x - half, p_contact - half - 0.08, x + half, pc_high)
    layout.rect("locali", x_source - half, pin_low, x_source + half, pc_high)
    layout.label("locali", (x_source - half, pin_low, x_source + half, pin_high), "PC",
                 pins["PC"], PORT_USE["PC"])
    return x_out, x_out_n


def pull_downs(layout, found, column, rules):
    """the nfet strips, their contacts and joins, and the input gates with their pins"""
    cell = found.cell
    pins = cell.port_numbers
    half = CONTACT / 2
    gate = POLY / 2
    bottom = rules["diffusion"]["lower"][0]
    track = rules.rows()

    # diffusion, one strip at a time, each column as wide as the wider gate beside it; the
    # wider part keeps poly.4 from the narrower gate's end cap
    for first, strip in found.strips:
        xs = column[first:first + len(strip.nets)]
        for index, x in enumerate(xs):
            left = strip.edges[index - 1].width if index > 0 else None
            right = strip.edges[index].width if index < len(strip.edges) else None
            low_x = x - 0.24 + gate if left else x - half - 0.04
            high_x = x + 0.24 - gate if right else x + half + 0.04
            present = [width for width in (left, right) if width]
            layout.rect("ndiff", low_x, bottom, high_x, bottom + min(present))
            if left and right and abs(left - right) > 1e-9:
                if left > right:
                    layout.rect("ndiff", low_x, bottom, high_x - 0.075, bottom + left)
                else:
                    layout.rect("ndiff", low_x + 0.075, bottom, high_x, bottom + right)
        for index, edge in enumerate(strip.edges):
            x = (xs[index] + xs[index + 1]) / 2
            layout.rect("ndiff", x - gate, bottom, x + gate, bottom + edge.width)

    # contacts: VGND runs down to its rail, every other contacted net joins at its terminals
    places = {}
    for index, entry in enumerate(found.columns):
        if entry and entry[0] == "net":
            places.setdefault(entry[1], []).append(index)
    for net, indices in places.items():
        if net != "VGND" and net not in found.routes:
            continue
        for index in indices:
            x = column[index]
            layout.contact("ndiffc", x, CONTACT_Y)
            low = 0.0 if net == "VGND" else CONTACT_Y - half - 0.08
            layout.rect("locali", x - half, low, x + half, CONTACT_Y + half + 0.08)

    # joins: li1 at the contact level, the upper li1 strap, or a met1 jumper
    trunks = {cell.outputs[0]: found.x_out, cell.outputs[1]: found.x_out_n}
    for net, (way, (low, high)) in found.routes.items():
        xs = [column[index] for index in places[net]]
        if net in trunks:
            xs.append(column[trunks[net]])
        a, b = column[low], column[high]
        if way == "contact":
            layout.rect("locali", a - half, CONTACT_Y - half, b + half, CONTACT_Y + half)
        elif way == "upper":
            layout.rect("locali", a - half, UPPER_STRAP_Y - half, b + half, UPPER_STRAP_Y + half)
            for x in xs:
                layout.rect("locali", x - half, CONTACT_Y, x + half, UPPER_STRAP_Y + half)
        else:
            layout.rect("metal1", a - half - 0.06, JUMPER_Y - half - 0.03,
                        b + half + 0.06, JUMPER_Y + half + 0.03)
            for x in xs:
                layout.contact("viali", x, JUMPER_Y)

    # input gates: one contact a group, alternately under the row 3 and the row 5 pin bar
    bars = {}
    for rail, first_gate, last_gate, level in found.groups:
        gates = [(column[index] + column[index + 1]) / 2 for index in range(first_gate, last_gate + 1)]
        y = (LOW_GATE_Y, HIGH_GATE_Y)[level]
        for x in gates:
            layout.rect("poly", x - gate, bottom - 0.13, x + gate, y + gate)
        if len(gates) > 1:
            layout.rect("poly", gates[0] - gate, y - gate, gates[-1] + gate, y + gate)
        x = gates[len(gates) // 2]
        layout.rect("poly", x - half - 0.05, y - half - 0.08, x + half + 0.05, y + half + 0.08)
        layout.contact("polycont", x, y)
        layout.rect("locali", x - half, y - half - 0.08, x + half, y + half + 0.08)
        low, high, _ = bars.get(rail, (first_gate, last_gate + 1, level))
        bars[rail] = (min(low, first_gate), max(high, last_gate + 1), level)

    # one pin bar a rail, over every group of it
    for rail, (low, high, level) in bars.items():
        row = track[(LOW_ROW, HIGH_ROW)[level]]
        box = (column[low] - half, row - half, column[high] + half, row + half)
        layout.rect("locali", *box)
        layout.label("locali", box, rail, pins[rail], "signal input")


def logic(cell, widths, rules):
    checked_fingers(cell, widths, rules)
    found = plan(cell, pull_down_edges(cell, widths), widths["latch"])
    layout = frame(cell, rules, len(found.columns))
    column = rules.columns(layout.width)
    latch_block(layout, cell, widths["latch"], column, found.first_block, rules)
    pull_downs(layout, found, column, rules)

    # bodies
    pins = cell.port_numbers
    band = rules["implant"]["lower"][0]
    layout.label("pwell", (0.0, band, CONTACT, band + CONTACT), "VNB", pins["VNB"], PORT_USE["VNB"])
    layout.label("nwell", (0.0, 3.0, 0.17, 3.17), "VPB", pins["VPB"], PORT_USE["VPB"])
    return layout


def sites(name, rules=None, widths=None):
    """a cell's width in sites, from the template for a logic cell"""
    rules = rules or rule_table.load()
    cell = catalogue.cell(name)
    if not cell.is_logic:
        return cell.sites
    widths = widths if widths is not None else size_table.of(name)
    return round(build(name, rules, widths).width / rules.site_width)


def build(name, rules, widths=None):
    cell = catalogue.cell(name)
    if cell.kind == "tap":
        return tap(cell, rules)
    if cell.is_logic:
        layout = logic(cell, widths, rules)
        check_pins(layout, rules)
        return layout
    raise LayoutError(f"{name}: no layout for kind {cell.kind}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.layout")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--sizes", type=Path, default=size_table.SIZES)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)

    rules = rule_table.load()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        cell = catalogue.cell(name)
        widths = size_table.of(name, arguments.sizes) if cell.is_logic else None
        layout = build(name, rules, widths)
        text = layout.mag("# written by the hoist-charge generator, ecrl/layout.py")
        (arguments.out / f"{name}.mag").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
