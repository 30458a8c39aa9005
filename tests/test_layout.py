"""Bitcell layout"""

import json
import math
import os
import re
from pathlib import Path

import klayout.db as db

import pytest

from scavolt import cells, cli, layout
from scavolt.layout import p10t, rules, sram6t, sram8t
from scavolt.errors import InputError
from scavolt.layout.rules import SG13G2, SG13G2_LAYERS, SKY130A, SKY130A_LAYERS

LAYERS = {"sky130A": SKY130A_LAYERS, "ihp-sg13g2": SG13G2_LAYERS}

PINS = {"BL": "met2", "RBL": "met2", "WL": "met1", "WLB": "met1", "WLPU": "met1", "WLPD": "met1", "RWL": "met1",
        "VDD": "met1", "VSS": "met1"}


def read(path):
    found = db.Layout()
    found.read(str(path))
    return found


def kit_layers(found):
    """The layer table of the kit that a layout was drawn on, known by its boundary layer."""
    return SG13G2_LAYERS if found.find_layer(*SG13G2_LAYERS["boundary"]) is not None else SKY130A_LAYERS


def region(found, name, layers=None):
    layers = layers or kit_layers(found)
    return db.Region(found.top_cell().begin_shapes_rec(found.layer(*layers[name])))


def texts(found, metal, layers=None):
    layers = layers or kit_layers(found)
    shapes = found.top_cell().shapes(found.layer(*layers[f"{metal}.label"]))
    return {shape.text_string: db.Point(shape.text_pos.x, shape.text_pos.y) for shape in shapes.each(db.Shapes.STexts)}


def gates(found, layers=None):
    """Width and length in um of each transistor channel, from poly over diffusion."""
    channels = region(found, "poly", layers) & region(found, "diff", layers)
    return sorted((round(box.height() / 1000, 3), round(box.width() / 1000, 3)) for box in (polygon.bbox() for polygon in channels.each()))


def resize(project, device, key, value, cell="p10t", pdk="sky130A"):
    path = project / "cells" / "sizes" / pdk / f"{cell}.toml"
    text = path.read_text()
    start = text.index(f"[{device}]")
    line = text.index(f"{key} = ", start)
    end = text.index("\n", line)
    path.write_text(text[:line] + f"{key} = {value}" + text[end:])


@pytest.fixture(params=list(LAYERS))
def drawn(project, request):
    path, area = layout.draw("p10t", request.param, project)
    print(f"drew {path.name} on {request.param}: {area:.3f} um2")
    return path, area, read(path), request.param


def test_gds_is_written_with_top_cell_p10t(project, drawn):
    print("checking the GDS and its top cell")
    path, _, found, pdk = drawn
    assert path == project / "build" / pdk / "gds" / "p10t.gds"
    assert [cell.name for cell in found.top_cells()] == ["p10t"]
    assert not [spare.name for spare in path.parent.iterdir() if spare not in (path, path.with_name("p10t_8x8.gds"))]


def test_area_is_the_boundary(drawn):
    print("checking the area against the cell boundary")
    _, area, found, pdk = drawn
    boundary = region(found, "boundary", LAYERS[pdk]).bbox()
    assert area == pytest.approx(boundary.width() * boundary.height() / 1e6)
    assert found.top_cell().bbox() == boundary
    assert 5 < area < 20


def check_label(found, name, pins, layers=None):
    """A label lies on one shape of its metal, and a port's label on its pin too; Q and QB are on li1."""
    metal = pins.get(name, "li")
    point = texts(found, metal, layers).get(name)
    assert point is not None, f"no {name} label on {metal}"
    assert region(found, metal, layers).merged().interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1
    if name in pins:
        assert not region(found, f"{metal}.pin", layers).interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()


def check_spans(found, pins, layers=None):
    """Row lines on met1 cross the cell, and column lines on met2 run its height."""
    boundary = region(found, "boundary", layers).bbox()
    for name, metal in pins.items():
        point = texts(found, metal, layers)[name]
        shape = region(found, metal, layers).merged().interacting(db.Region(db.Box(point, point).enlarged(1))).bbox()
        if metal == "met2":
            assert (shape.bottom, shape.top) == (boundary.bottom, boundary.top), name
        else:
            assert (shape.left, shape.right) == (boundary.left, boundary.right), name


