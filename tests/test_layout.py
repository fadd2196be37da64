import pytest

from ecrl import catalogue, layout, rules, sizes

LOGIC = ("ecrl_buf_1", "ecrl_buf_2", "ecrl_and2_1", "ecrl_ao21_1")
LEAST = sizes.Fingers(1, 0.42)


@pytest.fixture(scope="module")
def table():
    return rules.load()


def widths_of(name, **changes):
    widths = dict(sizes.of(name))
    for key, value in changes.items():
        widths[key] = value if isinstance(value, sizes.Fingers) else sizes.Fingers(1, value)
    return widths


def drawn(table, name="ecrl_buf_1", **changes):
    return layout.build(name, table, widths_of(name, **changes))


def trial(monkeypatch, name, inputs, pull_x_n, pull_x, function="A"):
    cell = catalogue.Cell(name=name, kind="logic", inputs=inputs, outputs=("X", "X_N"),
                          function=function, pull_x_n=pull_x_n, pull_x=pull_x)
    monkeypatch.setitem(catalogue.CELLS, name, cell)
    return cell


def least(**changes):
    widths = {"pull_down": "sky130_fd_pr__nfet_01v8", "latch": LEAST, "pull_x_n": LEAST, "pull_x": LEAST}
    widths.update(changes)
    return widths


def order(table, cell, widths):
    return layout.plan(cell, layout.pull_down_edges(cell, widths), widths["latch"])


def shapes(built, layer):
    return built.shapes[layer]


def test_every_coordinate_is_on_grid(table):
    for name in LOGIC + ("ecrl_tap",):
        cell = catalogue.cell(name)
        widths = sizes.of(name) if cell.is_logic else None
        text = layout.build(name, table, widths).mag("# test")
        assert text.startswith("magic # test\ntech sky130A\n")


def test_off_grid_value_fails():
    assert layout.units(0.485) == 97
    with pytest.raises(layout.LayoutError, match="grid"):
        layout.units(0.4851)


@pytest.mark.parametrize("name", LOGIC)
def test_ports_are_numbered_in_spice_order(table, name):
    cell = catalogue.cell(name)
    numbers = {text: number for _, _, text, number, _ in drawn(table, name).labels}
    assert sorted(numbers, key=numbers.get) == list(cell.pins)


@pytest.mark.parametrize("name", LOGIC)
def test_width_in_sites_follows_the_columns(table, name):
    cell = catalogue.cell(name)
    found = order(table, cell, sizes.of(name))
    built = drawn(table, name)
    assert built.width == pytest.approx(len(found.columns) * 0.48)
    assert layout.sites(name, table) == len(found.columns)
    assert built.height == pytest.approx(3.33)


# order of the pull-down devices

def test_buffer_breaks_on_vgnd_rather_than_take_a_jumper(table):
    found = order(table, catalogue.cell("ecrl_buf_1"), sizes.of("ecrl_buf_1"))
    assert [strip.nets for _, strip in found.strips] == [("VGND", "X"), ("X_N", "VGND")]
    assert {way for way, _ in found.routes.values()} == {"contact"}


@pytest.mark.parametrize("name", ("ecrl_buf_1", "ecrl_buf_2", "ecrl_and2_1"))
def test_central_cells_take_no_met1_jumper(table, name):
    built = drawn(table, name)
    assert shapes(built, "metal1") == [box for box in shapes(built, "metal1") if box[1] < 0 or box[3] > 3.3]


def test_ao21_takes_one_jumper_where_its_parallel_pair_crosses_x(table):
    found = order(table, catalogue.cell("ecrl_ao21_1"), sizes.of("ecrl_ao21_1"))
    assert [way for way, _ in found.routes.values()].count("jumper") == 1


def test_and2_has_several_euler_paths_and_draws_one_without_a_break(table):
    cell = catalogue.cell("ecrl_and2_1")
    edges = layout.pull_down_edges(cell, sizes.of("ecrl_and2_1"))
    paths = layout.trails(edges)
    assert len(paths) > 1
    fewest = [decomposition for decomposition in paths if len(decomposition) == 1]
    assert len(fewest) > 1
    # the drawn order breaks on VGND, which spares the jumper that X would need in one strip
    found = order(table, cell, sizes.of("ecrl_and2_1"))
    assert [strip.nets for _, strip in found.strips] == [("VGND", "X", "VGND"), ("X_N", "X_N_1", "VGND")]


