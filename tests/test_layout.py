import pytest

from ecrl import catalogue, layout, rules, sizes


@pytest.fixture(scope="module")
def table():
    return rules.load()


def buffer(table, **changes):
    widths = dict(sizes.of("ecrl_buf_1"))
    widths.update({key: sizes.Fingers(1, value) for key, value in changes.items()})
    return layout.build("ecrl_buf_1", table, widths)


def test_every_coordinate_is_on_grid(table):
    for name in ("ecrl_buf_1", "ecrl_tap"):
        cell = catalogue.cell(name)
        widths = sizes.of(name) if cell.is_logic else None
        text = layout.build(name, table, widths).mag("# test")
        assert text.startswith("magic # test\ntech sky130A\n")


def test_off_grid_value_fails():
    assert layout.units(0.485) == 97
    with pytest.raises(layout.LayoutError, match="grid"):
        layout.units(0.4851)


def test_ports_are_numbered_in_spice_order(table):
    cell = catalogue.cell("ecrl_buf_1")
    numbers = {text: number for _, _, text, number, _ in buffer(table).labels}
    assert sorted(numbers, key=numbers.get) == list(cell.pins)


def test_buffer_is_five_sites(table):
    built = buffer(table)
    assert built.width == pytest.approx(2.4)
    assert built.height == pytest.approx(3.33)


def test_pin_crossings_at_the_limit(table):
    # mcon squares at (0.24, 0.555) and (0.24, 0.925)
    box = (0.155, 0.47, 0.325, 1.01)
    assert layout.crossings(box, table, 2.4) == 2
    assert layout.crossings((0.155, 0.47, 0.325, 1.005), table, 2.4) == 1
    assert layout.crossings((0.16, 0.47, 0.325, 1.01), table, 2.4) == 0


def test_pin_with_one_crossing_fails(table):
    built = buffer(table)
    index = next(i for i, label in enumerate(built.labels) if label[2] == "A")
    layer, box, text, number, use = built.labels[index]
    built.labels[index] = (layer, (box[0], box[1], box[2], box[1] + 0.17), text, number, use)
    with pytest.raises(layout.LayoutError, match="grid crossings"):
        layout.check_pins(built, table)


def test_latch_past_one_finger_fails(table):
    band = table["diffusion"]["upper"]
    buffer(table, latch=round(band[1] - band[0], 3))
    with pytest.raises(layout.LayoutError, match="one finger"):
        buffer(table, latch=round(band[1] - band[0] + 0.005, 3))


def test_unequal_pull_downs_fail_in_either_order(table):
    with pytest.raises(layout.LayoutError, match="equal"):
        buffer(table, pull_x=0.42, pull_x_n=0.41)
    with pytest.raises(layout.LayoutError, match="equal"):
        buffer(table, pull_x=0.41, pull_x_n=0.42)


def test_fingers_are_refused_by_the_one_stage_template(table):
    widths = dict(sizes.of("ecrl_buf_1"), latch=sizes.Fingers(2, 0.42))
    with pytest.raises(layout.LayoutError, match="one finger a device"):
        layout.build("ecrl_buf_1", table, widths)


def test_unknown_cell_fails(table):
    with pytest.raises(KeyError, match="no cell"):
        layout.build("ecrl_nokit_1", table)