@pytest.mark.parametrize("name", [*PINS, "Q", "QB"])
def test_label_lies_on_metal(drawn, name):
    print(f"checking the label {name}")
    check_label(drawn[2], name, PINS, LAYERS[drawn[3]])


def test_rows_and_columns_span_the_cell(drawn):
    print("checking that row lines cross the cell and column lines run its height")
    check_spans(drawn[2], PINS, LAYERS[drawn[3]])


def test_gates_follow_the_sizes(drawn):
    print("checking that each drawn gate has its device's width and length")
    _, _, found, pdk = drawn
    assert gates(found, LAYERS[pdk]) == sorted(cells.sizes("p10t", pdk, list(p10t.DEVICES)).values())


@pytest.mark.parametrize("pdk, wider", [("sky130A", (0.84, 0.15)), ("ihp-sg13g2", (1.0, 0.13))])
def test_size_change_redraws(project, pdk, wider):
    print(f"checking that a wider MN6 gives another layout on {pdk}")
    path, area = layout.draw("p10t", pdk, project)
    before = path.read_bytes()
    resize(project, "MN6", "w", wider[0], pdk=pdk)
    path, larger = layout.draw("p10t", pdk, project)
    print(f"redrew with MN6 at {wider[0]} um: {larger:.3f} um2 against {area:.3f} um2")
    assert path.read_bytes() != before
    sizes = cells.sizes("p10t", pdk, list(p10t.DEVICES)) | {"MN6": wider}
    assert gates(read(path), LAYERS[pdk]) == sorted(sizes.values())
    assert larger > area


# Layers of which every shape of the P10T keeps half its spacing from the cell edge, for a mirrored neighbour
EDGE_SPACINGS = {pdk: {"diff": rules.diff_space, "poly": rules.poly_space, "licon": rules.licon_space, "li": rules.li_space,
                       "mcon": rules.mcon_space} for pdk, rules in (("sky130A", SKY130A), ("ihp-sg13g2", SG13G2))}


def test_p10t_keeps_half_a_spacing_from_its_edges(drawn):
    _, _, found, pdk = drawn
    boundary = region(found, "boundary", LAYERS[pdk]).bbox()
    for layer, space in EDGE_SPACINGS[pdk].items():
        print(f"checking that {layer} on {pdk} keeps {space / 2:g} nm from the edges")
        inside = db.Region(boundary.enlarged(-5 * math.ceil(space / 10)))
        assert (region(found, layer, LAYERS[pdk]) - inside).is_empty(), f"{layer} comes nearer the edge than half its spacing"


def test_unknown_kit_is_refused(project):
    print("checking that nokit and a cell not drawn on a kit are refused")
    with pytest.raises(InputError, match="nokit: unknown kit"):
        layout.draw("p10t", "nokit", project)
    with pytest.raises(InputError, match="sram6t is not drawn yet on ihp-sg13g2, which signoff/pending lists as scavolt:layout:sram6t:ihp-sg13g2"):
        layout.draw("sram6t", "ihp-sg13g2", project)
    with pytest.raises(InputError, match="lists as scavolt:layout:sram8t:ihp-sg13g2"):
        layout.draw("sram8t", "ihp-sg13g2", project)
    assert not (project / "build").exists()


def test_unknown_cell_is_refused(project):
    print("checking that a cell without a generator is refused")
    with pytest.raises(InputError, match="'nocell': no layout generator"):
        layout.draw("nocell", "sky130A", project)


def test_ports_unlike_the_drawing_fail(project):
    print("checking a cell description whose ports differ from the drawn ones")
    path = project / "cells" / "p10t.toml"
    text = path.read_text().replace('"VDD", "VSS"]', '"VDD", "VSS", "BLB"]', 1)
    text = re.sub(r'(?m)^BL = "vdd"$', 'BL = "vdd"\nBLB = "vdd"', text)
    text = re.sub(r'(?m)^BL = "data"$', 'BL = "data"\nBLB = "notdata"', text)
    path.write_text(text)
    with pytest.raises(InputError, match="differ from those the layout draws"):
        layout.draw("p10t", "sky130A", project)


