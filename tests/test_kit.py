# Kit reader

import pytest

from udal import kit as kit_module
from udal.kit import KitError


def test_rail_width_gds_equals_lef(kit):
    _, _, _, body = kit_module.read_cell_lef(kit.files["cell_lef"], kit_module.TEMPLATE_CELL)
    lef_half = kit_module.rail_half_width_lef(body, "VSS", kit.files["cell_lef"], 0)
    measured = kit_module.measure_gds(kit.files["cell_gds"], kit.layers, kit_module.TEMPLATE_CELL,
                                      kit.template.height)
    print("rail", 2 * lef_half, "nm in the LEF,", 2 * measured["rail_half"], "nm in the GDS")
    assert measured["rail_half"] == lef_half == kit.template.rail_half


def test_well_and_implant_edges_agree_on_two_widths(kit):
    first = kit_module.measure_gds(kit.files["cell_gds"], kit.layers, kit_module.TEMPLATE_CELL,
                                   kit.template.height)
    second = kit_module.measure_gds(kit.files["cell_gds"], kit.layers, kit_module.CHECK_CELL,
                                    kit.template.height)
    assert first["width"] != second["width"]
    for key in ("nwell_bottom", "nwell_top", "nwell_overhang", "nwell_overhang_right", "psd_bottom",
                "psd_top", "psd_tie_half", "psd_tie_bottom", "psd_overhang", "psd_overhang_right"):
        print(key, first[key], second[key])
        assert first[key] == second[key], key
    assert first["nwell_overhang"] == first["nwell_overhang_right"]
    assert first["psd_overhang"] == first["psd_overhang_right"]


def test_rules_are_read_not_typed(kit):
    assert kit.rule("M1_b") == round(kit.rules["M1_b"] * 1000)
    assert kit.template.site_width > 0 and kit.template.height > 0


def test_unknown_kit_name_fails():
    with pytest.raises(KitError, match="no process kit named 'nokit'"):
        kit_module.load("nokit")


def test_missing_kit_file_fails(tmp_path, kit):
    fake_kit(tmp_path, kit, skip=(kit_module.RULES_JSON,))
    with pytest.raises(KitError, match="kit file missing: .*sg13g2_tech_default.json"):
        kit_module.load(kit.name, pdk_root=str(tmp_path))


def test_missing_rule_key_fails(kit):
    with pytest.raises(KitError, match="rule Nonexistent_rule is missing"):
        kit.rule("Nonexistent_rule")


def fake_kit(tmp_path, kit, skip=(), replace=None):
    """A kit folder of links to the real files, less or with some of them."""
    fake = tmp_path / kit.name
    for relative in (kit_module.RULES_JSON, kit_module.RULE_DECK, kit_module.LAYER_PROPERTIES,
                     kit_module.TECH_LEF, kit_module.CELL_LEF, kit_module.CELL_GDS):
        if relative in skip:
            continue
        target = fake / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if replace and relative in replace:
            target.write_text(replace[relative])
        else:
            target.symlink_to(kit.root / relative)
    return fake


def test_garbled_rules_file_fails(tmp_path, kit):
    fake_kit(tmp_path, kit, replace={kit_module.RULES_JSON: '{"drc_rules": {"M1_b": 0.18,'})
    with pytest.raises(KitError, match="is not valid JSON"):
        kit_module.load(kit.name, pdk_root=str(tmp_path))


def test_missing_site_in_lef_fails(tmp_path, kit):
    fake_kit(tmp_path, kit, replace={kit_module.CELL_LEF: "VERSION 5.7 ;\nEND LIBRARY\n"})
    with pytest.raises(KitError, match="no CORE site"):
        kit_module.load(kit.name, pdk_root=str(tmp_path))
