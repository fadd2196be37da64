import pytest

from ecrl import catalogue, layout, rules, sizes

BUFFERS = ("ecrl_buf_1", "ecrl_buf_2")


@pytest.fixture(scope="module")
def table():
    return rules.load()


def buffer(table, name="ecrl_buf_1", **changes):
    widths = dict(sizes.of(name))
    for key, value in changes.items():
        widths[key] = value if isinstance(value, sizes.Fingers) else sizes.Fingers(1, value)
    return layout.build(name, table, widths)


def shapes(built, layer):
    return built.shapes[layer]


def test_every_coordinate_is_on_grid(table):
    for name in BUFFERS + ("ecrl_tap",):
        cell = catalogue.cell(name)
        widths = sizes.of(name) if cell.is_logic else None
        text = layout.build(name, table, widths).mag("# test")
        assert text.startswith("magic # test\ntech sky130A\n")


def test_off_grid_value_fails():
    assert layout.units(0.485) == 97
    with pytest.raises(layout.LayoutError, match="grid"):
        layout.units(0.4851)


@pytest.mark.parametrize("name", BUFFERS)
def test_ports_are_numbered_in_spice_order(table, name):
    cell = catalogue.cell(name)
    numbers = {text: number for _, _, text, number, _ in buffer(table, name).labels}
    assert sorted(numbers, key=numbers.get) == list(cell.pins)


@pytest.mark.parametrize("name, sites", [("ecrl_buf_1", 5), ("ecrl_buf_2", 7)])
def test_width_in_sites_follows_the_columns(table, name, sites):
    built = buffer(table, name)
    assert catalogue.cell(name).sites == sites
    assert built.width == pytest.approx(sites * 0.48)
    assert built.height == pytest.approx(3.33)


# fingers

def test_buf_2_has_two_pfet_fingers_a_side_on_li1_columns(table):
    built = buffer(table, "ecrl_buf_2")
    column = table.columns(built.width)
    (pdiff,) = shapes(built, "pdiff")
    contacts = sorted(round((x1 + x2) / 2, 4) for x1, _, x2, _ in shapes(built, "pdiffc"))
    assert contacts == column[1:6]

    # gates cross the whole pdiff, midway between contact columns
    gates = sorted(round((x1 + x2) / 2, 4) for x1, y1, x2, y2 in shapes(built, "poly")
                   if x1 > pdiff[0] and x2 < pdiff[2] and y1 < pdiff[1] and y2 > pdiff[3])
    assert gates == [round((a + b) / 2, 4) for a, b in zip(column[1:5], column[2:6])]
    assert pdiff[3] - pdiff[1] == pytest.approx(sizes.of("ecrl_buf_2")["latch"].width)


def test_buf_1_keeps_one_finger_a_side(table):
    built = buffer(table)
    column = table.columns(built.width)
    contacts = sorted(round((x1 + x2) / 2, 4) for x1, _, x2, _ in shapes(built, "pdiffc"))
    assert contacts == column[1:4]


def test_pc_contacts_of_buf_2_are_strapped_to_its_pin(table):
    built = buffer(table, "ecrl_buf_2")
    column = table.columns(built.width)
    strap = [box for box in shapes(built, "locali")
             if box[0] <= column[1] - 0.085 and box[2] >= column[5] + 0.085
             and 2.5 < box[1] < built.height - 0.17]
    assert len(strap) == 1
    (pin,) = [box for _, box, text, _, _ in built.labels if text == "PC"]
    assert pin[0] == pytest.approx(column[3] - 0.085)


# widths the template cannot draw