def test_garbled_sizes_fail(project):
    print("checking a garbled sizes file")
    path = project / "cells" / "sizes" / "sky130A" / "p10t.toml"
    path.write_text(path.read_text().replace("[MN6]", "[MN6"))
    with pytest.raises(InputError, match=r"p10t.toml: .*line"):
        layout.draw("p10t", "sky130A", project)
    assert not (project / "build").exists()


@pytest.mark.parametrize("pdk, key, value, message", [
    ("sky130A", "w", 0.415, r"below the kit's transistor width of 0.42 um \(difftap.2\)"),
    ("sky130A", "l", 0.145, r"below the kit's poly width of 0.15 um \(poly.1a\)"),
    ("sky130A", "w", 0.423, "off the kit's 0.005 um manufacturing grid"),
    ("ihp-sg13g2", "w", 0.145, r"below the kit's transistor width of 0.15 um \(Act.a\)"),
    ("ihp-sg13g2", "l", 0.125, r"below the kit's poly width of 0.13 um \(Gat.a\)"),
    ("ihp-sg13g2", "l", 0.132, "off the kit's 0.005 um manufacturing grid")])
def test_size_past_a_kit_limit_fails(project, pdk, key, value, message):
    print(f"checking MN4 {key} = {value} on {pdk}")
    resize(project, "MN4", key, value, pdk=pdk)
    with pytest.raises(InputError, match=message):
        layout.draw("p10t", pdk, project)


@pytest.mark.parametrize("pdk, least", [("sky130A", (0.42, 0.15)), ("ihp-sg13g2", (0.15, 0.13))])
def test_size_at_the_kit_limit_draws(project, pdk, least):
    print(f"checking MN4 at exactly the minimum width and length of {pdk}")
    resize(project, "MN4", "w", least[0], pdk=pdk)
    resize(project, "MN4", "l", least[1], pdk=pdk)
    path, _ = layout.draw("p10t", pdk, project)
    assert sorted(gates(read(path), LAYERS[pdk])).count(least) >= 1


def test_failed_draw_keeps_the_last_gds(project, drawn):
    print("checking that a refused redraw leaves the last GDS as it was")
    path, _, _, pdk = drawn
    before = path.read_bytes()
    resize(project, "MN6", "w", {"sky130A": 0.415, "ihp-sg13g2": 0.145}[pdk], pdk=pdk)
    with pytest.raises(InputError):
        layout.draw("p10t", pdk, project)
    assert path.read_bytes() == before


# The deck's table of SG13G2 rule values, and the values it lacks, read from the SG13G2 Layout Rules (5.17 Metal(n))
DECK_VALUES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DOCUMENT_VALUES = {"Mn_c1": 0.05}


def cited_rules(source):
    """Each SG13G2 field with its value in nm and the rule that its comment cites."""
    table = source[source.index("SG13G2 = Rules("):]
    table = table[:table.index("\n)\n")]
    found = re.findall(r"(?m)^\s+(\w+)=(\d+),\s+# ([A-Za-z]+[0-9]?\.[a-z][0-9]?)( line width)?$", table)
    return [(field, int(value), rule + ("_w" if width else "")) for field, value, rule, width in found]


def deck_key(rule):
    return re.sub(r"^V[2-4]\.", "Vn.", re.sub(r"^M[2-5]\.", "Mn.", rule)).replace(".", "_")


def test_sg13g2_rules_match_the_kits_deck():
    print(f"reading {DECK_VALUES}")
    deck = json.loads(DECK_VALUES.read_text())["drc_rules"] | DOCUMENT_VALUES
    cited = cited_rules(Path(rules.__file__).read_text())
    assert len(cited) >= 40
    for field, value, rule in cited:
        print(f"checking {field} = {value} nm against {rule}")
        assert round(deck[deck_key(rule)] * 1000) == value, f"{field} = {value} nm, {rule} says {deck[deck_key(rule)]} um"
    assert round(deck["grid"] * 1000) == SG13G2.grid


