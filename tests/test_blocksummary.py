# Pixel counter flow summary

import json

import pytest

from udal import blocksummary

OWN_CELLS = {"sg13g2_lgcp_1": 1, "ud_tffr_1": 2, "sg13g2_buf_2": 1}
KIT_CELLS = {"sg13g2_dfrbpq_1": 2, "sg13g2_xor2_1": 1, "sg13g2_ebufn_2": 1}
FILLERS = {"sg13g2_fill_1": 3, "sg13g2_fill_8": 2}
METRICS = {"cells": 4, "cell_area": 100.5, "core_area": 250.0, "die_area": 900.0, "utilisation": 0.402}


def netlist(cells, name="pixel_counter"):
    lines = [f"module {name} (CLK,", "    COL);", " input CLK;", " inout COL;", "", " wire one;"]
    index = 0
    for master, count in cells.items():
        for _ in range(count):
            lines += [f" {master} cell_{index} (.A(CLK),", "    .Y(one));"]
            index += 1
    # An escaped instance name, as the flow writes for the read-out's drivers
    lines[-2] = lines[-2].replace(f"cell_{index - 1} ", f"\\readout/cell_{index - 1}  ")
    return "\n".join(lines + ["endmodule", ""])


def design_exchange(cells, fillers):
    components = [(master, f"cell_{index}") for index, master in
                  enumerate(master for master, count in cells.items() for _ in range(count))]
    components += [(master, f"FILLER_{index}") for index, master in
                   enumerate(master for master, count in fillers.items() for _ in range(count))]
    lines = ["VERSION 5.8 ;", "DESIGN pixel_counter ;", f"COMPONENTS {len(components)} ;"]
    lines += [f"    - {name} {master} + PLACED ( 0 0 ) N ;" for master, name in components]
    return "\n".join(lines + ["END COMPONENTS", "END DESIGN", ""])


def write_version(work, name, cells, metrics=None, time_text="seconds = 120\ncores = 2\n",
                  fillers=FILLERS):
    metrics = dict(METRICS, cells=sum(cells.values())) if metrics is None else metrics
    data = {blocksummary.METRICS[field]: value for field, value in metrics.items()}
    data["finish__design__instance__count__class:fill_cell"] = 150
    paths = {"metrics": blocksummary.metrics_path(work, name), "netlist": blocksummary.netlist_path(work, name),
             "time": blocksummary.time_path(work, name), "def": blocksummary.def_path(work, name)}
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    paths["metrics"].write_text(json.dumps(data))
    paths["netlist"].write_text(netlist(cells))
    paths["time"].write_text(time_text)
    paths["def"].write_text(design_exchange(cells, fillers))
    return paths


def write_both(work):
    return write_version(work, "own", OWN_CELLS), write_version(work, "kit", KIT_CELLS)


def summarise_fails(work, words):
    with pytest.raises(blocksummary.SummaryError, match=words):
        for name in blocksummary.VERSIONS:
            blocksummary.load(work, name)


def test_summary_of_both_versions(tmp_path, capsys):
    write_both(tmp_path)
    out = tmp_path / "summary.txt"
    assert blocksummary.main(["--work", str(tmp_path), "--out", str(out)]) == 0
    print(capsys.readouterr().out)
    text = out.read_text()
    assert "| own | 120 | 2 | 4 | 100.5 | 250.0 | 900.0 | 40.2% |" in text
    assert "| kit | 120 | 2 | 4 | 100.5 | 250.0 | 900.0 | 40.2% |" in text
    assert "own cells: 1 sg13g2_buf_2, 1 sg13g2_lgcp_1, 2 ud_tffr_1" in text
    assert "kit cells: 2 sg13g2_dfrbpq_1, 1 sg13g2_ebufn_2, 1 sg13g2_xor2_1" in text
    assert "own fill cells, from the final DEF: 3 sg13g2_fill_1, 2 sg13g2_fill_8" in text


