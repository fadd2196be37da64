import argparse
import functools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_FET = re.compile(r"sky130_fd_pr__\w*fet\w*", re.IGNORECASE)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{]\S*)|\S+""")
EDGES = ("lmin", "lmax", "wmin", "wmax")

# ngspice takes a width within about 6e-8 of a bin's lower edge as on it, and one within
# about 3e-8 of its upper edge as past it (measured with ngspice 45); 5e-8 on both keeps the
# check no looser than ngspice at either edge
TOLERANCE = 5e-8


class BinError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, width, length):
        """lower edges inclusive and upper edges exclusive, as ngspice picks a bin"""
        return (self.wmin * (1 - TOLERANCE) <= width < self.wmax * (1 - TOLERANCE)
                and self.lmin * (1 - TOLERANCE) <= length < self.lmax * (1 - TOLERANCE))


@dataclass(frozen=True)
class Models:
    library: Path
    section: str
    scale: float
    subckts: dict
    bins: dict

    def bins_of(self, device):
        used = self.subckts.get(device.model.lower())
        if used is None:
            raise BinError(f"{device.where}: {device.name} names {device.model}, which the "
                           f"{self.section} models of {self.library} do not define")
        if len(used) != 1:
            held = "no M line" if not used else f"the models {', '.join(used)}"
            raise BinError(f"{device.where}: {device.model} holds {held} in the {self.section} "
                           f"models of {self.library}, so no one model's bins apply")
        base = used[0]
        found = self.bins.get(base)
        if not found:
            raise BinError(f"{device.where}: {device.model} uses model {base}, which has no bins "
                           f"in the {self.section} models of {self.library}")
        return found


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float
    length: float
    fingers: float
    where: str


@dataclass(frozen=True)
class Parsed:
    top: tuple
    sections: dict


def number(text):
    """a plain SPICE number with an optional SI suffix, or None"""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def logical_lines(text, where="netlist"):
    """(line number, text) of each line with its + continuations joined, comments left out"""
    number_at, parts = 0, []
    for index, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if parts:
                parts.append(stripped[1:])
                continue
            raise BinError(f"{where}:{index}: a continuation line follows no line")
        if parts:
            yield number_at, " ".join(parts)
        number_at, parts = index, [stripped]
    if parts:
        yield number_at, " ".join(parts)


def tokens(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def _unquote(text):
    return text.strip("'\"")


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BinError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BinError(f"{path} is not text") from None


def _model_card(words, where):
    """(base, bin or None) of a .model card"""
    if len(words) < 3:
        raise BinError(f"{where}: a .model card without a name and type")
    name = words[1].lower()
    base, dot, index = name.rpartition(".")
    if not (dot and index.isdigit()):
        return name, None
    values = {}
    for word in words[3:]:
        key, equals, value = word.strip("()").partition("=")
        if equals and key.lower() in EDGES:
            values[key.lower()] = value.strip("()")
    edges = []
    for key in EDGES:
        if key not in values:
            raise BinError(f"{where}: model {name} has no {key}")
        value = number(values[key])
        if value is None or value < 0:
            raise BinError(f"{where}: model {name} has {key} '{values[key]}', not a length")
        edges.append(value)
    lmin, lmax, wmin, wmax = edges
    if lmin >= lmax or wmin >= wmax:
        raise BinError(f"{where}: model {name} has an empty bin")
    return base, Bin(name, lmin, lmax, wmin, wmax)


def _scale(words, where):
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if equals and key.lower() == "scale":
            found = number(value)
            if found is None or found <= 0:
                raise BinError(f"{where}: scale '{value}' is not a number")
            return found
    return None


@functools.lru_cache(maxsize=None)
def parse(path):
    """the entries of one model file, outside and inside its .lib sections"""
    path = Path(path)
    top, sections = [], {}
    entries = top
    section = subckt = None
    for line_number, line in logical_lines(_read(path), path):
        where = f"{path}:{line_number}"
        words = tokens(line)
        word = words[0].lower()

        # devices of a subcircuit
        if subckt is not None:
            if word == ".ends":
                entries.append(("subckt", subckt[0], tuple(subckt[1])))
                subckt = None
            elif word.startswith("m") and len(words) > 5:
                subckt[1].append(words[5].lower())
            elif word == ".model":
                entries.append(("model", *_model_card(words, where)))
            elif word in (".subckt", ".lib", ".endl"):
                raise BinError(f"{where}: {word} inside subcircuit {subckt[0]}")
            continue
        if not word.startswith("."):
            continue

        # sections, files and cards
        if word == ".lib" and len(words) == 2:
            if section is not None:
                raise BinError(f"{where}: section {words[1]} opens inside section {section}")
            section = words[1].lower()
            entries = sections.setdefault(section, [])
        elif word == ".endl":
            if section is None:
                raise BinError(f"{where}: .endl outside any section")
            section, entries = None, top
        elif word == ".lib":
            if len(words) != 3:
                raise BinError(f"{where}: cannot read '{line}'")
            entries.append(("lib", _unquote(words[1]), words[2].lower()))
        elif word in (".include", ".inc"):
            if len(words) != 2:
                raise BinError(f"{where}: cannot read '{line}'")
            entries.append(("include", _unquote(words[1])))
        elif word == ".subckt":
            if len(words) < 2:
                raise BinError(f"{where}: a .subckt without a name")
            subckt = (words[1].lower(), [])
        elif word == ".model":
            entries.append(("model", *_model_card(words, where)))
        elif word in (".option", ".options"):
            value = _scale(words, where)
            if value is not None:
                entries.append(("scale", value, where))
    if subckt is not None:
        raise BinError(f"{path}: subcircuit {subckt[0]} has no .ends")
    if section is not None:
        raise BinError(f"{path}: section {section} has no .endl")
    return Parsed(tuple(top), {name: tuple(found) for name, found in sections.items()})


def _walk(path, section, found, seen):
    if (path, section) in seen:
        return
    seen.add((path, section))
    parsed = parse(path)
    if section is None:
        entries = parsed.top
    elif section in parsed.sections:
        entries = parsed.sections[section]
    else:
        raise BinError(f"{path} has no section {section}")
    # entries in file order
    for entry in entries:
        kind = entry[0]
        if kind == "include":
            _walk((path.parent / os.path.expandvars(entry[1])).resolve(), None, found, seen)
        elif kind == "lib":
            _walk((path.parent / os.path.expandvars(entry[1])).resolve(), entry[2], found, seen)
        elif kind == "subckt":
            found["subckts"][entry[1]] = entry[2]
        elif kind == "model":
            base, card = entry[1], entry[2]
            bins = found["bins"].setdefault(base, {})
            if card is not None:
                bins[card.name] = card
        elif kind == "scale":
            found["scales"].append(entry[1:])


def models(section, library=None):
    """subcircuits, model bins and scale of one section of the combined models, the kit's unless named"""
    return _models(section.lower(), Path(library).resolve() if library else kit_library())