def test_a_mistyped_rule_value_is_found(tmp_path):
    print("checking that a table with M1.b typed as 0.17 um is caught")
    source = Path(rules.__file__).read_text().replace("li_space=180,", "li_space=170,")
    deck = json.loads(DECK_VALUES.read_text())["drc_rules"] | DOCUMENT_VALUES
    wrong = [field for field, value, rule in cited_rules(source) if round(deck[deck_key(rule)] * 1000) != value]
    assert wrong == ["li_space"]


# Peer bitcells
PEERS = {
    "sram6t": (sram6t, {"BL": "met2", "BLB": "met2", "WL": "met1", "VDD": "met1", "VSS": "met1"}, {
        "smallest": {device: (0.42, 0.15) for device in sram6t.DEVICES},
        "largest": {"PU1": (1.26, 1.0), "PU2": (1.26, 1.0)} | {device: (2.0, 0.15) for device in ("PD1", "PD2", "PG1", "PG2")},
        "asymmetric": {"PU1": (0.42, 0.5), "PU2": (0.84, 0.3), "PD1": (1.26, 0.15), "PD2": (0.63, 0.15),
                       "PG1": (0.84, 0.15), "PG2": (1.5, 0.15)}}),
    "sram8t": (sram8t, {"BL": "met2", "BLB": "met2", "RBL": "met2", "WL": "met1", "RWL": "met1", "VDD": "met1", "VSS": "met1"}, {
        "smallest": {device: (0.42, 0.15) for device in sram8t.DEVICES},
        "largest": {"PU1": (1.26, 1.0), "PU2": (1.26, 1.0)} | {device: (2.0, 0.15) for device in ("PD1", "PD2", "PG1", "PG2", "RPG", "RPD")},
        "asymmetric": {"PU1": (0.42, 0.5), "PU2": (0.84, 0.3), "PD1": (1.26, 0.15), "PD2": (0.63, 0.15), "PG1": (0.84, 0.15),
                       "PG2": (1.5, 0.15), "RPG": (0.42, 0.15), "RPD": (2.0, 0.15)}}),
}

# Spacings of which every shape keeps half from the cell edge, for a mirrored neighbour
SPACINGS = {"diff": SKY130A.diff_space, "tap": SKY130A.diff_space, "poly": SKY130A.poly_space, "licon": SKY130A.licon_space,
            "npc": SKY130A.npc_space, "li": SKY130A.li_space, "mcon": SKY130A.mcon_space}


@pytest.fixture(params=list(PEERS))
def drawn_peer(project, request):
    path, area = layout.draw(request.param, "sky130A", project)
    print(f"drew {path.name}: {area:.3f} um2")
    return request.param, path, area, read(path)


def test_peer_gds_is_written_with_its_top_cell(project, drawn_peer):
    name, path, area, found = drawn_peer
    print(f"checking the {name} GDS, its top cell and its area")
    assert path == project / "build" / "sky130A" / "gds" / f"{name}.gds"
    assert [cell.name for cell in found.top_cells()] == [name]
    boundary = region(found, "boundary").bbox()
    assert area == pytest.approx(boundary.width() * boundary.height() / 1e6)
    assert found.top_cell().bbox() == boundary


def test_peer_labels_lie_on_metal(drawn_peer):
    name, _, _, found = drawn_peer
    pins = PEERS[name][1]
    for label in [*pins, "Q", "QB"]:
        print(f"checking the {name} label {label}")
        check_label(found, label, pins)


def test_peer_rows_and_columns_span_the_cell(drawn_peer):
    name, _, _, found = drawn_peer
    print(f"checking that the {name} rows cross the cell and its bitlines run its height")
    check_spans(found, PEERS[name][1])