def test_ao21_breaks_only_on_vgnd(table):
    found = order(table, catalogue.cell("ecrl_ao21_1"), sizes.of("ecrl_ao21_1"))
    for _, strip in found.strips:
        assert len(strip.nets) == len(strip.edges) + 1
    ends = [end for _, strip in found.strips for end in (strip.nets[0], strip.nets[-1])]
    assert set(ends) <= {"VGND", "X_1"}
    assert sum(len(strip.edges) for _, strip in found.strips) == 6


def test_network_with_four_odd_nets_breaks_the_diffusion_once(table, monkeypatch):
    # X = (A | B) & C: both networks hold a parallel pair in series, which leaves four odd nets
    cell = trial(monkeypatch, "ecrl_nokitoa_1", ("A", "A_N", "B", "B_N", "C", "C_N"),
                 ("series", ("parallel", "A", "B"), "C"), ("parallel", ("series", "A_N", "B_N"), "C_N"),
                 function="(A | B) & C")
    paths = layout.trails(layout.pull_down_edges(cell, least()))
    assert min(len(decomposition) for decomposition in paths) == 1

    cell = trial(monkeypatch, "ecrl_nokitoa_1", ("A", "A_N", "B", "B_N", "C", "C_N"),
                 ("series", ("parallel", "A", "B"), "C"), ("series", "C_N", ("parallel", "A_N", "B_N")),
                 function="(A | B) & C")
    paths = layout.trails(layout.pull_down_edges(cell, least()))
    assert min(len(decomposition) for decomposition in paths) == 2
    found = order(table, cell, least())
    assert len(found.strips) == 2
    built = layout.build(cell.name, table, least())
    assert len(built.labels) == len(cell.pins)


def test_device_of_three_fingers_is_one_gate_group_with_one_contact(table, monkeypatch):
    widths = widths_of("ecrl_buf_1", pull_x_n=sizes.Fingers(3, 0.5))
    found = order(table, catalogue.cell("ecrl_buf_1"), widths)
    (group,) = [group for group in found.groups if group[0] == "A"]
    assert group[2] - group[1] == 2
    built = layout.build("ecrl_buf_1", table, widths)
    gates = [box for box in shapes(built, "poly") if box[1] < 0.2]
    assert len(gates) == 4
    assert len(shapes(built, "polycont")) == 2 + 2


def test_parallel_fingers_share_diffusion(table):
    found = order(table, catalogue.cell("ecrl_buf_1"),
                  widths_of("ecrl_buf_1", pull_x_n=sizes.Fingers(3, 0.5)))
    (strip,) = [strip for _, strip in found.strips if "A" in [edge.rail for edge in strip.edges]]
    assert len(strip.nets) == 3 + 1
    assert [edge.rail for edge in strip.edges] == ["A"] * 3


def test_series_fingers_split_one_input_and_share_its_pin(table):
    # a series stack of two-finger devices has no Euler path that keeps both inputs' fingers
    # together, so one input stands in two groups that share one pin bar
    widths = widths_of("ecrl_and2_1", pull_x_n=sizes.Fingers(2, 0.63))
    found = order(table, catalogue.cell("ecrl_and2_1"), widths)
    (rail,) = [rail for rail in ("A", "B") if [group[0] for group in found.groups].count(rail) == 2]
    groups = [group for group in found.groups if group[0] == rail]
    assert groups[0][3] == groups[1][3]
    between = [group for group in found.groups if groups[0][2] < group[1] < groups[1][1]]
    assert between and all(group[3] != groups[0][3] for group in between)
    built = layout.build("ecrl_and2_1", table, widths)
    (pin,) = [box for _, box, text, _, _ in built.labels if text == rail]
    column = table.columns(built.width)
    assert pin[0] <= column[groups[0][1]] and pin[2] >= column[groups[1][2] + 1]


@pytest.mark.xfail(strict=True, reason="listed miss: the X network of ecrl_ao21_1 at two fingers leaves "
                   "one input in groups that no alternation of levels can join")
def test_ao21_with_two_finger_x_network_is_drawn(table):
    layout.build("ecrl_ao21_1", table, widths_of("ecrl_ao21_1", pull_x=sizes.Fingers(2, 0.5)))


