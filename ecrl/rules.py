import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ecrl import ROOT

RULES = ROOT / "rules" / "ecrl_sky130.toml"

REQUIRED = {
    "site": ["name", "width", "height", "class", "symmetry", "basis"],
    "rails": ["li1_width", "met1_width", "basis"],
    "tracks": ["li1", "met1", "met2", "met3", "met4", "met5", "basis"],
    "nwell": ["bottom", "overhang", "basis"],
    "implant": ["lower", "upper", "basis"],
    "diffusion": ["lower", "upper", "side_clearance", "basis"],
    "pin_grid": ["columns", "rows", "crossings", "basis"],
    "devices": ["pull_down", "latch", "length", "min_width", "max_width", "basis"],
    "tap": ["distance", "basis"],
    "pc_rule": ["width", "basis"],
}

# met1 width of the PC rule, design review R13
PC_MET1 = (0.15, 0.20)

TRACK_KEYS = ["x_pitch", "x_offset", "y_pitch", "y_offset"]


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rules:
    table: dict

    def __getitem__(self, section):
        return self.table[section]

    @property
    def site_width(self):
        return self.table["site"]["width"]

    @property
    def row_height(self):
        return self.table["site"]["height"]

    def track(self, layer):
        return self.table["tracks"][layer]

    def columns(self, width):
        """li1 column x positions inside a cell of this width"""
        li1 = self.track("li1")
        count = round((width - li1["x_offset"]) / li1["x_pitch"] + 0.5)
        return [round(li1["x_offset"] + i * li1["x_pitch"], 4) for i in range(count)]

    def band(self, device):
        """height of the diffusion band of the nfets or the pfets"""
        low, high = self.table["diffusion"]["lower" if device == "nfet" else "upper"]
        return round(high - low, 6)

    def rows(self):
        """met1 track y positions inside the row"""
        met1 = self.track("met1")
        count = round((self.row_height - met1["y_offset"]) / met1["y_pitch"] + 0.5)
        return [round(met1["y_offset"] + i * met1["y_pitch"], 4) for i in range(count)]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{where} must be a number, not {value!r}")
    if value < 0:
        raise RuleError(f"{where} must not be negative")
    return value


def _band(value, where):
    if not (isinstance(value, list) and len(value) == 2):
        raise RuleError(f"{where} must be a pair [low, high]")
    low, high = (_number(v, where) for v in value)
    if not low < high:
        raise RuleError(f"{where} must rise: {low} to {high}")
    return value


def check(table):
    for section, keys in REQUIRED.items():
        if section not in table:
            raise RuleError(f"rule table has no [{section}]")
        for key in keys:
            if key not in table[section]:
                raise RuleError(f"rule table has no {section}.{key}")
        if not str(table[section]["basis"]).strip():
            raise RuleError(f"{section}.basis is empty")

    site = table["site"]
    for key in ("width", "height"):
        _number(site[key], f"site.{key}")
    for layer in ("li1", "met1", "met2", "met3", "met4", "met5"):
        entry = table["tracks"][layer]
        for key in TRACK_KEYS:
            if key not in entry:
                raise RuleError(f"tracks.{layer} has no {key}")
            _number(entry[key], f"tracks.{layer}.{key}")
        if entry["x_pitch"] == 0 or entry["y_pitch"] == 0:
            raise RuleError(f"tracks.{layer} has a zero pitch")

    height = site["height"]
    lower = _band(table["implant"]["lower"], "implant.lower")
    upper = _band(table["implant"]["upper"], "implant.upper")
    if not (lower[1] < upper[0] and upper[1] <= height):
        raise RuleError("implant bands overlap or leave the row")
    for name, band, implant in (("lower", table["diffusion"]["lower"], lower),
                                ("upper", table["diffusion"]["upper"], upper)):
        _band(band, f"diffusion.{name}")
        if band[0] < implant[0] or band[1] > implant[1]:
            raise RuleError(f"diffusion.{name} leaves its implant band")

    nwell = _number(table["nwell"]["bottom"], "nwell.bottom")
    if not table["diffusion"]["lower"][1] < nwell < table["diffusion"]["upper"][0]:
        raise RuleError("nwell.bottom must lie between the diffusion bands")

    devices = table["devices"]
    if not 0 < devices["min_width"] < devices["max_width"]:
        raise RuleError("devices.min_width must be positive and under max_width")

    if not _number(table["tap"]["distance"], "tap.distance") > 0:
        raise RuleError("tap.distance must be positive")
    widths = table["pc_rule"]["width"]
    if not isinstance(widths, dict) or "met1" not in widths:
        raise RuleError("pc_rule.width must give a width for met1 at least")
    for layer, width in widths.items():
        if layer not in table["tracks"]:
            raise RuleError(f"pc_rule.width names {layer}, which has no tracks")
        _number(width, f"pc_rule.width.{layer}")
    if not PC_MET1[0] <= widths["met1"] <= PC_MET1[1]:
        raise RuleError(f"pc_rule.width.met1 is {widths['met1']} um, outside {PC_MET1[0]} to {PC_MET1[1]} um")
    return table


def tcl(rules):
    """the flow's settings from the rule table, as Tcl for OpenROAD"""
    lines = ["# written by ecrl/rules.py from rules/ecrl_sky130.toml",
             f"set site {rules['site']['name']}",
             f"set tap_distance {rules['tap']['distance']}",
             f"set rail_width {rules['rails']['met1_width']}"]
    widths = " ".join(f"{layer} {width}" for layer, width in rules["pc_rule"]["width"].items())
    lines.append(f"set pc_widths {{{widths}}}")
    lines.append("proc make_ecrl_tracks {} {")
    for layer in ("li1", "met1", "met2", "met3", "met4", "met5"):
        entry = rules.track(layer)
        lines.append(f"  make_tracks {layer} -x_offset {entry['x_offset']} -x_pitch {entry['x_pitch']}"
                     f" -y_offset {entry['y_offset']} -y_pitch {entry['y_pitch']}")
    lines += ["}", ""]
    return "\n".join(lines)


def load(path=RULES):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from error
    return Rules(check(table))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.rules")
    parser.add_argument("--tcl", type=Path, required=True, help="the flow's settings, written as Tcl")
    arguments = parser.parse_args(argv)
    arguments.tcl.parent.mkdir(parents=True, exist_ok=True)
    arguments.tcl.write_text(tcl(load()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