def test_peer_gates_follow_the_sizes(drawn_peer):
    name, _, _, found = drawn_peer
    print(f"checking that each drawn {name} gate has its device's width and length")
    assert gates(found) == sorted(cells.sizes(name, "sky130A", list(PEERS[name][0].DEVICES)).values())


@pytest.mark.parametrize("name, corner", [(name, corner) for name in PEERS for corner in PEERS[name][2]])
def test_peer_draws_at_the_corners(tmp_path, name, corner):
    generator, _, corners = PEERS[name]
    sizes = corners[corner]
    drawing, area = generator.draw(sizes, SKY130A, SKY130A_LAYERS)
    print(f"drew the {corner} {name}: {area:.3f} um2")
    found = read(drawing.write(tmp_path / f"{name}.gds"))
    assert gates(found) == sorted(sizes.values())
    boundary = region(found, "boundary").bbox()
    assert area == pytest.approx(boundary.width() * boundary.height() / 1e6)
    for layer, space in SPACINGS.items():
        inside = db.Region(boundary.enlarged(-5 * math.ceil(space / 10)))
        assert (region(found, layer) - inside).is_empty(), f"{layer} comes nearer the edge than half its spacing"


def test_6t_area_grows_with_pull_up_length(project):
    print("checking that longer pull-ups give a larger 6T")
    _, area = layout.draw("sram6t", "sky130A", project)
    for device in ("PU1", "PU2"):
        resize(project, device, "l", 1.0, "sram6t")
    _, longer = layout.draw("sram6t", "sky130A", project)
    print(f"redrew with PU1 and PU2 at l = 1.0 um: {longer:.3f} um2")
    assert longer > area


def test_8t_read_devices_take_their_own_widths(project):
    print("checking that RPG and RPD take their own widths")
    _, area = layout.draw("sram8t", "sky130A", project)
    resize(project, "RPD", "w", 0.84, "sram8t")
    path, wider = layout.draw("sram8t", "sky130A", project)
    print(f"redrew with RPD at 0.84 um: {wider:.3f} um2")
    sizes = cells.sizes("sram8t", "sky130A", list(sram8t.DEVICES), project)
    assert sizes["RPD"] == (0.84, 0.15) and sizes["RPG"] != sizes["RPD"]
    assert gates(read(path)) == sorted(sizes.values())
    assert wider > area


@pytest.mark.parametrize("name, device, key, value, message", [
    ("sram6t", "PG1", "w", 0.415, "PG1 w = 0.415 um is below the kit's transistor width of 0.42 um"),
    ("sram6t", "PU2", "l", 0.145, "PU2 l = 0.145 um is below the kit's poly width of 0.15 um"),
    ("sram8t", "RPD", "w", 0.415, "RPD w = 0.415 um is below the kit's transistor width of 0.42 um"),
    ("sram8t", "RPG", "l", 0.145, "RPG l = 0.145 um is below the kit's poly width of 0.15 um"),
    ("sram8t", "PU1", "l", 0.145, "PU1 l = 0.145 um is below the kit's poly width of 0.15 um")])
def test_peer_size_past_a_kit_limit_fails(project, name, device, key, value, message):
    print(f"checking {name} {device} {key} = {value}")
    resize(project, device, key, value, name)
    with pytest.raises(InputError, match=message):
        layout.draw(name, "sky130A", project)
    assert not (project / "build").exists()


# P10T 8x8 array
ARRAY_SIZE = 8
ROW_LINES = ("WL", "WLB", "WLPU", "WLPD", "RWL")
COLUMN_LINES = ("BL", "RBL")
PINS_ARRAY = {f"{line}{index}": PINS[line] for line in (*COLUMN_LINES, *ROW_LINES) for index in range(ARRAY_SIZE)} | {"VDD": "met1", "VSS": "met1"}


def all_texts(found, metal):
    shapes = found.top_cell().shapes(found.layer(*kit_layers(found)[f"{metal}.label"]))
    return [(shape.text_string, db.Point(shape.text_pos.x, shape.text_pos.y)) for shape in shapes.each(db.Shapes.STexts)]