@functools.lru_cache(maxsize=None)
def _models(section, library):
    found = {"subckts": {}, "bins": {}, "scales": []}
    _walk(library, section, found, set())

    # one scale for every instance
    scales = {value for value, _ in found["scales"]}
    if not scales:
        raise BinError(f"the {section} models of {library} set no .option scale")
    if len(scales) > 1:
        places = ", ".join(f"{value:g} at {where}" for value, where in found["scales"])
        raise BinError(f"the {section} models of {library} set scale more than once: {places}")

    # a kit fet is a subcircuit around one binned model; others fail only when a netlist uses them
    subckts = {name: tuple(sorted(set(used))) for name, used in found["subckts"].items()
               if KIT_FET.fullmatch(name)}
    bins = {base: tuple(cards.values()) for base, cards in found["bins"].items()}
    return Models(library, section, scales.pop(), subckts, bins)


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BinError("PDK_ROOT is not set")
    return (Path(root) / MODELS).resolve()


def devices(text, where, parameters=None):
    """every kit fet of a netlist, with W, L and nf as written

    a value written as {name} takes the named parameter's value, which a caller that alters
    parameters between runs gives anew for each run
    """
    parameters = {key.lower(): value for key, value in (parameters or {}).items()}
    found = []
    control = False
    for line_number, line in logical_lines(text, where):
        words = tokens(line)
        word = words[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        if control or not word.startswith("x"):
            continue
        place = f"{where}:{line_number}"

        # nodes and subcircuit, then parameters
        positional = []
        for item in words[1:]:
            if "=" in item:
                break
            positional.append(item)
        if not positional or not KIT_FET.fullmatch(positional[-1]):
            continue
        model = positional[-1]
        values = {}
        for item in words[1 + len(positional):]:
            key, equals, value = item.partition("=")
            if not equals:
                raise BinError(f"{place}: cannot read '{item}' on {words[0]}")
            values[key.lower()] = value

        # W and L must be read, nf is one when absent
        read = {}
        for key in ("w", "l", "nf"):
            if key not in values:
                if key == "nf":
                    read[key] = 1.0
                    continue
                raise BinError(f"{place}: {words[0]} ({model}) has no {key.upper()}")
            value = number(values[key])
            named = re.fullmatch(r"\{\s*(\w+)\s*\}", values[key])
            if value is None and named and named.group(1).lower() in parameters:
                value = float(parameters[named.group(1).lower()])
            if value is None or value <= 0:
                raise BinError(f"{place}: {words[0]} ({model}) has {key.upper()} '{values[key]}', "
                               f"not a plain number")
            read[key] = value
        found.append(Device(words[0], model, read["w"], read["l"], read["nf"], place))
    return found


def _um(metres):
    # eight digits, so that a width a hair under an edge never prints as the edge itself
    return f"{metres * 1e6:.8g}"


def nearest(bins, width, length):
    """the bin edge or edges nearest to a width and length that no bin holds"""
    def distance(edge_low, edge_high, value):
        if value < edge_low * (1 - TOLERANCE):
            return edge_low - value, edge_low
        if value >= edge_high * (1 - TOLERANCE):
            return value - edge_high, edge_high
        return 0.0, None

    best = None
    for card in bins:
        width_gap, width_edge = distance(card.wmin, card.wmax, width)
        length_gap, length_edge = distance(card.lmin, card.lmax, length)
        key = (width_gap + length_gap, width_edge or 0.0, length_edge or 0.0)
        if best is None or key < best[0]:
            best = (key, width_edge, length_edge)
    _, width_edge, length_edge = best
    edges = []
    if width_edge is not None:
        edges.append(f"{_um(width_edge)} um")
    if length_edge is not None:
        edges.append(f"L {_um(length_edge)} um")
    if len(edges) == 1:
        return f"the nearest bin edge is {edges[0]}"
    return f"the nearest bin edges are {edges[0]} and {edges[1]}"


def outside(device, found):
    """the reason a device lies in no bin of one set of models, or None"""
    bins = found.bins_of(device)

    # ngspice bins the width of one finger under ngbehavior=hsa, which the runner and the kit's
    # spinit set; without hsa it bins the whole W, so W 0.82 nf 2 would pass there
    width = device.width * found.scale / device.fingers
    length = device.length * found.scale
    if any(card.holds(width, length) for card in bins):
        return None
    if device.fingers == 1:
        wide = f"{_um(width)} um wide"
    else:
        wide = (f"{_um(width)} um wide a finger (W {_um(device.width * found.scale)} um, "
                f"nf {device.fingers:g})")
    return (f"{device.where}: {device.name} ({device.model}) is {wide} at L {_um(length)} um, "
            f"in no model bin; {nearest(bins, width, length)}")


def judge(found_devices, sections):
    """raises BinError naming the first device that no bin holds"""
    misses = []

    # every section must hold every device
    for device in found_devices:
        for found in sections:
            reason = outside(device, found)
            if reason is not None:
                misses.append(reason)
                break
    if misses:
        more = f" ({len(misses) - 1} more devices lie in no bin)" if len(misses) > 1 else ""
        raise BinError(misses[0] + more)
    return len(found_devices)


def check(paths, processes=("tt",), library=None):
    """checks netlist files against the named sections of the kit's models; the device count"""
    found = []
    for path in paths:
        found += devices(_read(Path(path)), str(path))
    if not found:
        return 0
    return judge(found, [models(process, library) for process in processes])


def project_processes(limits=None):
    """the process of each corner in the project's limits"""
    # spice imports this module for its runner, so the corners are read at call time
    from ecrl import spice
    try:
        return sorted({corner.process for corner in spice.corners(limits or spice.LIMITS).values()})
    except spice.SimulationError as error:
        raise BinError(str(error)) from None


def _kit_root():
    root = os.environ.get("PDK_ROOT")
    return Path(root).resolve() if root else None


def check_deck(text, folder, where="deck.sp", parameters=None):
    """checks a deck and every file it includes against the models its .lib lines load"""
    folder = Path(folder)
    kit = _kit_root()
    libraries, found, seen = [], [], set()

    def scan(text, place, base):
        found.extend(devices(text, place, parameters))
        for _, line in logical_lines(text, place):
            words = tokens(line)
            word = words[0].lower()
            if word == ".lib" and len(words) == 3:
                path = (base / os.path.expandvars(_unquote(words[1]))).resolve()
                libraries.append((path, words[2]))
            elif word in (".include", ".inc") and len(words) == 2:
                path = (base / os.path.expandvars(_unquote(words[1]))).resolve()

                # the kit's own files are models, not netlists
                if kit is not None and path.is_relative_to(kit):
                    continue
                if path not in seen:
                    seen.add(path)
                    scan(_read(path), str(path), path.parent)

    # models are read only for a deck that holds kit fets
    scan(text, str(folder / where), folder)
    if not found:
        return 0
    if not libraries:
        raise BinError(f"{found[0].where}: {found[0].name} is a kit fet, but no .lib line loads the models")
    return judge(found, [models(section, library) for library, section in libraries])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.bins")
    parser.add_argument("--process", action="append", metavar="SECTION",
                        help="a section of the combined models, such as tt; may repeat; "
                             "every corner's process when left out")
    parser.add_argument("netlists", nargs="+", metavar="FILE")
    arguments = parser.parse_args(argv)
    try:
        processes = arguments.process or project_processes()
        count = check(arguments.netlists, processes)
    except BinError as error:
        print(f"bins: {error}", file=sys.stderr)
        return 1
    print(f"{', '.join(arguments.netlists)}: {count} kit fets, each in a model bin at {', '.join(processes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
