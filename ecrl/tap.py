import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ecrl import ROOT

LAYOUT = ROOT / "build" / "mag" / "ecrl_tap.mag"
TECH = "sky130A/libs.tech/magic/sky130A.tech"

# the row judges the kit's high-resistance figures, and the typical ones are printed beside them
VARIANTS = {"high": "hrhc", "typical": ""}

# the deck's well parameters may differ from the drawn well by rounding only
GEOMETRY_TOLERANCE = 0.01

PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")


class TapError(RuntimeError):
    pass


@dataclass
class Layout:
    path: Path
    unit: float
    shapes: dict
    labels: dict


@dataclass
class Kit:
    contacts: dict
    sheet: float


def load(path):
    """the rectangles of a Magic layout in um, by layer, and its metal1 labels"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TapError(f"cannot read {path}: {error.strerror}") from None
    unit = None
    shapes = {}
    labels = {}
    layer = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "magscale":
            if len(fields) != 3 or not all(field.isdigit() for field in fields[1:]) or fields[2] == "0":
                raise TapError(f"{path}:{number}: cannot read '{line}'")
            # a lambda of sky130A is 0.01 um
            unit = 0.01 * int(fields[1]) / int(fields[2])
        elif fields[0] == "<<":
            layer = fields[1] if len(fields) == 3 and fields[2] == ">>" else None
        elif fields[0] == "rect" and layer not in (None, "labels", "properties"):
            shapes.setdefault(layer, []).append(box(fields[1:], path, number))
        elif fields[0] in ("flabel", "rlabel") and len(fields) >= 8 and fields[1] == "metal1":
            corners = fields[3:7] if fields[2] == "s" else fields[2:6]
            labels.setdefault(fields[-1], []).append(box(corners, path, number))
    if unit is None:
        raise TapError(f"{path} has no magscale line")
    def scaled(table):
        return {name: [tuple(value * unit for value in rect) for rect in rects] for name, rects in table.items()}

    return Layout(path, unit, scaled(shapes), scaled(labels))


def box(fields, path, number):
    try:
        x1, y1, x2, y2 = (int(field) for field in fields)
    except ValueError:
        raise TapError(f"{path}:{number}: cannot read the rectangle {' '.join(fields)}") from None
    if x2 <= x1 or y2 <= y1:
        raise TapError(f"{path}:{number}: empty rectangle {' '.join(fields)}")
    return x1, y1, x2, y2


def kit(path):
    """contact resistances in ohms and the li1 sheet resistance in ohms per square, for each variant"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TapError(f"cannot read {path}: {error.strerror}") from None

    section = None
    types = []
    aliases = {}
    variants = {"*"}
    found = {variant: Kit({}, None) for variant in VARIANTS.values()}
    for line in lines:
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if section is None:
            section = fields[0] if fields[0] in ("types", "aliases", "extract") else "other"
            continue
        if fields[0] == "end":
            section = None
        elif section == "types" and len(fields) == 2:
            types.append(set(fields[1].lstrip("-").split(",")))
        elif section == "aliases" and len(fields) == 2:
            aliases[fields[0]] = {name.lstrip("*") for name in fields[1].split(",")}
        elif section == "extract" and fields[0] == "variants":
            variants = {name.strip("()") for name in "".join(fields[1:]).split(",")}
        elif section == "extract" and fields[0] in ("contact", "resist") and len(fields) >= 3:
            # a layer with no resistance is written None
            if fields[2] == "None":
                continue
            try:
                ohms = float(fields[2]) / 1000
            except ValueError:
                raise TapError(f"{path}: cannot read '{line.strip()}'") from None
            for variant, figures in found.items():
                if "*" not in variants and variant not in variants:
                    continue
                if fields[0] == "contact":
                    for name in fields[1].split(","):
                        figures.contacts[name] = ohms
                else:
                    names = set()
                    for name in fields[1].split("/")[0].strip("()").split(","):
                        names |= aliases.get(name, {name.lstrip("*")})
                    if "locali" in names:
                        figures.sheet = ohms

    resolved = {}
    for label, variant in VARIANTS.items():
        figures = found[variant]
        if figures.sheet is None:
            raise TapError(f"{path} gives no li1 sheet resistance for the variant '{variant}'")
        contacts = {}
        for group in types:
            for name, ohms in figures.contacts.items():
                if name in group:
                    contacts.update({member: ohms for member in group})
        resolved[label] = Kit(contacts, figures.sheet)
    return resolved