def under(found, metal, point):
    """The merged shapes of a metal, over the whole hierarchy, that touch a point."""
    return region(found, metal).merged().interacting(db.Region(db.Box(point, point).enlarged(1)))


@pytest.fixture(params=list(LAYERS))
def drawn_array(project, request):
    (path, area), (array_path, array_area) = layout.drawings("p10t", request.param, project)
    print(f"drew {path.name} on {request.param}: {area:.3f} um2 and {array_path.name}: {array_area:.3f} um2")
    bitcell = read(path)
    return bitcell, region(bitcell, "boundary").bbox(), array_path, array_area, read(array_path)


def tracks(bitcell, metal):
    """The box of each labelled line of the bitcell on a metal."""
    return {name: under(bitcell, metal, point).bbox() for name, point in texts(bitcell, metal).items()}


def in_row(cell, track, row):
    """Bottom and top of a bitcell's track in a row of the array, where odd rows are mirrored."""
    if row % 2:
        edge = (row + 1) * cell.height()
        return edge - track.top, edge - track.bottom
    return row * cell.height() + track.bottom, row * cell.height() + track.top


def test_array_gds_tiles_the_bitcell_8_by_8(project, drawn_array):
    print("checking the array's top cell and its 64 instances, odd rows mirrored")
    _, cell, path, _, found = drawn_array
    assert path in [project / "build" / pdk / "gds" / "p10t_8x8.gds" for pdk in LAYERS]
    assert [top.name for top in found.top_cells()] == ["p10t_8x8"]
    instances = list(found.top_cell().each_inst())
    assert len(instances) == ARRAY_SIZE ** 2
    assert {instance.cell.name for instance in instances} == {"p10t_tile"}
    placed = sorted((instance.trans.disp.x, instance.trans.disp.y, instance.trans.is_mirror(), instance.trans.angle) for instance in instances)
    wanted = sorted((column * cell.width(), (row + row % 2) * cell.height(), bool(row % 2), 0)
                    for row in range(ARRAY_SIZE) for column in range(ARRAY_SIZE))
    assert placed == wanted


def test_array_bounding_box_is_8_cells_each_way(drawn_array):
    print("checking the array's bounding box and area against the bitcell's")
    _, cell, _, area, found = drawn_array
    assert found.top_cell().bbox() == db.Box(0, 0, ARRAY_SIZE * cell.width(), ARRAY_SIZE * cell.height())
    assert region(found, "boundary").merged().bbox() == found.top_cell().bbox()
    assert area == pytest.approx(ARRAY_SIZE ** 2 * cell.width() * cell.height() / 1e6)


@pytest.mark.parametrize("name", PINS_ARRAY)
def test_array_label_lies_on_metal_with_a_pin(drawn_array, name):
    print(f"checking the array label {name}")
    found = drawn_array[4]
    metal = PINS_ARRAY[name]
    points = [point for text, point in all_texts(found, metal) if text == name]
    assert points, f"no {name} label on {metal} in the top cell"
    pins = db.Region(found.top_cell().shapes(found.layer(*kit_layers(found)[f"{metal}.pin"])))
    for point in points:
        assert under(found, metal, point).count() == 1
        assert not pins.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()


def test_array_row_labels_sit_on_their_rows(drawn_array):
    print("checking that each row line's label lies on that row's track, which crosses the array")
    bitcell, cell, _, _, found = drawn_array
    labels = dict(all_texts(found, "met1"))
    for line, track in tracks(bitcell, "met1").items():
        if line in ("VDD", "VSS"):
            continue
        for row in range(ARRAY_SIZE):
            shape = under(found, "met1", labels[f"{line}{row}"]).bbox()
            assert (shape.bottom, shape.top) == in_row(cell, track, row), f"{line}{row}"
            assert (shape.left, shape.right) == (0, ARRAY_SIZE * cell.width()), f"{line}{row}"


