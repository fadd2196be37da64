from dataclasses import dataclass, field

SUPPLIES = ("PC", "VGND", "VNB", "VPB", "VPWR")

# load on each output rail for each unit of drive: max_capacitance, and the load the working range holds for
LOAD_PER_DRIVE = 5e-15


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    # a logic cell's width follows from the layout template, so only other cells give it here
    sites: int = 0
    inputs: tuple = ()
    outputs: tuple = ()
    function: str = ""
    pull_x_n: object = None
    pull_x: object = None
    legal: str = ""
    ports: tuple = field(default=())

    @property
    def pins(self):
        if self.ports:
            return self.ports
        return self.inputs + SUPPLIES + self.outputs

    @property
    def port_numbers(self):
        return {name: number for number, name in enumerate(self.pins, start=1)}

    @property
    def is_logic(self):
        return self.kind == "logic"


def drive(name):
    """the drive of a cell, the number its name ends in"""
    suffix = name.rsplit("_", 1)[-1]
    if "_" not in name or not suffix.isdigit():
        raise ValueError(f"{name} has no drive in its name")
    return int(suffix)


def rails(network):
    """input rails of a pull-down network, in order of first use"""
    if isinstance(network, str):
        return [network]
    seen = []
    for part in network[1:]:
        for rail in rails(part):
            if rail not in seen:
                seen.append(rail)
    return seen


# a network is a rail name, or ("series", ...) or ("parallel", ...) of networks;
# pull_x_n realises the function and pulls X_N low, pull_x realises its complement
CELLS = {
    "ecrl_buf_1": Cell(
        name="ecrl_buf_1",
        kind="logic",
        inputs=("A", "A_N"),
        outputs=("X", "X_N"),
        function="A",
        pull_x_n="A",
        pull_x="A_N",
        legal="(A ^ A_N)",
    ),
    "ecrl_buf_2": Cell(
        name="ecrl_buf_2",
        kind="logic",
        inputs=("A", "A_N"),
        outputs=("X", "X_N"),
        function="A",
        pull_x_n="A",
        pull_x="A_N",
        legal="(A ^ A_N)",
    ),
    "ecrl_and2_1": Cell(
        name="ecrl_and2_1",
        kind="logic",
        inputs=("A", "A_N", "B", "B_N"),
        outputs=("X", "X_N"),
        function="A & B",
        pull_x_n=("series", "A", "B"),
        pull_x=("parallel", "A_N", "B_N"),
        legal="(A ^ A_N) & (B ^ B_N)",
    ),
    "ecrl_ao21_1": Cell(
        name="ecrl_ao21_1",
        kind="logic",
        inputs=("A1", "A1_N", "A2", "A2_N", "B1", "B1_N"),
        outputs=("X", "X_N"),
        function="(A1 & A2) | B1",
        pull_x_n=("parallel", ("series", "A1", "A2"), "B1"),
        pull_x=("series", ("parallel", "A1_N", "A2_N"), "B1_N"),
        legal="(A1 ^ A1_N) & (A2 ^ A2_N) & (B1 ^ B1_N)",
    ),
    "ecrl_tap": Cell(
        name="ecrl_tap",
        kind="tap",
        sites=1,
        ports=("VGND", "VPWR"),
    ),
}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"no cell {name} in the catalogue") from None
