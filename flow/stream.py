import argparse
import sys
from pathlib import Path

import klayout.db as db

# sky130 stream numbers of the routing layers and cuts: drawing, pin and label datatypes
ROUTING = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"mcon": 67, "via": 68, "via2": 69, "via3": 70, "via4": 71}
DRAWING, PIN, LABEL, CUT = 20, 16, 5, 44
BOUNDARY = (235, 4)


class StreamError(RuntimeError):
    pass


def layer_map():
    lines = [f"OUTLINE : {BOUNDARY[0]}/{BOUNDARY[1]}"]
    for name, number in ROUTING.items():
        lines += [f"{name} : {number}/{DRAWING}", f"{name}.PIN : {number}/{PIN}", f"{name}.LABEL : {number}/{LABEL}"]
    lines += [f"{name} : {number}/{CUT}" for name, number in CUTS.items()]
    return db.LayerMap.from_string("\n".join(lines))


def options(lefs, streams):
    config = db.LEFDEFReaderConfiguration()
    config.layer_map = layer_map()
    config.create_other_layers = False
    config.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    config.read_lef_with_def = False

    # each macro is the cell's own stream, never its abstract
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(Path(path).resolve()) for path in streams]
    loading = db.LoadLayoutOptions()
    loading.lefdef_config = config
    return loading


def stream(def_path, top, lefs, streams, out):
    layout = db.Layout()
    layout.read(str(def_path), options(lefs, streams))
    if not layout.has_cell(top):
        raise StreamError(f"{def_path} holds no cell {top}")
    block = layout.cell(top)

    # the block's pins are on the pin datatype only, so they are drawn too
    for number in ROUTING.values():
        source = layout.find_layer(number, PIN)
        if source is not None:
            block.shapes(layout.layer(number, DRAWING)).insert(block.shapes(source))

    empty = [cell.name for cell in layout.each_cell() if cell.is_empty()]
    if empty:
        raise StreamError(f"no stream for {', '.join(sorted(empty))}")
    orphans = [cell.name for cell in layout.each_cell() if cell.name != top and cell.parent_cells() == 0]
    if orphans:
        raise StreamError(f"cells outside {top}: {', '.join(sorted(orphans))}")
    layout.write(str(out))
    return sum(1 for _ in layout.each_cell())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/stream.py")
    parser.add_argument("--def", dest="def_path", type=Path, required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--lef", type=Path, nargs="+", required=True, help="technology LEF first, then site and cells")
    parser.add_argument("--gds", type=Path, nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    for path in [arguments.def_path, *arguments.lef, *arguments.gds]:
        if not path.is_file():
            print(f"stream: no file {path}", file=sys.stderr)
            return 1
    try:
        count = stream(arguments.def_path, arguments.top, arguments.lef, arguments.gds, arguments.out)
    except (StreamError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
