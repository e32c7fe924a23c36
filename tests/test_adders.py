# Half and full adder stages, placement and wiring checks

from types import SimpleNamespace

import networkx as nx
import pytest

from udal import conduction, datasheet, expression, network, place, rows, schematic, stick, table

SUPPLIES = {"VSS", "VDD"}


@pytest.fixture(scope="module")
def adder(cells):
    return cells["ud_fa_1"]


@pytest.fixture(scope="module")
def half_adder(cells):
    return cells["ud_ha_1"]


def stage(cell, output):
    (found,) = [stage for stage in cell.stages if stage.output == output]
    return found


def longest_path(net):
    """Most devices on one path from the output to the supply."""
    paths = nx.all_simple_edge_paths(net.graph, net.output, net.supply)
    return max(len(path) for path in paths)


def test_full_adder_has_28_transistors(adder, kit):
    count = sum(stage.n.graph.number_of_edges() + stage.p.graph.number_of_edges() for stage in adder.stages)
    devices = [line for line in schematic.write(adder, kit).splitlines() if line.startswith("M")]
    print("networks", count, "CDL devices", len(devices))
    assert count == len(devices) == 28


def test_carry_networks_share_one_structure(adder):
    carry = stage(adder, "CO_N")
    from_ground = network.reverse(network.decompose(carry.n))
    from_supply = network.decompose(carry.p)
    print("N from VSS", from_ground, "P from VDD", from_supply)
    assert str(from_ground) == str(from_supply)

    # Match supply to supply and output to output, device for device
    def role(net):
        return lambda node: "supply" if node == net.supply else "output" if node == net.output else "inner"

    for net in (carry.n, carry.p):
        nx.set_node_attributes(net.graph, {node: role(net)(node) for node in net.graph}, "role")
    assert nx.is_isomorphic(carry.n.graph, carry.p.graph, node_match=lambda a, b: a["role"] == b["role"],
                            edge_match=lambda a, b: sorted(d["gate"] for d in a.values())
                            == sorted(d["gate"] for d in b.values()))


def test_carry_paths_cross_at_most_two_devices(adder):
    carry = stage(adder, "CO_N")
    longest = {net.kind: longest_path(net) for net in (carry.n, carry.p)}
    print("longest path", longest)
    assert longest == {"n": 2, "p": 2}

    # The plain dual of the same pull-down has the notes' path of three devices
    dual = network.p_network(carry.n)
    print("dual", network.decompose(dual), "longest", longest_path(dual))
    assert longest_path(dual) == 3


def test_full_adder_stages_conduct_for_every_vector(adder):
    results = {result.stage: result for result in table.check(adder)}
    for name, result in results.items():
        print(name, result.vectors, "vectors", result.failures)
    assert all(result.passed for result in results.values())
    assert results["cell"].vectors == 8
    assert results["CO_N"].vectors == 8 and results["S_N"].vectors == 16


def test_wrong_stated_sum_fails_every_vector(root):
    (cell,) = table.load(root / "tests" / "cases" / "fa_wrong_sum.toml").values()
    whole = table.check(cell)[-1]
    print(whole.failures[:2])
    assert whole.stage == "cell" and len(whole.failures) == 8
    assert all("output S" in failure for failure in whole.failures)


def test_mirror_check_passes_the_sum_and_refuses_a_nand():
    names = {"A", "B", "CI", "CO_N"}
    tree = expression.parse("A&B&CI | CO_N&(A|B|CI)", known=names)
    n = network.n_network(tree, "S_N")
    result = conduction.check_stage("S_N", n, network.mirror_network(n), ["A", "B", "CI", "CO_N"], mirror=True)
    assert result.passed and result.vectors == 16
    n = network.n_network(expression.parse("A&B", known=names), "Y")
    refused = conduction.check_stage("Y", n, network.mirror_network(n), ["A", "B"], mirror=True)
    print(refused.failures)
    assert any("not self-dual" in failure for failure in refused.failures)


def segment(stage_index, n_nets, p_nets, gates):
    return place.Segment(((tuple(n_nets), tuple(p_nets), tuple(gates)),), stage_index)


