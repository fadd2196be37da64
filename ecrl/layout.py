import argparse
import sys
from pathlib import Path

from ecrl import catalogue, rules as rule_table, sizes as size_table

GRID = 0.005
CONTACT = 0.17
POLY = 0.15
POLY_SPACE = 0.21

# pull-downs at the least width: diffusion top, input lead bottom, cross-under contact
N_TOP = 0.87
LEAD_LOW = 0.225
CROSS_UNDER = 1.345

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


def frame(cell, rules):
    """row frame shared by every cell: rails, wells and implant bands"""
    width = cell.sites * rules.site_width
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


def strap_contact(rules):
    """y of the X_N gate contact, whose strap passes 0.17 under the PC pin (li.3)"""
    return rules.rows()[6] - CONTACT / 2 - 0.17 - 0.08 - CONTACT / 2


# A wider pull-down grows down until its input leads come within half of poly.2 of the row
# edge, where the flipped row meets them, and then up until the cross-under keeps poly.2 to
# the X_N gate contact. That limits a one-finger pull-down to 0.67 um, short of the 0.81 um band.
def pull_down_room(rules):
    """how far a one-finger pull-down may grow down and then up past the least width"""
    half = CONTACT / 2
    drop = LEAD_LOW - POLY_SPACE / 2
    pad_bottom = strap_contact(rules) - half - 0.08
    rise = pad_bottom - POLY_SPACE - (CROSS_UNDER + half + 0.05)
    return round(drop, 6), round(rise, 6)


def widest_pull_down(rules):
    drop, rise = pull_down_room(rules)
    return round(rules["devices"]["min_width"] + drop + rise, 6)


def checked_widths(cell, widths, rules):
    """the latch and the equal pull-downs, refused by name where the template cannot draw them"""
    least = rules["devices"]["min_width"]
    upper = rules["diffusion"]["upper"]
    band = round(upper[1] - upper[0], 6)
    widest = widest_pull_down(rules)
    missing = [key for key in ("latch", "pull_x", "pull_x_n")
               if not isinstance((widths or {}).get(key), size_table.Fingers)]
    if missing:
        raise LayoutError(f"{cell.name}: no fingers given for {', '.join(missing)}")

    latch = widths["latch"]
    if latch.count not in (1, 2):
        raise LayoutError(f"{cell.name}: latch of {latch}: "
                          f"the template draws one or two fingers a pfet")
    if latch.width < least - 1e-9:
        raise LayoutError(f"{cell.name}: latch of {latch}: a finger under {least} um")
    if latch.width > band + 1e-9:
        raise LayoutError(f"{cell.name}: latch of {latch}: a finger over the {band} um pfet band")

    for key in ("pull_x", "pull_x_n"):
        device = widths[key]
        if device.count != 1:
            raise LayoutError(f"{cell.name}: {key} of {device}: "
                              f"the template draws one finger a pull-down")
        if device.width < least - 1e-9:
            raise LayoutError(f"{cell.name}: {key} of {device}: a finger under {least} um")
        if device.width > widest + 1e-9:
            raise LayoutError(f"{cell.name}: {key} of {device}: over the {widest} um "
                              f"that the template draws")
    if abs(widths["pull_x"].width - widths["pull_x_n"].width) > 1e-9:
        raise LayoutError(f"{cell.name}: pull_x of {widths['pull_x']} and pull_x_n of "
                          f"{widths['pull_x_n']}: the template draws equal pull-downs")
    return latch, widths["pull_x"].width


