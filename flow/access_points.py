# run from the project's root after the block's run, by make, with openroad -python -exit
import os
import sys
from decimal import Decimal
from pathlib import Path

from openroad import Design, Tech

COLUMNS = ("instance", "master", "pin", "orientation", "layer", "x_um", "y_um", "on_grid")
SUPPLIES = ("POWER", "GROUND")


def fail(message):
    print(f"access points: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        fail(f"{name} is not set")
    return value


def crossing_lines(block, layer_name):
    """positions of a layer's tracks across its preferred direction, in database units"""
    layer = block.getDataBase().getTech().findLayer(layer_name)
    if layer is None:
        fail(f"the technology has no layer {layer_name}")
    grid = block.findTrackGrid(layer)
    if grid is None:
        fail(f"the block has no {layer_name} tracks")
    direction = layer.getDirection()
    if direction == "VERTICAL":
        return direction, set(grid.getGridX())
    if direction == "HORIZONTAL":
        return direction, set(grid.getGridY())
    fail(f"{layer_name} has no preferred direction")


def microns(value, units):
    return str(Decimal(value) / Decimal(units))


block_dir = Path(setting("BLOCK_DIR"))
top = setting("TOP")
database = block_dir / f"{top}.odb"
if not database.is_file():
    fail(f"no routed block at {database}")

tech = Tech()
design = Design(tech)
design.readDb(str(database))
block = design.getBlock()
if block is None:
    fail(f"{database} holds no block")
units = block.getDbUnitsPerMicron()

# li1 and met1 tracks of the block
li1_direction, li1_lines = crossing_lines(block, "li1")
met1_direction, met1_lines = crossing_lines(block, "met1")
if li1_direction == met1_direction:
    fail(f"li1 and met1 both run {li1_direction.lower()}, so their tracks never cross")
columns = li1_lines if li1_direction == "VERTICAL" else met1_lines
rows = met1_lines if met1_direction == "HORIZONTAL" else li1_lines

# points of each master pin, relative to the instance origin in each orientation
points = {}
for point in block.getAccessPoints():
    pin = point.getMPin()
    if pin is None:
        continue
    key = (pin.getMaster().getName(), pin.getMTerm().getName())
    x, y = point.getPoint()
    points.setdefault(key, []).append((point.getLayer().getName(), x, y))

# The low and high types of a point are opaque objects in the 26Q2 bindings, so a point counts as on-grid
# by its position on a crossing of a li1 track with a met1 track.
lines = [f"# written by flow/access_points.py from {database}", "\t".join(COLUMNS)]
for instance in block.getInsts():
    name = instance.getName()
    master = instance.getMaster().getName()
    if not instance.isPlaced():
        fail(f"instance {name} is not placed")
    origin_x, origin_y = instance.getLocation()
    orientation = instance.getOrient()
    for terminal in instance.getITerms():
        if terminal.getSigType() in SUPPLIES:
            continue
        pin = terminal.getMTerm().getName()
        shapes = terminal.getGeometries()

        # points that land inside the terminal's own shapes once moved by the instance origin
        found = set()
        for layer, x, y in points.get((master, pin), ()):
            x, y = origin_x + x, origin_y + y
            for shape_layer, box in shapes:
                if (shape_layer.getName() == layer and box.xMin() <= x <= box.xMax()
                        and box.yMin() <= y <= box.yMax()):
                    found.add((layer, x, y))
                    break
        if not found:
            lines.append("\t".join((name, master, pin, orientation, "-", "-", "-", "-")))
        for layer, x, y in sorted(found):
            on_grid = "yes" if x in columns and y in rows else "no"
            lines.append("\t".join((name, master, pin, orientation, layer, microns(x, units), microns(y, units),
                                    on_grid)))

report = block_dir / "access_points.tsv"
report.write_text("\n".join(lines) + "\n")
print(f"access points: {len(lines) - 2} rows written to {report}")