def test_stages_share_a_column_only_at_both_supplies(half_adder):
    left = segment(0, ["CO_N", "s0_n1", "VSS"], ["CO_N", "VDD", "VDD"], ["A", "B"])
    right = segment(1, ["VSS", "s1_n1", "S_N"], ["VDD", "s1_p1", "S_N"], ["CO_N", "A"])
    assert place.shares(half_adder, left, right)
    assert not place.shares(half_adder, right, left)
    half_p = segment(1, ["VSS", "s1_n1", "S_N"], ["S_N", "s1_p1", "VDD"], ["CO_N", "A"])
    assert not place.shares(half_adder, left, half_p)
    columns = place.make_columns(half_adder, [left, right])
    print([(column.kind, column.n_net or column.gate, column.piece) for column in columns])
    assert len(columns) == 9 and {column.piece for column in columns} == {0}


def test_unequal_widths_never_share(half_adder):
    left = segment(0, ["CO_N", "VSS"], ["CO_N", "VDD"], ["A"])
    right = segment(1, ["VSS", "S_N"], ["VDD", "S_N"], ["B"])
    half_adder.stages[1].n_factor = 0.5
    try:
        assert not place.shares(half_adder, left, right)
    finally:
        half_adder.stages[1].n_factor = 1.0
    assert place.shares(half_adder, left, right)


def test_half_adder_is_wired_without_metal2(half_adder, kit):
    layout = stick.draw(half_adder, kit)
    print("width", layout.width, "placement", [segment.gates for segment in layout.placement])
    assert layout.metal2_nets == []
    assert datasheet.breaks(layout) <= 1


def test_metal2_rows_keep_the_metal2_pitch(kit):
    rules = rows.Rules(kit)
    pitch = rules.metal2_width + rules.metal2_space
    ladder = SimpleNamespace(y=[0, pitch - 5, pitch, 2 * pitch, 2 * pitch + 5])
    chosen = rows.metal2_rows(rules, ladder)
    print("pitch", pitch, "rows", chosen)
    assert chosen == [0, 2, 3]