def test_unequal_networks_share_a_column(table):
    for first, second in ((0.52, 0.81), (0.81, 0.52)):
        built = drawn(table, "ecrl_and2_1", pull_x=first, pull_x_n=second)
        tops = sorted({round(y2, 3) for _, _, _, y2 in shapes(built, "ndiff")})
        assert tops == sorted({round(0.315 + first, 3), round(0.315 + second, 3)})


def test_network_the_template_cannot_draw_fails_clearly(table, monkeypatch):
    # A drives a device in each network, and the two never stand side by side
    trial(monkeypatch, "ecrl_nokitxor_1", ("A", "A_N", "B", "B_N"),
          ("parallel", ("series", "A", "B_N"), ("series", "A_N", "B")),
          ("parallel", ("series", "A", "B"), ("series", "A_N", "B_N")), function="A ^ B")
    with pytest.raises(layout.LayoutError, match="ecrl_nokitxor_1: the template finds no order"):
        layout.build("ecrl_nokitxor_1", table, least())


def test_network_on_a_rail_that_is_no_input_fails(table, monkeypatch):
    trial(monkeypatch, "ecrl_nokitbad_1", ("A", "A_N"), "A", ("series", "A_N", "Q"))
    with pytest.raises(layout.LayoutError, match="ecrl_nokitbad_1: pull_x cannot be drawn: network rail Q"):
        layout.build("ecrl_nokitbad_1", table, least())


# widths the template cannot draw

@pytest.mark.parametrize("name, key, fingers, width, words", [
    ("ecrl_buf_2", "latch", 2, 0.41, "ecrl_buf_2: latch pfet of 2 x 0.41 um: a finger under 0.42"),
    ("ecrl_buf_1", "latch", 1, 0.64, "ecrl_buf_1: latch pfet of 0.64 um: a finger over the 0.63"),
    ("ecrl_buf_1", "latch", 1, 0.82, "ecrl_buf_1: latch pfet of 0.82 um: a finger over the 0.63 um pfet band"),
    ("ecrl_buf_2", "latch", 2, 0.64, "ecrl_buf_2: latch pfet of 2 x 0.64 um: a finger over the 0.63"),
    ("ecrl_buf_1", "latch", 1, 0.41, "ecrl_buf_1: latch pfet of 0.41 um: a finger under 0.42"),
    ("ecrl_buf_2", "latch", 3, 0.42, "ecrl_buf_2: latch of 3 x 0.42 um: .* one or two fingers"),
    ("ecrl_buf_1", "pull_x", 1, 0.41, "ecrl_buf_1: pull_x nfet of 0.41 um: a finger under 0.42"),
    ("ecrl_and2_1", "pull_x_n", 1, 0.82, "ecrl_and2_1: pull_x_n nfet of 0.82 um: a finger over the 0.81"),
])
def test_width_it_cannot_draw_is_refused_by_name(table, name, key, fingers, width, words):
    with pytest.raises(layout.LayoutError, match=words):
        drawn(table, name, **{key: sizes.Fingers(fingers, width)})


@pytest.mark.parametrize("width, words", [(0.9, "0.9 um can be drawn as 2 fingers"),
                                          (0.82, "no count of fingers from 0.42 um to the band makes 0.82 um")])
def test_refusal_says_whether_another_count_of_fingers_draws_the_width(table, width, words):
    with pytest.raises(layout.LayoutError, match=words):
        drawn(table, "ecrl_buf_1", latch=sizes.Fingers(1, width))


@pytest.mark.parametrize("name, fingers", [("ecrl_buf_1", 1), ("ecrl_buf_2", 2)])
def test_widths_at_each_limit_are_drawn(table, name, fingers):
    for latch in (0.42, 0.63):
        for pull in (0.42, 0.81):
            built = drawn(table, name, latch=sizes.Fingers(fingers, latch), pull_x=pull, pull_x_n=pull)
            band = table["diffusion"]["lower"]
            assert max(y2 for _, _, _, y2 in shapes(built, "ndiff")) == pytest.approx(band[0] + pull)
            assert min(y1 for _, y1, _, _ in shapes(built, "ndiff")) == pytest.approx(band[0])


# latch block

