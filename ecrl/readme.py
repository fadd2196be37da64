import argparse
import sys

from ecrl import ROOT, rules as rule_table

README = ROOT / "README.md"
BEGIN = "<!-- rule table: written by ecrl/readme.py from rules/ecrl_sky130.toml -->"
END = "<!-- end of rule table -->"


class ReadmeError(ValueError):
    pass


def tracks(entry):
    return (f"x {entry['x_pitch']} from {entry['x_offset']}, "
            f"y {entry['y_pitch']} from {entry['y_offset']}")


def table(rules):
    site = rules["site"]
    rails = rules["rails"]
    nwell = rules["nwell"]
    implant = rules["implant"]
    diffusion = rules["diffusion"]
    pins = rules["pin_grid"]
    devices = rules["devices"]
    layers = ["li1", "met1", "met2", "met3", "met4", "met5"]
    rows = [
        ("site", f"{site['name']}, {site['width']} x {site['height']} um, CLASS {site['class']}, "
                 f"SYMMETRY {site['symmetry']}", site["basis"]),
        ("cell width", f"a whole number of {site['width']} um sites", site["basis"]),
        ("rails", f"VGND at y = 0 and VPWR at y = {site['height']}, li1 {rails['li1_width']} um "
                  f"and met1 {rails['met1_width']} um wide, joined by mcon on every li1 column",
         rails["basis"]),
        ("tracks", "; ".join(f"{layer} {tracks(rules.track(layer))}" for layer in layers),
         rules["tracks"]["basis"]),
        ("n-well", f"from y = {nwell['bottom']} um to {nwell['overhang']} um past the top edge, "
                   f"and {nwell['overhang']} um past each side", nwell["basis"]),
        ("implants", f"lower band y = {implant['lower'][0]} to {implant['lower'][1]} um, "
                     f"upper band y = {implant['upper'][0]} to {implant['upper'][1]} um, "
                     "across the whole cell", implant["basis"]),
        ("diffusion", f"nfets and the substrate tie within y = {diffusion['lower'][0]} to "
                      f"{diffusion['lower'][1]} um, pfets and the well tie within "
                      f"y = {diffusion['upper'][0]} to {diffusion['upper'][1]} um, "
                      f"{diffusion['side_clearance']} um from the cell side", diffusion["basis"]),
        ("pin grid", f"signal and PC pins on li1, each covering {pins['crossings']} or more "
                     f"crossings of {pins['columns']} with {pins['rows']}", pins["basis"]),
        ("devices", f"{' or '.join(devices['pull_down'])} pull-downs, {devices['latch']} latch, "
                    f"L = {devices['length']} um, W from {devices['min_width']} to "
                    f"{devices['max_width']} um", devices["basis"]),
        ("taps", f"ecrl_tap placed by OpenROAD's tapcell at a distance of {rules['tap']['distance']} um, so that "
                 f"no point of a row lies farther than that from a tap in the same row, and in every gap",
         rules["tap"]["basis"]),
        ("PC rule", "PC0 to PC3 " + ", ".join(f"{width} um on {layer}"
                                              for layer, width in rules["pc_rule"]["width"].items()),
         rules["pc_rule"]["basis"]),
    ]
    lines = [BEGIN, "", "| entry | value | set by |", "|---|---|---|"]
    lines += [f"| {entry} | {value} | {basis} |" for entry, value, basis in rows]
    lines += ["", END]
    return "\n".join(lines)


def splice(text, rendered):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ReadmeError("the README must hold the rule table's markers once each")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + rendered + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.readme")
    parser.add_argument("--check", action="store_true")
    arguments = parser.parse_args(argv)

    text = README.read_text()
    updated = splice(text, table(rule_table.load()))
    if arguments.check:
        if updated != text:
            print("README.md: the rule table differs from rules/ecrl_sky130.toml", file=sys.stderr)
            return 1
        return 0
    README.write_text(updated)
    return 0


if __name__ == "__main__":
    sys.exit(main())
