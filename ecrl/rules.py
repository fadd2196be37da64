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
}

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
    return table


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