def union(rects):
    """area and perimeter of a union of rectangles"""
    if not rects:
        return 0.0, 0.0
    xs = sorted({x for x1, _, x2, _ in rects for x in (x1, x2)})
    ys = sorted({y for _, y1, _, y2 in rects for y in (y1, y2)})
    inside = [[any(x1 <= xs[i] and xs[i + 1] <= x2 and y1 <= ys[j] and ys[j + 1] <= y2 for x1, y1, x2, y2 in rects)
               for j in range(len(ys) - 1)] for i in range(len(xs) - 1)]
    area = 0.0
    perimeter = 0.0
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            if not inside[i][j]:
                continue
            width = xs[i + 1] - xs[i]
            height = ys[j + 1] - ys[j]
            area += width * height
            perimeter += height * ((i == 0 or not inside[i - 1][j]) + (i == len(xs) - 2 or not inside[i + 1][j]))
            perimeter += width * ((j == 0 or not inside[i][j - 1]) + (j == len(ys) - 2 or not inside[i][j + 1]))
    return area, perimeter


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def run_width(rects, x, y):
    """the width of the li1 run through (x, y), or 0 where there is none"""
    spans = sorted((x1, x2) for x1, y1, x2, y2 in rects if y1 <= y < y2)
    low = high = None
    for x1, x2 in spans:
        if high is not None and x1 <= high:
            high = max(high, x2)
            continue
        if low is not None and low <= x <= high:
            break
        low, high = x1, x2
    return high - low if low is not None and low <= x <= high else 0.0


def squares(layout, contact, via):
    """li1 squares between a contact and a rail's via along the vertical strip that joins them, or None"""
    if via[1] >= contact[3]:
        start, stop = contact[3], via[1]
    elif contact[1] >= via[3]:
        start, stop = via[3], contact[1]
    else:
        return 0.0
    centre = (contact[0] + contact[2]) / 2

    # contact cuts sit on the li1 plane too, and a layout may leave li1 itself open over them
    li = [rect for layer, rects in layout.shapes.items() if layer in ("locali", "viali") or layer.endswith("cont")
          for rect in rects]
    steps = max(1, round((stop - start) / layout.unit))
    step = (stop - start) / steps
    total = 0.0
    for k in range(steps):
        width = run_width(li, centre, start + (k + 0.5) * step)
        if width <= 0:
            return None
        total += step / width
    return total


def tie(layout, figures, contact_layer, rail):
    """ohms from the rail's metal1 to the tap diffusion: contacts in parallel, then the li1 strip"""
    contacts = layout.shapes.get(contact_layer, [])
    if not contacts:
        raise TapError(f"{layout.path}: no {contact_layer}, so {rail} is not tied")
    if rail not in layout.labels:
        raise TapError(f"{layout.path}: no metal1 label {rail}")
    vias = [via for via in layout.shapes.get("viali", [])
            if any(overlaps(via, label) for label in layout.labels[rail])]
    if not vias:
        raise TapError(f"{layout.path}: no mcon joins li1 to the {rail} rail")
    for layer in (contact_layer, "viali"):
        if layer not in figures.contacts:
            raise TapError(f"the kit gives no contact resistance for {layer}")

    # the shortest strip from any contact to any via stands for the li1 path
    strips = [squares(layout, contact, via) for contact in contacts for via in vias]
    strips = [strip for strip in strips if strip is not None]
    if not strips:
        raise TapError(f"{layout.path}: li1 joins no {contact_layer} to the {rail} rail")
    strip = min(strips)
    return (figures.contacts[contact_layer] / len(contacts) + figures.contacts["viali"] / len(vias)
            + strip * figures.sheet)


def parameters(deck):
    deck = Path(deck)
    try:
        text = deck.read_text()
    except OSError as error:
        raise TapError(f"cannot read {deck}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        if line.strip().lower().startswith(".param"):
            found.update((name.lower(), float(value)) for name, value in PARAMETER.findall(line))
    return found


def measure(layout, kits, deck):
    area, perimeter = union(layout.shapes.get("nwell", []))
    if area <= 0:
        raise TapError(f"{layout.path} has no n-well")
    stated = parameters(deck)
    for name, drawn in (("well_area", area), ("well_perimeter", perimeter)):
        if name not in stated:
            raise TapError(f"{deck} sets no {name}")
        if abs(stated[name] - drawn) > GEOMETRY_TOLERANCE * drawn:
            raise TapError(f"{deck} sets {name} = {stated[name]:g}, the layout draws {drawn:.4f}")

    found = {"ecrl_tap_well_area_um2": area, "ecrl_tap_well_perimeter_um": perimeter}
    for label, figures in kits.items():
        suffix = "" if label == "high" else f"_{label}"
        found[f"ecrl_tap_well_tie{suffix}_ohm"] = tie(layout, figures, "nsubdiffcont", "VPWR")
        found[f"ecrl_tap_substrate_tie{suffix}_ohm"] = tie(layout, figures, "psubdiffcont", "VGND")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.tap")
    parser.add_argument("--folder", help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--layout", default=str(LAYOUT))
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise TapError("no run folder: give --folder or set SIGNOFF_DIR")
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise TapError("PDK_ROOT is not set")
        found = measure(load(arguments.layout), kit(Path(root) / TECH), Path(folder) / "run.sp")
    except TapError as error:
        print(f"tap: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