@pytest.mark.parametrize("layer, least_name", [("m1", "metal1_area"), ("m2", "metal2_area")])
def test_small_islands_just_past_the_least_area(kit, layer, least_name):
    rules = rows.Rules(kit)
    least = getattr(rules, least_name)
    height = 200
    wide = -(-least // height)
    at_limit = SimpleNamespace(boxes=[rows.Box(layer, 0, 0, wide, height, "A")])
    short = SimpleNamespace(boxes=[rows.Box(layer, 0, 0, wide - 5, height, "A")])
    print(layer, "least", least, "nm2, boxes", wide * height, (wide - 5) * height)
    assert stick.small_islands(at_limit, rules) == []
    assert [found[0] for found in stick.small_islands(short, rules)] == [layer]


def gate_row(*gates):
    columns = []
    for gate in gates:
        columns.append(SimpleNamespace(kind="region", gate=None))
        columns.append(SimpleNamespace(kind="gate", gate=gate))
    return SimpleNamespace(columns=columns)


def test_interleaved_gate_nets():
    assert datasheet.interleaved(gate_row("A", "B", "C", "A", "B", "C")) == ["A", "B", "C"]
    assert datasheet.interleaved(gate_row("C", "B", "A", "A", "B", "C")) == []
    assert datasheet.interleaved(gate_row("A", "B", "A", "B")) == []
    assert datasheet.interleaved(gate_row("Y", "X", "Y", "X", "Z", "X", "Z")) == []


def test_sizing_factors_are_drawn(root, kit):
    (cell,) = table.load(root / "tests" / "cases" / "ha_narrow.toml").values()
    layout = stick.draw(cell, kit)
    widths = {index: cell.device_widths(stage, kit.grid) for index, stage in enumerate(cell.stages)}
    print("widths", widths)
    assert widths[0] == widths[1] == (370, 560) and widths[2] == (740, 1120)
    stage_of_piece = {column.piece: column.stage for column in layout.columns}
    for box in layout.boxes:
        if box.layer in ("ndiff", "pdiff"):
            n_width, p_width = widths[stage_of_piece[int(box.owner.split(":")[1])]]
            assert box.y1 - box.y0 == (n_width if box.layer == "ndiff" else p_width), box
    strips = [box for box in layout.boxes if box.layer in ("ndiff", "pdiff")]
    for contact in (box for box in layout.boxes if box.layer in ("ndc", "pdc")):
        strip = "ndiff" if contact.layer == "ndc" else "pdiff"
        assert any(box.layer == strip and box.x0 <= contact.x0 and contact.x1 <= box.x1 and
                   box.y0 <= contact.y0 and contact.y1 <= box.y1 for box in strips), contact
    devices = [line for line in schematic.write(cell, kit).splitlines() if line.startswith("M")]
    assert sum("w=370.00n" in line for line in devices) == 5 and sum("w=560.00n" in line for line in devices) == 5


def test_wire_row_fills_a_gap_of_two_pitches(kit):
    rules = rows.Rules(kit)
    template = kit.template
    pitch = max(rules.landing, rules.contact_half + rules.metal1_width // 2) + rules.metal1_space
    made = rows.make_rows(rules, template, 500, 740)
    contacted = set(made.n + made.mid + made.p)
    wires = [index for index in range(len(made.y)) if index not in contacted]
    steps = [high - low for low, high in zip(made.y, made.y[1:])]
    print("rows", made.y, "wire rows", wires, "steps", steps)
    assert wires == [made.mid[-1] + 1]
    assert made.y[wires[0]] - made.y[made.mid[-1]] == pitch
    assert made.y[made.p[0]] - made.y[wires[0]] >= pitch
    assert min(steps) >= pitch


def test_wire_rows_just_past_and_short_of_two_pitches():
    pitch = 390
    print("gaps of", 2 * pitch, "and", 2 * pitch - 5, "nm, then three pitches")
    assert rows.with_wire_rows([0, 2 * pitch], pitch) == [0, pitch, 2 * pitch]
    assert rows.with_wire_rows([0, 2 * pitch - 5], pitch) == [0, 2 * pitch - 5]
    assert rows.with_wire_rows([0, 3 * pitch + 5, 4 * pitch], pitch) == [0, pitch, 2 * pitch, 3 * pitch + 5,
                                                                        4 * pitch]


def lef_rectangles(text):
    """Metal1 rectangles of each signal pin and the Via1 rectangles under OBS, from LEF text."""
    pins, vias = {}, []
    owner, layer = None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = words[1] if words[1] not in ("VDD", "VSS") else None
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["END"] and len(words) == 2 and words[1] != "LIBRARY":
            owner = None if owner != "OBS" else owner
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and owner:
            box = tuple(float(word) for word in words[1:5])
            if owner == "OBS" and layer == "Via1":
                vias.append(box)
            elif owner != "OBS" and layer == "Metal1":
                pins.setdefault(owner, []).append(box)
    return pins, vias


def vias_on_pins(text):
    pins, vias = lef_rectangles(text)
    return sorted((name, via) for name, boxes in pins.items() for box in boxes for via in vias
                  if via[0] < box[2] and box[0] < via[2] and via[1] < box[3] and box[1] < via[3])


def test_pins_never_take_metal2(root, cells):
    cell = cells["ud_tffr_1"]
    path = root / "build" / "lef" / f"{cell.name}.lef"
    text = path.read_text()
    pins, vias = lef_rectangles(text)
    print(f"{path}: pins {sorted(pins)}, {len(vias)} Via1 shapes under OBS")
    assert sorted(pins) == sorted(cell.inputs + cell.outputs)
    assert vias
    assert vias_on_pins(text) == []

    # A Via1 moved onto a piece of RESET_B is found
    x0, y0, x1, y1 = pins["RESET_B"][0]
    moved = text.replace("      RECT " + " ".join(f"{value:g}" for value in vias[0]) + " ;",
                         f"      RECT {x0:g} {y0:g} {min(x1, x0 + 0.19):g} {min(y1, y0 + 0.19):g} ;", 1)
    assert moved != text
    assert [name for name, _ in vias_on_pins(moved)] == ["RESET_B"]