def test_escaped_instance_counts(tmp_path):
    write_both(tmp_path)
    masters = blocksummary.read_masters(blocksummary.netlist_path(tmp_path, "kit"))
    assert masters == KIT_CELLS


def test_utilisation_limit(tmp_path):
    write_version(tmp_path, "own", OWN_CELLS, dict(METRICS, cells=4, utilisation=1.0))
    assert blocksummary.load(tmp_path, "own").utilisation == 1.0
    write_version(tmp_path, "own", OWN_CELLS, dict(METRICS, cells=4, utilisation=1.001))
    with pytest.raises(blocksummary.SummaryError, match="above 1"):
        blocksummary.load(tmp_path, "own")


@pytest.mark.parametrize("field", ["cell_area", "core_area", "die_area", "utilisation"])
def test_area_must_be_above_zero(tmp_path, field):
    write_version(tmp_path, "own", OWN_CELLS, dict(METRICS, cells=4, **{field: 0}))
    with pytest.raises(blocksummary.SummaryError, match="must be above 0"):
        blocksummary.load(tmp_path, "own")


def test_core_larger_than_die_fails(tmp_path):
    write_version(tmp_path, "own", OWN_CELLS, dict(METRICS, cells=4, core_area=900.0, die_area=900.0))
    assert blocksummary.load(tmp_path, "own").core_area == 900.0
    write_version(tmp_path, "own", OWN_CELLS, dict(METRICS, cells=4, core_area=900.1, die_area=900.0))
    with pytest.raises(blocksummary.SummaryError, match="exceeds die area"):
        blocksummary.load(tmp_path, "own")


@pytest.mark.parametrize("count", [3, 5])
def test_cell_count_must_match_netlist(tmp_path, count):
    write_version(tmp_path, "own", OWN_CELLS, dict(METRICS, cells=count))
    with pytest.raises(blocksummary.SummaryError, match=f"count {count} standard cells and the final netlist 4"):
        blocksummary.load(tmp_path, "own")


def test_kit_version_with_udal_cell_fails(tmp_path):
    write_version(tmp_path, "kit", dict(KIT_CELLS, ud_ha_1=1))
    with pytest.raises(blocksummary.SummaryError, match="kit-only version holds ud_ha_1"):
        blocksummary.load(tmp_path, "kit")


def test_kit_version_with_clock_gate_fails(tmp_path):
    write_version(tmp_path, "kit", dict(KIT_CELLS, sg13g2_lgcp_1=1))
    with pytest.raises(blocksummary.SummaryError, match="kit-only version holds sg13g2_lgcp_1"):
        blocksummary.load(tmp_path, "kit")


def test_own_version_without_clock_gate_fails(tmp_path):
    cells = {master: count for master, count in OWN_CELLS.items() if master != "sg13g2_lgcp_1"}
    write_version(tmp_path, "own", cells)
    with pytest.raises(blocksummary.SummaryError, match="sg13g2_lgcp_1 is missing"):
        blocksummary.load(tmp_path, "own")


@pytest.mark.parametrize("missing", ["metrics", "netlist", "time", "def"])
def test_missing_input_fails(tmp_path, missing):
    paths, _ = write_both(tmp_path)
    paths[missing].unlink()
    summarise_fails(tmp_path, "unreadable")


def test_garbled_metrics_fail(tmp_path):
    paths, _ = write_both(tmp_path)
    paths["metrics"].write_text('{"finish__design__die__area": 900.0,')
    summarise_fails(tmp_path, "not JSON")
    paths["metrics"].write_text("[1, 2]")
    summarise_fails(tmp_path, "not a JSON object")


def test_missing_metric_fails(tmp_path):
    paths, _ = write_both(tmp_path)
    data = json.loads(paths["metrics"].read_text())
    del data[blocksummary.METRICS["die_area"]]
    paths["metrics"].write_text(json.dumps(data))
    summarise_fails(tmp_path, "no finish__design__die__area")