@pytest.mark.parametrize("name, key, fingers, width, words", [
    ("ecrl_buf_2", "latch", 2, 0.41, "ecrl_buf_2: latch of 2 x 0.41 um: a finger under 0.42"),
    ("ecrl_buf_1", "latch", 1, 0.64, "ecrl_buf_1: latch of 0.64 um: a finger over the 0.63"),
    ("ecrl_buf_2", "latch", 2, 0.64, "ecrl_buf_2: latch of 2 x 0.64 um: a finger over the 0.63"),
    ("ecrl_buf_1", "latch", 1, 0.41, "ecrl_buf_1: latch of 0.41 um: a finger under 0.42"),
    ("ecrl_buf_2", "latch", 3, 0.42, "ecrl_buf_2: latch of 3 x 0.42 um: .* one or two fingers"),
    ("ecrl_buf_1", "pull_x", 1, 0.41, "ecrl_buf_1: pull_x of 0.41 um: a finger under 0.42"),
    ("ecrl_buf_2", "pull_x_n", 1, 0.68, "ecrl_buf_2: pull_x_n of 0.68 um: over the 0.67 um"),
    ("ecrl_buf_2", "pull_x", 2, 0.42, "ecrl_buf_2: pull_x of 2 x 0.42 um: .* one finger"),
])
def test_width_it_cannot_draw_is_refused_by_name(table, name, key, fingers, width, words):
    with pytest.raises(layout.LayoutError, match=words):
        buffer(table, name, **{key: sizes.Fingers(fingers, width)})


@pytest.mark.parametrize("name, fingers", [("ecrl_buf_1", 1), ("ecrl_buf_2", 2)])
def test_widths_at_each_limit_are_drawn(table, name, fingers):
    for latch in (0.42, 0.63):
        for pull in (0.42, 0.67):
            built = buffer(table, name, latch=sizes.Fingers(fingers, latch),
                           pull_x=pull, pull_x_n=pull)
            (ndiff,) = shapes(built, "ndiff")
            assert ndiff[3] - ndiff[1] == pytest.approx(pull)


def test_widest_pull_down_stays_in_its_band_and_off_the_row_edge(table):
    assert layout.widest_pull_down(table) == pytest.approx(0.67)
    built = buffer(table, "ecrl_buf_2", pull_x=0.67, pull_x_n=0.67)
    (ndiff,) = shapes(built, "ndiff")
    band = table["diffusion"]["lower"]
    assert band[0] <= ndiff[1] and ndiff[3] <= band[1]
    assert min(y1 for _, y1, _, _ in shapes(built, "poly")) == pytest.approx(0.105)


@pytest.mark.parametrize("first, second", [(0.52, 0.53), (0.53, 0.52)])
def test_unequal_pull_downs_are_refused_in_either_order(table, first, second):
    words = f"ecrl_buf_2: pull_x of {first} um and pull_x_n of {second} um: .* equal"
    with pytest.raises(layout.LayoutError, match=words):
        buffer(table, "ecrl_buf_2", pull_x=first, pull_x_n=second)


def test_fingers_that_do_not_fill_the_catalogue_sites_are_refused(table):
    with pytest.raises(layout.LayoutError, match="ecrl_buf_1: a latch of 2 x 0.42 um takes 7"):
        buffer(table, latch=sizes.Fingers(2, 0.42))
    with pytest.raises(layout.LayoutError, match="ecrl_buf_2: a latch of 0.43 um takes 5"):
        buffer(table, "ecrl_buf_2", latch=0.43)


# pins

@pytest.mark.parametrize("name", BUFFERS)
def test_every_signal_pin_covers_two_crossings(table, name):
    built = buffer(table, name)
    found = {text: layout.crossings(box, table, built.width)
             for layer, box, text, _, _ in built.labels if layer == "locali"}
    assert sorted(found) == ["A", "A_N", "PC", "X", "X_N"]
    assert min(found.values()) >= 2


@pytest.mark.parametrize("name", BUFFERS)
def test_inputs_low_and_outputs_and_pc_high(table, name):
    built = buffer(table, name)
    middle = built.height / 2
    for layer, box, text, _, _ in built.labels:
        if layer == "locali":
            assert (box[3] < middle) == (text in ("A", "A_N")), text


def test_pin_crossings_at_the_limit(table):
    # mcon squares at (0.24, 0.555) and (0.24, 0.925)
    box = (0.155, 0.47, 0.325, 1.01)
    assert layout.crossings(box, table, 2.4) == 2
    assert layout.crossings((0.155, 0.47, 0.325, 1.005), table, 2.4) == 1
    assert layout.crossings((0.16, 0.47, 0.325, 1.01), table, 2.4) == 0


@pytest.mark.parametrize("name", BUFFERS)
def test_pin_with_one_crossing_fails(table, name):
    built = buffer(table, name)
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