def test_buf_2_has_two_pfet_fingers_a_side_on_li1_columns(table):
    built = drawn(table, "ecrl_buf_2")
    found = order(table, catalogue.cell("ecrl_buf_2"), sizes.of("ecrl_buf_2"))
    column = table.columns(built.width)
    first = found.first_block
    (pdiff,) = shapes(built, "pdiff")
    contacts = sorted(round((x1 + x2) / 2, 4) for x1, _, x2, _ in shapes(built, "pdiffc"))
    assert contacts == column[first + 1:first + 6]

    # gates cross the whole pdiff, midway between contact columns
    gates = sorted(round((x1 + x2) / 2, 4) for x1, y1, x2, y2 in shapes(built, "poly")
                   if x1 > pdiff[0] and x2 < pdiff[2] and y1 < pdiff[1] and y2 > pdiff[3])
    assert gates == [round((a + b) / 2, 4) for a, b in zip(column[first + 1:first + 5], column[first + 2:first + 6])]
    assert pdiff[3] - pdiff[1] == pytest.approx(sizes.of("ecrl_buf_2")["latch"].width)


def test_no_nfet_stands_under_the_latch_block(table):
    for name in LOGIC:
        built = drawn(table, name)
        (pdiff,) = shapes(built, "pdiff")
        for x1, _, x2, _ in shapes(built, "ndiff"):
            assert x2 < pdiff[0] or x1 > pdiff[2], name


# pins

@pytest.mark.parametrize("name", LOGIC)
def test_every_signal_pin_covers_two_crossings(table, name):
    built = drawn(table, name)
    found = {text: layout.crossings(box, table, built.width)
             for layer, box, text, _, _ in built.labels if layer == "locali"}
    assert sorted(found) == sorted(catalogue.cell(name).inputs + ("PC", "X", "X_N"))
    assert min(found.values()) >= 2


@pytest.mark.parametrize("name", LOGIC)
def test_inputs_below_outputs_and_pc(table, name):
    built = drawn(table, name)
    cell = catalogue.cell(name)
    pins = {text: box for layer, box, text, _, _ in built.labels if layer == "locali"}
    highest_input = max(pins[rail][3] for rail in cell.inputs)
    lowest_output = min(pins[name][1] for name in ("PC", "X", "X_N"))
    assert highest_input < lowest_output


@pytest.mark.parametrize("name", LOGIC)
def test_neighbouring_input_groups_alternate_rows(table, name):
    found = order(table, catalogue.cell(name), sizes.of(name))
    by_gate = sorted(found.groups, key=lambda group: group[1])
    for before, after in zip(by_gate, by_gate[1:]):
        if after[1] == before[2] + 1:
            assert after[3] != before[3]


def test_pin_crossings_at_the_limit(table):
    # mcon squares at (0.24, 0.555) and (0.24, 0.925)
    box = (0.155, 0.47, 0.325, 1.01)
    assert layout.crossings(box, table, 2.4) == 2
    assert layout.crossings((0.155, 0.47, 0.325, 1.005), table, 2.4) == 1
    assert layout.crossings((0.16, 0.47, 0.325, 1.01), table, 2.4) == 0


@pytest.mark.parametrize("name", LOGIC)
def test_pin_with_one_crossing_fails(table, name):
    built = drawn(table, name)
    index = next(i for i, label in enumerate(built.labels) if label[2] == "X")
    layer, box, text, number, use = built.labels[index]
    built.labels[index] = (layer, (box[0], box[1], box[2], box[1] + 0.17), text, number, use)
    with pytest.raises(layout.LayoutError, match=f"{name}: pin X covers 1 grid crossings"):
        layout.check_pins(built, table)


@pytest.mark.parametrize("widths", [None, {}, {"latch": sizes.Fingers(2, 0.43), "pull_x": 0.52,
                                              "pull_x_n": sizes.Fingers(1, 0.52)}])
def test_missing_or_garbled_widths_fail(table, widths):
    with pytest.raises(layout.LayoutError, match="ecrl_buf_2: no fingers given for"):
        layout.build("ecrl_buf_2", table, widths)


def test_unknown_cell_fails(table):
    with pytest.raises(KeyError, match="no cell"):
        layout.build("ecrl_nokit_1", table)


def test_two_finger_block_takes_the_output_strip_ends_under_its_pin_columns(table):
    found = order(table, catalogue.cell("ecrl_buf_2"), sizes.of("ecrl_buf_2"))
    assert found.columns[found.first_block] == ("net", "X")
    assert found.columns[found.first_block + 6] == ("net", "X_N")
    beside = [group for group in found.groups if group[2] + 1 == found.first_block or group[1] == found.first_block + 6]
    assert beside and all(group[3] == 0 for group in beside)