@pytest.mark.parametrize("value", ["8285.5", True, None, "NaN"])
def test_metric_that_is_no_number_fails(tmp_path, value):
    paths, _ = write_both(tmp_path)
    text = paths["metrics"].read_text().replace("900.0", "NaN" if value == "NaN" else json.dumps(value))
    paths["metrics"].write_text(text)
    summarise_fails(tmp_path, "is not a number")


@pytest.mark.parametrize("cells", [0, 4.5])
def test_cell_count_must_be_whole_and_positive(tmp_path, cells):
    write_version(tmp_path, "own", OWN_CELLS, dict(METRICS, cells=cells))
    with pytest.raises(blocksummary.SummaryError, match="whole number of at least 1"):
        blocksummary.load(tmp_path, "own")


def test_netlist_without_instances_fails(tmp_path):
    paths, _ = write_both(tmp_path)
    paths["netlist"].write_text("module pixel_counter_own (CLK);\n input CLK;\nendmodule\n")
    summarise_fails(tmp_path, "no cell instance")


@pytest.mark.parametrize("text, words", [
    ("seconds = 120\n", "no cores"),
    ("cores = 2\n", "no seconds"),
    ("seconds = 120\ncores = 2\nseconds = 130\n", "unexpected line"),
    ("seconds = 12.5\ncores = 2\n", "unexpected line"),
    ("seconds = 120\ncores = 2\nminutes = 2\n", "unexpected line"),
    ("seconds = 120\ncores = 0\n", "at least 1"),
    ("", "no seconds, cores"),
])
def test_garbled_flow_time_fails(tmp_path, text, words):
    write_version(tmp_path, "own", OWN_CELLS, time_text=text)
    with pytest.raises(blocksummary.SummaryError, match=words):
        blocksummary.load(tmp_path, "own")


def test_failure_writes_no_summary(tmp_path, capsys):
    paths, _ = write_both(tmp_path)
    paths["netlist"].unlink()
    out = tmp_path / "summary.txt"
    assert blocksummary.main(["--work", str(tmp_path), "--out", str(out)]) == 1
    assert "error: netlist unreadable" in capsys.readouterr().err
    assert not out.exists()


# Physical-only cells of the final DEF

@pytest.mark.parametrize("name", ["own", "kit"])
def test_decap_cell_fails(tmp_path, name):
    write_version(tmp_path, name, OWN_CELLS if name == "own" else KIT_CELLS,
                  fillers=dict(FILLERS, sg13g2_decap_4=1))
    with pytest.raises(blocksummary.SummaryError, match="sg13g2_decap_4"):
        blocksummary.load(tmp_path, name)


def test_version_without_fill_cells_passes(tmp_path):
    write_version(tmp_path, "own", OWN_CELLS, fillers={})
    assert not blocksummary.load(tmp_path, "own").fillers


def test_component_count_that_disagrees_fails(tmp_path):
    paths = write_version(tmp_path, "own", OWN_CELLS)
    text = paths["def"].read_text()
    paths["def"].write_text(text.replace("COMPONENTS 9 ;", "COMPONENTS 10 ;"))
    with pytest.raises(blocksummary.SummaryError, match="states 10 components and lists 9"):
        blocksummary.load(tmp_path, "own")


def test_components_without_end_fail(tmp_path):
    paths = write_version(tmp_path, "own", OWN_CELLS)
    paths["def"].write_text(paths["def"].read_text().replace("END COMPONENTS", ""))
    with pytest.raises(blocksummary.SummaryError, match="no END"):
        blocksummary.load(tmp_path, "own")


def test_def_missing_a_netlist_cell_fails(tmp_path):
    paths = write_version(tmp_path, "own", OWN_CELLS)
    lines = [line for line in paths["def"].read_text().splitlines() if "sg13g2_lgcp_1" not in line]
    paths["def"].write_text("\n".join(lines).replace("COMPONENTS 9 ;", "COMPONENTS 8 ;"))
    with pytest.raises(blocksummary.SummaryError, match="lacks cells of the netlist: sg13g2_lgcp_1"):
        blocksummary.load(tmp_path, "own")