def test_array_column_labels_sit_on_their_columns(drawn_array):
    print("checking that each column line's label lies on that column's track, which runs the array's height")
    bitcell, cell, _, _, found = drawn_array
    labels = dict(all_texts(found, "met2"))
    for line, track in tracks(bitcell, "met2").items():
        for column in range(ARRAY_SIZE):
            shape = under(found, "met2", labels[f"{line}{column}"]).bbox()
            assert (shape.left, shape.right) == (column * cell.width() + track.left, column * cell.width() + track.right), f"{line}{column}"
            assert (shape.bottom, shape.top) == (0, ARRAY_SIZE * cell.height()), f"{line}{column}"


def test_array_supplies_label_every_rail(drawn_array):
    print("checking that every VDD and VSS rail of the array carries its label")
    bitcell, cell, _, _, found = drawn_array
    metal = region(found, "met1").merged()
    for supply, pieces in (("VDD", ARRAY_SIZE), ("VSS", ARRAY_SIZE // 2 + 1)):
        track = tracks(bitcell, "met1")[supply]
        spans = [in_row(cell, track, row) for row in range(ARRAY_SIZE)]
        rails = metal.interacting(db.Region([db.Box(0, bottom, cell.width(), top) for bottom, top in spans]))
        labelled = metal.interacting(db.Region([db.Box(point, point).enlarged(1) for text, point in all_texts(found, "met1") if text == supply]))
        assert rails.count() == pieces, supply
        assert (rails ^ labelled).is_empty(), supply


def test_array_tile_is_the_bitcell_without_its_ports(drawn_array):
    print("checking that the bitcell keeps its labels and that the array's tile is it without its port labels and pins")
    bitcell, _, _, _, found = drawn_array
    assert [cell.name for cell in bitcell.each_cell()] == ["p10t"]
    assert sorted(texts(bitcell, "met1")) == sorted(name for name, metal in PINS.items() if metal == "met1")
    tile = found.cell("p10t_tile")
    for name, layer in kit_layers(found).items():
        if layer is None:
            continue
        theirs = db.Region(tile.shapes(found.layer(*layer)))
        ours = db.Region(bitcell.top_cell().shapes(bitcell.layer(*layer)))
        if name.endswith(".pin"):
            assert theirs.is_empty(), name
        else:
            assert (theirs ^ ours).is_empty(), name
    words = {metal: sorted(shape.text_string for shape in tile.shapes(found.layer(*kit_layers(found)[f"{metal}.label"])).each(db.Shapes.STexts))
             for metal in ("li", "met1", "met2")}
    assert words == {"li": ["Q", "QB"], "met1": [], "met2": []}


@pytest.mark.parametrize("cell", ["sram6t", "sram8t"])
def test_peers_draw_no_array(project, cell):
    print(f"checking that drawing {cell} writes its own GDS alone")
    drawn = layout.drawings(cell, "sky130A", project)
    assert [path.name for path, _ in drawn] == [f"{cell}.gds"]
    assert sorted(path.name for path in drawn[0][0].parent.iterdir()) == [f"{cell}.gds"]


def test_layout_on_a_kit_not_installed_stops_with_status_2(monkeypatch, tmp_path, capsys):
    print("checking scavolt layout p10t --pdk ihp-sg13g2 with PDK_ROOT at an empty folder")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["layout", "p10t", "--pdk", "ihp-sg13g2"]) == 2
    assert "the kit is not installed" in capsys.readouterr().err


@pytest.mark.parametrize("pdk, columns", [("sky130A", 2), ("ihp-sg13g2", 4)])
def test_supply_straps_run_down_the_cell_where_the_kit_asks(project, pdk, columns):
    print(f"checking the full-height column metal of the P10T on {pdk}")
    found = read(layout.draw("p10t", pdk, project)[0])
    boundary = region(found, "boundary").bbox()
    full = [box for box in (polygon.bbox() for polygon in region(found, "met2").merged().each())
            if (box.bottom, box.top) == (boundary.bottom, boundary.top)]
    assert len(full) == columns
    if columns == 4:
        rails = region(found, "met1").merged().interacting(region(found, "via"))
        named = {name for name, point in texts(found, "met1").items() if not rails.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()}
        assert {"VDD", "VSS"} <= named
