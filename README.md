# udal

udal is a library of counter and hit-logic cells for pixel read-out chips on IHP SG13G2. Its cells sit in the rows of the kit's sg13g2_stdcell library, abut its cells and route beside them, and they are designed for the least energy per count at 1.2 V.

Every cell is generated from one entry of the cell table, cells/table.toml, by the gate-design method of "Complementary MOS structures" (sections "From logic to electrical" and "From electrical to symbolic"). The N network is built from the cell's pull-down expression, the P network is its dual graph, one gate order that is an Euler trail of both networks lines up the gate columns, and the layout is drawn as two diffusion strips crossed by those columns.

## Building and testing

You need the tools of the machine's EDA set on your PATH: Magic 8.3, netgen, KLayout, ngspice, and the sign-off command `signoff`. `PDK_ROOT` must point at the folder that holds ihp-sg13g2 (`make` takes /opt/pdk when it is unset). The generator runs on Python 3.11 with networkx and the klayout module, and its tests use pytest.

| Command | What it does |
|---|---|
| `make` | builds every view of every cell into build/ |
| `make test` | runs the pytest tests, builds the library and runs `signoff run signoff/udal.toml`, then prints signoff/pending |
| `make views` | copies the views just built over the committed ones in cdl/, mag/ and lef/ |
| `make check` | runs the conduction check of every stage |
| `.ci/run` | what CI runs on a clean clone: sets up .venv, then `make test` |

`signoff` is a tool this project needs and does not contain. It judges DRC, LVS, extraction, LEF, abutment, originality, the models and the rebuilt views. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the library is not released while that list holds a row.

To look at one cell's networks and chosen order, run `python -m udal.cli show CELL` with `src` on `PYTHONPATH`. It prints one `name = value` per line:

```
stage0.n_vertices = 4
stage0.n_arcs = 5
stage0.gate_order = A2 A1 B1 C2 C1
stage0.conduction = pass
width_um = 3.36
```

## Cells

| Cell | Function | Size (um) | Status |
|---|---|---|---|
| ud_a2oa21oi_1 | Y = !(A1·A2 + B1·(C1+C2)) | 3.36 x 3.78 | drawn and signed off in drc, lvs, pex, lef, abutment, original and rebuilt; no Liberty or Verilog yet |

The remaining cells of the specification (ud_ha_1, ud_fa_1, ud_tffr_1, ud_ha_2, ud_hitlatch_1, ud_cntbit_2, ud_lfsrbit_1 and ud_cntro_1), the routed block and the energy bench are not built yet. Each has a row in signoff/pending.

ud_a2oa21oi_1 is the worked gate of "Complementary MOS structures" (section "Design of the PMOS network"). Yosys maps its function onto the kit cells sg13g2_a22oi_1 and sg13g2_or2_1, 19.92 um² together (`synth; abc -liberty` with the typical Liberty file), against 12.70 um² for the single complex gate.

## The cell table

Each `[[cell]]` entry gives the cell's name, its drive, its row height (`single` or `double`), its inputs and outputs, the stated function of every output and one or more stages. The stated function is used to check the stages and never to build them.

```toml
[[cell]]
name = "ud_a2oa21oi_1"
drive = 1
height = "single"
inputs = ["A1", "A2", "B1", "C1", "C2"]
outputs = ["Y"]
function = { Y = "!(A1&A2 | B1&(C1|C2))" }

[[cell.stage]]
output = "Y"
kind = "static"
pull_down = "A1&A2 | B1&(C1|C2)"
```

A pull-down expression uses `&` for devices in series, `|` for devices in parallel, parentheses and net names. The device widths of a drive are given once under `[drive.N]` as `n_width_um` and `p_width_um`. No kit rule value is written in the table.

A garbled expression, a net that the cell does not have, an empty expression, a missing kit file or an unknown kit name stops the build with a message that names the fault, before any view is written.

## How a cell is made

| Step | Module | Result |
|---|---|---|
| Kit rules and row template | `udal.kit` | rule values from the kit's KLayout rule deck settings, site and Metal1 pitch from its LEF, rail, tie, NWell and pSD edges measured on sg13g2_fill_1 with klayout.db |
| Parse | `udal.expression` | the pull-down expression as a series-parallel tree |
| Networks | `udal.network` | N network as a networkx MultiGraph; P network as the dual built on the series-parallel decomposition of the N graph |
| Conduction check | `udal.conduction` | all input vectors: exactly one network conducts; one device per distinct input in each network of a single-stage cell |
| Gate order | `udal.euler` | every common Euler trail with the fewest diffusion breaks, then the fewest contacts |
| Schematic | `udal.schematic` | build/cdl/CELL.cdl from the networks, with sg13_lv_nmos and sg13_lv_pmos |
| Stick layout | `udal.stick`, `udal.route` | gate and contact columns, Metal1 routed by negotiated congestion, columns compacted by the kit's spacing rules |
| Layout | `udal.magic`, `udal.template` | build/mag/CELL.tcl, run by Magic in batch, then the row template added by KLayout into build/gds/CELL.gds |
| Abstract | `udal.lef` | build/lef/CELL.lef, every Metal1 shape under its PIN or under OBS |

Each candidate gate order is routed several times (three adjacency weights and eight fixed routing orders) and the narrowest result is kept. Contacts get their Metal1 endcap (rule M1.c1) above or below where the column leaves room, and to the side where it does not, so that compaction pays for it in width.

## Row template

The generator reads these numbers from the kit on every build. They are given here so that you can check a layout by eye.

| Item | Value |
|---|---|
| Site | CoreSite, 0.48 x 3.78 um |
| Rails | Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 (VDD) |
| Ties | Activ 0.30 um tall under each rail, across the cell, contacted at each site centre |
| NWell | y = 1.75 to 4.17 um, 0.24 um beyond each side |
| pSD | y = 1.76 to 3.60 um and -0.18 to 0.18 um, 0.07 um beyond each side |
| Device rows | N diffusion from y = 0.48 um, P diffusion up to y = 3.30 um |
| Pins | Metal1, each with a segment at least 0.21 um wide and 0.29 um long for a Via1 landing |

Every layer is kept at least half its spacing rule from the cell's sides, and the P diffusion 0.11 um, so that the pSD that Magic grows stays inside the template.

## Repository

| Path | Contents |
|---|---|
| cells/table.toml | the cell table |
| src/udal/ | the generator |
| cdl/, mag/, lef/ | committed views; CI rebuilds them and signoff compares |
| signoff/udal.toml | the sign-off configuration; signoff/udal.limits.toml is the locked copy of the specification's limits |
| signoff/pending | what is not met or not built yet, with the reason |
| tests/ | pytest tests, tests/cases/ (inputs written for the tests), tests/faults/ (deliberate test bugs) |
| doc/design_review.rst | the failing cases found in review of the plan and what covers each |
| build/ | everything built; never committed |

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. A patch is never a switch in the generator.

| Fault | Patch | Caught by |
|---|---|---|
| dual_series | the dual keeps one P pair in series where it must be parallel | `make check` prints "conduction check fails" |
| euler_order | the P strip is drawn in the reverse of the common gate order | lvs |
| a2oa21oi_swap | the pin labels A1 and B1 trade places in ud_a2oa21oi_1 | lvs (its logic half waits for the Verilog model) |