def single_stage(cell, widths, rules):
    """a latch over two one-device pull-downs, as in a buffer, with one or two fingers a pfet"""
    if not (isinstance(cell.pull_x_n, str) and isinstance(cell.pull_x, str)):
        raise LayoutError(f"{cell.name}: only one-device pull-down networks have a layout template")
    latch, width_x = checked_widths(cell, widths, rules)

    # one column a contact of the pfet row, and one each side for the inputs
    sites = 2 * latch.count + 3
    if cell.sites != sites:
        raise LayoutError(f"{cell.name}: a latch of {latch} takes {sites} sites, "
                          f"and the catalogue gives {cell.sites}")

    layout = frame(cell, rules)
    pins = cell.port_numbers
    half = CONTACT / 2
    gate = POLY / 2
    column = rules.columns(layout.width)
    x_out, x_source, x_out_n = column[latch.count:latch.count + 3]
    gate_left = (x_out + x_source) / 2
    gate_right = (x_source + x_out_n) / 2
    upper = rules["diffusion"]["upper"]

    # pins span the vias of two met1 tracks, low ones for inputs and high ones for outputs and PC
    track = rules.rows()
    input_low, input_high = track[1] - half, track[2] + half
    pin_low, pin_high = track[6] - half, track[7] + half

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
        layout.rect("pdiff", column[1] - half - 0.04, p_bottom, column[5] + half + 0.04, p_top)
        for x in column[1:6]:
            layout.contact("pdiffc", x, p_contact)

    # pull-down nfets: X | gate pull_x | VGND | gate pull_x_n | X_N
    drop, rise = pull_down_room(rules)
    grow = width_x - rules["devices"]["min_width"]
    down = min(grow, drop)
    up = round(grow - down, 6)

    # the gate end caps stay 0.21 under the cross-under's contact pad (poly.2)
    n_top = N_TOP + up
    n_bottom = n_top - width_x
    n_middle = round((n_bottom + n_top) / 2 / GRID) * GRID
    layout.rect("ndiff", x_out - half - 0.04, n_bottom, x_out_n + half + 0.04, n_top)
    for x in (x_out, x_source, x_out_n):
        layout.contact("ndiffc", x, n_middle)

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
    # until the pull-downs pass 0.54 um; the cross-under then rises, and Magic joins the two npc
    jog_x = x_out - 0.10
    contact_y = CROSS_UNDER + up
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
        outer_left = (column[1] + column[2]) / 2
        outer_right = (column[4] + column[5]) / 2
        for x in outer_left, outer_right:
            layout.rect("poly", x - gate, strap_high, x + gate, cap)
        layout.rect("poly", outer_left - gate, strap_high, gate_left + gate, join_high)
        layout.rect("poly", gate_right - gate, strap_high, outer_right + gate, join_high)

    # X column, stepped left past the gate contact of the X pfet
    drain_low = n_middle - half - 0.08
    layout.rect("locali", x_out - half, drain_low, x_out + half, 1.65)
    layout.rect("locali", jog_x - half, input_high + 0.17, x_out + half, 1.65)
    layout.rect("locali", jog_x - half, 1.65, jog_x + half, pin_low + 0.17)
    layout.rect("locali", jog_x - half, pin_low, x_out + half, pin_low + 0.17)
    if latch.count == 1:
        layout.rect("locali", x_out - half, pin_low, x_out + half, pin_high)
        layout.label("locali", (x_out - half, pin_low, x_out + half, pin_high), "X", pins["X"],
                     "signal output")

        # X_N column
        layout.rect("locali", x_out_n - half, drain_low, x_out_n + half, pin_high)
        layout.label("locali", (x_out_n - half, pin_low, x_out_n + half, pin_high), "X_N",
                     pins["X_N"], "signal output")

        # PC on the shared source
        layout.rect("locali", x_source - half, pin_low, x_source + half, pin_high)
        layout.label("locali", (x_source - half, pin_low, x_source + half, pin_high), "PC",
                     pins["PC"], PORT_USE["PC"])
    else:
        # X and X_N stop at their pfet contacts, and their pins stand on the outer columns,
        # led there at the height of the X_N strap, since the PC strap closes the row above
        contact_top = p_contact + half + 0.08
        layout.rect("locali", x_out - half, pin_low, x_out + half, contact_top)
        layout.rect("locali", x_out_n - half, drain_low, x_out_n + half, contact_top)
        layout.rect("locali", column[0] - half, strap_low, jog_x + half, strap_high)
        layout.rect("locali", x_out_n - half, strap_low, column[-1] + half, strap_high)
        for x, name in ((column[0], "X"), (column[-1], "X_N")):
            layout.rect("locali", x - half, strap_low, x + half, pin_high)
            layout.label("locali", (x - half, pin_low, x + half, pin_high), name, pins[name],
                         "signal output")

        # PC on the three shared sources, strapped above the row
        pc_low = contact_top + 0.17
        pc_high = pc_low + 0.17
        layout.rect("locali", column[1] - half, pc_low, column[5] + half, pc_high)
        for x in column[1], column[5]:
            layout.rect("locali", x - half, p_contact - half - 0.08, x + half, pc_high)
        layout.rect("locali", x_source - half, pin_low, x_source + half, pc_high)
        layout.label("locali", (x_source - half, pin_low, x_source + half, pin_high), "PC",
                     pins["PC"], PORT_USE["PC"])

    # VGND on the shared source
    layout.rect("locali", x_source - half, 0.0, x_source + half, n_middle + half + 0.08)

    # input gates, each led under the diffusion to a contact on the outer column
    jog_low, jog_high = LEAD_LOW - down, LEAD_LOW + POLY - down
    contact_y = 0.665
    for rail, x_gate, x_pin, side in ((cell.pull_x, gate_left, column[0], -1),
                                      (cell.pull_x_n, gate_right, column[-1], 1)):
        x_contact = x_pin - side * 0.08
        layout.rect("poly", x_gate - gate, jog_low, x_gate + gate, n_top + 0.13)
        layout.rect("poly", min(x_contact, x_gate - gate), jog_low,
                    max(x_contact, x_gate + gate), jog_high)
        layout.rect("poly", x_contact - half - 0.05, jog_low, x_contact + half + 0.05,
                    contact_y + half + 0.08)
        layout.contact("polycont", x_contact, contact_y)
        box = (min(x_pin - half, x_contact - half), input_low,
               max(x_pin + half, x_contact + half), input_high)
        layout.rect("locali", *box)
        layout.label("locali", box, rail, pins[rail], "signal input")

    # bodies
    band = rules["implant"]["lower"][0]
    layout.label("pwell", (0.0, band, CONTACT, band + CONTACT), "VNB", pins["VNB"], PORT_USE["VNB"])
    layout.label("nwell", (0.0, 3.0, 0.17, 3.17), "VPB", pins["VPB"], PORT_USE["VPB"])
    return layout


def build(name, rules, widths=None):
    cell = catalogue.cell(name)
    if cell.kind == "tap":
        return tap(cell, rules)
    if cell.is_logic:
        layout = single_stage(cell, widths, rules)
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
