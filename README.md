# udal

udal is a library of counter and hit-logic cells for pixel read-out chips on IHP SG13G2. Its cells sit in the rows of the kit's sg13g2_stdcell library, abut its cells and route beside them, and they are designed for the least energy per count at 1.2 V.

Every cell is generated from one entry of the cell table, cells/table.toml, by the gate-design method of "Complementary MOS structures" (sections "From logic to electrical" and "From electrical to symbolic"). A cell is one or more stages. The N network of a stage is built from its pull-down expression, the P network is its dual graph (or, in a mirror stage, the N network reflected about the output), one gate order that is an Euler trail of both networks lines up the gate columns, and the layout is drawn as two diffusion strips crossed by those columns, stage beside stage.

## Building and testing

Two commands do everything, set-up included:

```
make          # build the library and its models
make test     # build, test and sign off
```

On first use `make` creates the Python environment .venv with `python3.11 -m venv` and installs the project with its test extras from PyPI into it, and later runs reuse it. To use another interpreter, give `PYTHON=path/to/python` (it must have the project's dependencies) or `BASE_PYTHON=path/to/python3.11` (for the environment).

What the project cannot install for you must be on your PATH: Python 3.11 as `python3.11`, Magic 8.3, netgen, KLayout, ngspice 45, Yosys, Icarus Verilog, OpenROAD, and the sign-off command `signoff`. `PDK_ROOT` must point at the folder that holds ihp-sg13g2 (`make` takes /opt/pdk when it is unset), and `FLOW_HOME` at the flow folder of OpenROAD-flow-scripts, whose platform ihp-sg13g2 the pin access check places cells in and the block is routed on (/opt/orfs/flow when it is unset).

| Command | What it does |
|---|---|
| `make` | builds every view of every cell into build/ and the area report against the kit's cells, then characterises the cells (`make models`); `make library CELLS="ud_ha_1"` builds only the cells named |
| `make models` | extracts the cells with `signoff extract`, characterises them at both corners, and writes build/lib/, build/verilog/ and the datasheets |
| `make pinaccess` | places each cell alone at every offset to the Metal2 tracks and asks OpenROAD's detailed router for the access points of its signal pins (see "Pin access" below); `make pinaccess CELLS="ud_ha_1"` judges only the cells named |
| `make test` | builds the library, checks its pin access, builds the models, routes the block and runs its gate-level test, runs the pytest tests and then `signoff run signoff/udal.toml`, and prints signoff/pending |
| `make block` | places and routes both versions of the pixel counter with OpenROAD through the flow in `FLOW_HOME`, side by side, each with `NUM_CORES` threads (by default what `nproc` gives), writes their SDF and build/block/summary.txt (see doc/block.md), and extracts both with Magic for the energy bench (see doc/energy.md) |
| `make views` | copies the views just built over the committed ones in cdl/, mag/, lef/, lib/, verilog/ and doc/datasheets/, and the area report over doc/kit_comparison.md |
| `make check` | runs the conduction check of every stage |
| `make blocktest` | runs both routed netlists of the pixel counter against its RTL in Icarus Verilog, each with its typical and its slow SDF (see "Block test" below); `BLOCK_OWN_NETLIST`, `BLOCK_OWN_SDF`, `BLOCK_OWN_SLOW_SDF`, `BLOCK_KIT_NETLIST`, `BLOCK_KIT_SDF` and `BLOCK_KIT_SLOW_SDF` name other files |
| `make kitcells` | extracts the kit cells of both routed netlists with `signoff extract`, characterises them at typ_1p20V_25C with the project's characteriser, without constraint tables, and writes build/energy/lib/typ_1p20V_25C/CELL.lib |
| `make estimate` | compares the energy bench's typical figures from the last signoff run with OpenSTA's power report on both routed netlists, with the activity of a gate-level run of the same stimulus and the project's Liberty of every cell (see doc/energy.md, section "Second estimate"); it needs OpenSTA's `sta` on your PATH, and `make test` does not run it |
| `.ci/run` | what CI runs on a clean clone: checks for the tools above on a plain PATH, then runs `make test` with that PATH and an empty HOME |

`signoff` is a tool this project needs and does not contain. It judges DRC, LVS, extraction, LEF, abutment, originality, the Liberty and Verilog models against fresh ngspice runs, and the rebuilt views. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the library is not released while that list holds a row.

To look at one cell's networks and chosen order, run `.venv/bin/python -m udal.cli show CELL` with `src` on `PYTHONPATH`. It prints one `name = value` per line:

```
stage0.n_vertices = 4
stage0.n_arcs = 5
stage0.gate_order = A2 A1 B1 C2 C1
stage0.conduction = pass
cell.function = pass
placement = A2 A1 B1 C2 C1
metal2_nets = none
width_um = 3.36
```

## Cells

| Cell | Function | Transistors | Size (um) | Status |
|---|---|---|---|---|
| ud_a2oa21oi_1 | Y = !(A1·A2 + B1·(C1+C2)) | 10 | 3.36 x 3.78 | drawn and characterised; signed off in drc, lvs, pex, lef, abutment, original, logic, liberty, arcs, rebuilt and routed; every pin reachable at all 28 placements of `make pinaccess` |
| ud_ha_1 | CO = A·B, S = A⊕B | 14 | 5.28 x 3.78 | as ud_a2oa21oi_1 |
| ud_fa_1 | CO = maj(A, B, CI), S = A⊕B⊕CI | 28 | 10.08 x 3.78 | as ud_a2oa21oi_1; CO_N and S_N are wired partly on Metal2 |
| ud_tffr_1 | Q toggles on a rising CLK edge when T = 1; RESET_B low clears Q | 42 | 18.72 x 3.78 | drawn and characterised; signed off in drc, lvs, pex, lef, abutment, original, rebuilt, routed, logic, liberty and its toggle, idle-energy and minimum-pulse benches, and in arcs but for the CLK energy item at slow_1p08V_125C under signoff/pending; every pin reachable at all 28 placements; six inner nets are wired partly on Metal2, and no pin is |

Every cell has Liberty at typ_1p20V_25C and slow_1p08V_125C in lib/CORNER/CELL.lib and a Verilog model with path delays in verilog/CELL.v; ud_tffr_1's model adds timing checks. The four cells are placed and routed beside the kit's cells in the pixel counter block (doc/block.md), whose routed GDS signoff's routed check judges in DRC and LVS. Both versions of the block are extracted and compared in the energy bench (doc/energy.md). The remaining cells of the specification (ud_ha_2, ud_hitlatch_1, ud_cntbit_2, ud_lfsrbit_1 and ud_cntro_1) are not built yet. Each has a row in signoff/pending.

Each cell has a datasheet in doc/datasheets/ that gives its pins, its stages with their gate orders, its size, its wiring, and its delay, slew, input capacitance, energy per transition and leakage at both corners, read from its Liberty files. doc/kit_comparison.md compares each cell's area with the kit cells that Yosys maps its function onto, and names the Yosys command.

ud_a2oa21oi_1 is the worked gate of "Complementary MOS structures" (section "Design of the PMOS network").

ud_ha_1 is built from complex gates and output inverters. CO_N = !(A·B) and S_N = !((A+B)·CO_N) are static stages, and two inverters drive CO and S.

ud_fa_1 is the mirror full adder of "Complementary MOS structures" (section "A complete example"). The carry stage CO_N pulls down through A·B + CI·(A+B), and its P network has the same series-parallel structure reflected about the output, so that no path from CO_N to a supply crosses more than two devices (the notes' symmetric carry network, in the part of section "A complete example" that computes CO). The sum stage S_N pulls down through A·B·CI + CO_N·(A+B+CI), which is self-dual in A, B, CI and CO_N, so it is a mirror stage too. Two inverters drive CO and S. The carry and sum stages share one diffusion strip, as in the notes' Euler path. A, B and CI each drive gates in both stages, and along the contact row their poly contacts alternate with those of CO_N. One metal layer can join at most two nets that alternate pairwise, one on each side of the row, so two inner nets (CO_N and S_N) run partly on Metal2 inside the cell, while the pins stay on Metal1 and poly.

ud_tffr_1 holds T in a latch that is transparent while CLK is low, and the latched T (EN) gates the internal clock, GCLKB = !(CLK·EN). Q therefore toggles only on a rising CLK edge with T = 1, and an idle cycle moves no node but the latch's clocked gates. The master is a clocked inverter with a keeper, the slave is a transmission gate with a clocked keeper, and RESET_B enters the master's NAND and the slave keeper. The master and the slave keeper read the inner node QI, which a small inverter makes from the slave node SB, and a separate output inverter drives Q. A load on Q therefore slows no node of the storage loop. The cell before this repair, whose master and keeper read Q itself, lost every toggle of a minimum-width CLK high pulse at 0.3 pF, a load its Liberty allowed, in the bench tffr_pulse, which holds the cell to its Liberty's minimum CLK widths, in single pulses and in back-to-back trains, at the largest and smallest loads.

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

A pull-down expression uses `&` for devices in series, `|` for devices in parallel, parentheses and net names. A stage may name the outputs of the stages above it, so a cell of several stages is written top down, as ud_fa_1 is:

```toml
[[cell.stage]]
output = "CO_N"
kind = "mirror"
pull_down = "A&B | CI&(A|B)"

[[cell.stage]]
output = "S_N"
kind = "mirror"
pull_down = "A&B&CI | CO_N&(A|B|CI)"

[[cell.stage]]
output = "CO"
kind = "static"
pull_down = "CO_N"
```

| Stage kind | P network | Accepted when |
|---|---|---|
| static | the dual graph of the N network | exactly one network conducts for every input vector |
| mirror | the N network reflected about the output, so that the device next to VSS in N sits next to VDD in P | as static, and the check proves the pull-down function self-dual; any other function is refused |
| clocked | the dual of the pull-down expression in series with a device on `enable_b`, while N holds the expression in series with a device on `enable`; both enable devices sit next to the output | over every input vector and both levels of `enable`, with `enable_b` its complement: exactly one network conducts when enabled, and neither when disabled |
| transmission | one P device on `enable_b` beside one N device on `enable`, both from `input` to the output | the two devices are on or off together |

A clocked or transmission stage declares its pair with `enable` (the gate of its N devices) and `enable_b` (the gate of its P devices). The Euler search takes the two as one label, so that the pair is one column, to be drawn as one poly column cut between the strips. A pair need only be complementary while the stage is meant to work. The latch of ud_tffr_1 pairs CLK with the gated clock GCLKB, which equals CLK inverted only while the latched T is 1, and the cell walk below checks the rest.

A sequential cell states its stored bit apart from its stages, and the functions of its outputs name that bit:

```toml
state = { name = "IQ", clocked_on = "CLK", next_state = "T&!IQ | !T&IQ", clear = "!RESET_B" }
function = { Q = "IQ" }
```

Its stages may then name any net the cell makes, in any order. Several stages may drive one net, as a latch's input stage and its keeper do. Instead of the combinational walk, the cell is walked at switch level through every single-input change from every input vector, starting from the clear, once with every internal net at 0 and once at 1. Each net settles in unit-delay passes. A net that two stages drive to different levels, or that does not settle, fails the check, and so does an output that differs from the stated state after a step. ud_tffr_1 is written this way, and its 42 devices pass.

In the layout a pair is one poly column cut between the strips. The N half is contacted on the lowest row of the poly contact channel and the P half on the highest, so the channel must hold two contact rows at least two poly pads and the poly spacing apart. With drive 1 widths (0.74 and 1.12 um) it does not, so ud_tffr_1's stages are drawn at 0.50 and 0.74 um. A cell of more than six stages keeps the stages in the table's order, which follows the signal, and a beam search picks each stage's gate order and orientation by the fewest nets across one gap, then breaks and net spans.

The device widths of a drive are given once under `[drive.N]` as `n_width_um` and `p_width_um`. A stage may scale them with `n_factor` and `p_factor` (1 when left out), and the result is rounded to the manufacturing grid. A narrower N stage keeps the N strip's lower edge and a narrower P stage the P strip's upper edge, so a stage narrower than two contact rows loses the rows it cannot hold, and two stages of unequal width never share a diffusion column. No kit rule value is written in the table.

In a single-stage cell each network must hold exactly one device per distinct input, and in a stage of a larger cell one device per literal. The whole cell is then walked through every input vector, stage by stage, against the stated function of each output.

A garbled expression, a net that the cell does not have, an empty expression, a mirror stage whose function is not self-dual, a missing kit file or an unknown kit name stops the build with a message that names the fault, before any view is written.

## How a cell is made

| Step | Module | Result |
|---|---|---|
| Kit rules and row template | `udal.kit` | rule values from the kit's KLayout rule deck settings, site and Metal1 pitch from its LEF, rail, tie, NWell and pSD edges measured on sg13g2_fill_1 with klayout.db |
| Parse | `udal.expression` | the pull-down expression as a series-parallel tree |
| Networks | `udal.network` | N network as a networkx MultiGraph; P network as the dual built on the series-parallel decomposition of the N graph, or as its reflection for a mirror stage |
| Conduction check | `udal.conduction` | every stage over all its input vectors, and the whole cell over all its input vectors against the stated functions |
| Gate order | `udal.euler` | every common Euler trail of each stage with the fewest diffusion breaks, then the fewest contacts |
| Schematic | `udal.schematic` | build/cdl/CELL.cdl from the networks, with sg13_lv_nmos and sg13_lv_pmos |
| Placement | `udal.place` | the stages side by side in every order and orientation, sharing a diffusion column where two meet at both supplies, ranked by diffusion breaks and by the most nets across one gap |
| Rows | `udal.rows` | the Metal1 rows over the N strip, the poly contact channel and the P strip, wire rows over the gates where a gap leaves room, and the rule values the layout uses |
| Nets and grid | `udal.wiring` | the terminals of every net on the routing grid, and the contacts that a routing implies |
| Routing | `udal.route` | Metal1 (and Metal2 where needed) routed by negotiated congestion |
| Endcaps | `udal.endcaps` | the Metal1 and Metal2 endcaps of every contact, via and wire end |
| Compaction | `udal.compaction` | the boxes of every column, and columns pushed together by the kit's spacing rules |
| Stick layout | `udal.stick` | the placements routed and compacted in turn, the narrowest kept and assembled with its pins |
| Layout | `udal.magic`, `udal.template` | build/mag/CELL.tcl, run by Magic in batch, then the row template added by KLayout into build/gds/CELL.gds |
| Abstract | `udal.lef` | build/lef/CELL.lef, every Metal1 shape under its PIN or under OBS, every Metal2 and Via1 shape under OBS |
| Datasheet, layout part | `udal.datasheet`, `udal.picture` | build/doc/layout/CELL.md from the table and the layout, and a picture of the GDS rendered by KLayout |
| Area report | `udal.comparison` | build/doc/kit_comparison.md, from Yosys's mapping of each stated function onto the kit's cells |

The eight best placements are routed. A placement is routed several times (three adjacency weights and up to eight fixed routing orders), a placement that fails its first three routings is left, and the narrowest result is kept. The routings of all placements of a cell run side by side on as many workers as the machine has cores, and the cells are drawn one after another.

Metal1 runs on rows at the pitch that clears two Via1 landings. The N strip, the poly contact channel and the P strip each hold their own rows, and where the gap between the channel and a strip leaves a whole pitch on each side (0.78 um between the channel and the P strip of ud_tffr_1), one more row is added there. It carries Metal1 across the gates and no contact. Contacts get their Metal1 endcap (rule M1.c1) above or below where the column leaves room, and to the side where it does not, so that compaction pays for it in width. Vias get theirs the same way (rules V1.c1 and M2.c1), and a Metal1 or Metal2 piece smaller than its layer's least area (rules M1.d and M2.d) makes the routing fail.

Metal2 is used only when no placement routes on Metal1 and poly. The generator then routes every placement once with every net but the pins allowed on Metal2, and routes in full the four placements whose routing put the fewest nets on Metal2, with only those nets allowed on it. A Metal2 node is priced at 40 Metal1 nodes so that those nets use as little of it as they can. A pin never takes Metal2: it is joined on Metal1 and poly, because a pin whose pieces meet only through Metal2 under OBS has no access point for the router at some placements. Metal2 runs on rows at least its pitch apart, and every Metal2 and Via1 shape is an obstruction in the LEF. The cell's datasheet names the nets and the reason.

## Characterisation

`make models` extracts every cell with `signoff extract` (build/extracted/CELL.spice, capacitance only), characterises the extracted netlists at both corners of the specification, and writes the models.

| Step | Module | Result |
|---|---|---|
| Arcs | `udal.characterise.arcs` | for each output and input, the side states in which the output follows the input, one timing group per sense; an input with both senses gets a `when` for each |
| Side states | `udal.characterise.run` | every side state of a group at the four corner points of the table and at its centre; the state slowest at the centre is kept if it is slowest within 0.5% (or 0.5 ps) at the corners too, and every state is swept over the whole table otherwise |
| Transients | `udal.characterise.deck`, `measure` | one ngspice process per job, with the models loaded once and a `.control` list of transients; each transient ramps the input up and down and measures both edges |
| Liberty | `udal.characterise.write` | build/lib/CORNER/CELL.lib, one library per cell and corner with its header |
| Verilog and datasheet | `udal.characterise.views` | build/verilog/CELL.v from the stated function with a specify block from the typical Liberty, and build/doc/datasheets/CELL.md with the figures |

| Item | Choice |
|---|---|
| Corners | typ_1p20V_25C (mos_tt, 1.2 V, 25 °C) and slow_1p08V_125C (mos_ss, 1.08 V, 125 °C), read from signoff/udal.limits.toml |
| Grid | the kit's 7 by 7 slew and load index, read from the kit's Liberty file of the same corner |
| Thresholds | 50% for delay, 20% to 80% for slew, as in the kit's Liberty; the input is a straight ramp of the full swing in slew/0.6 |
| Other outputs | loaded with the smallest load of the index while one output is measured |
| Internal energy | supply energy less leakage and less C·VDD² of each load that the supply charges, shared equally between outputs that switch in the same event |
| Hidden energy | on every input, for each side state in which no output switches, over the 7 slews |
| Pin capacitance | charge from the input source over the swing, averaged over every side state at the smallest slew and load |
| Leakage | a DC operating point in every input state |
| Parallel runs | one job per arc, side-state search, hidden-energy pin or leakage list, each in its own folder under build/characterise/work/, one thread each, on as many workers as the machine has cores |

### Flops

A cell with a stored bit (ud_tffr_1) is characterised by `udal.characterise.sequential` in the same run. Each transient starts from a DC operating point with every stage net set near the level it holds in a stored state, and each run checks those levels before its first edge. The stored states are found by walking the cell table at switch level from the clear through single-input changes, so a state such as CLK high with the latched T at 1 or at 0 is reached as the cell would reach it.

| Item | Choice |
|---|---|
| CLK to Q | `rising_edge`, both edges of Q on the 7 by 7 grid, T high |
| RESET_B to Q | `clear`, Q falling, in the slowest of the six stored states with Q high, probed at the corners and the centre as for combinational side states |
| Constraints | setup and hold of T (both edges), recovery and removal of RESET_B against the rising CLK, on the kit's 4 by 4 constraint index; minimum pulse width of CLK high, CLK low and RESET_B low on its 4-point index; the worst stored state at each point; the CLK widths then follow from clock trains, and the setup of T from a running clock (both below) |
| Criterion | an output that must move does so once, no later than 1.1 times its delay with the other edge 2 ns away, and ends at its new rail; an output that must stand stays within 10% of the supply of its rail; in both, every stage net ends within 10% of the supply of a rail, so that a cell still resolving at the end of a trial counts as disturbed |
| Search | bisection to 1 ps within 3 ns beyond both ramps, from the neighbouring grid point's result moved as its row moves; a search that works at its lower limit, fails at its upper limit or needs more than 40 trials stops the run |
| Confirmation | the searches run at the smallest load of the delay index, and every value found is tried again at its largest load, judged by the same criterion against a reference run at that load with the output watched long enough to settle there; a value that fails there is searched again at that load, bracketed below by itself, the larger value is kept and tried once more at the smallest load, and a search or trial that fails stops the run with an error that names the cell, corner, check, grid point and stored state |
| Clock trains | a flop that toggles at every edge with its data held (ud_tffr_1 with T high) feeds its own next state, so a CLK width found with the other edge 2 ns away may leave too little time for the next edge. At each slew, from each stored bit, trains of 8 CLK high pulses are run with the high width searched from its single-pulse value upwards and the low width in the single-pulse ratio. At the smallest load every move of Q must come within 1.1 times its delay in a train of 2 ns phases and every stage net must end at its level. Each width found is then tried at the largest load, where Q cannot follow a fast train, so trains of 8 and of 7 pulses must each leave every stage net at its level, and a width that fails there is searched again as above. Where the larger train width of the two stored bits exceeds the single-pulse width, the Liberty gives 2% more than it for the high phase and the low width in the single-pulse ratio, each rounded up to 0.1 ps. Each trial also runs trains that start with T falling long before them and rising again half way through a lead high pulse of the trial widths, so that the low phase before the first counted rise must also carry the latch's move, judged in the same way |
| Running-clock setup | the latch takes T only while CLK is low, so a T edge that meets a setup found with CLK low long before can still be missed in a running clock. Once the trains have set the CLK widths, the setup of T is searched again at every point of both setup tables, from each stored bit, with CLK at those widths: one lead pulse, then the low phase before the set-up rise at its Liberty width, as long as the setup (T moves as CLK falls), or long enough that T moves 2 ns after the end of CLK's fall, each where the Liberty allows that clock. With T rising, Q must then move at each of 3 rises within 1.1 times its train delay, and with T falling it must stand at 2 rises. The search starts from the single-edge value, each row raised as the row before it was, and runs at the smallest load. Every value is confirmed at the largest load, where runs of two lengths must leave every stage net but Q at its level 3.2 ns after the last fall (Q is outside the storage loop and needs far longer at 0.3 pF). The Liberty gives the larger value of the two stored bits plus 2% of the clock period at its widths, rounded up to 0.1 ps |
| Hidden energy | CLK with T low (the idle cycle) and, after a toggle, the CLK fall with T high; T and RESET_B in every state that moves no output, each from the state in which the inputs have kept their levels since CLK was low |
| Leakage | a DC operating point in each of the 12 states of CLK, T, RESET_B and Q |

The Verilog model of a flop states the register from the table and gives `$setuphold`, `$recrem` and `$width` checks with the Liberty values at the smallest slews, each turning the stored bit unknown through a notifier when violated. Icarus Verilog 13 warns that timing checks are not supported and ignores them, so in Icarus a violation leaves the register at the value it clocked in.

The tables of one stored state run side by side in one ngspice process per trial. Run alone on 8 workers (`python -m udal.characterise ud_tffr_1`, on the cell and code of this release), ud_tffr_1 took 7842 transients in 612 s for both corners. 1539 of those transients ran at the largest load, and 5 points of single stored states were searched again there. At typ_1p20V_25C the constraint searches ended after 172 s, the clock trains 148 s later and the running-clock setups 191 s after those, and at slow_1p08V_125C after 295, 93 and 223 s. The processor time of that run was not measured.

Note that a toggle flop clocked at its limit fails abruptly. In trains of 16 pulses at slow_1p08V_125C and the smallest slew, the characteriser's deck on the extracted ud_tffr_1 of this release settled with the high phase at 0.4250 ns, its move delays 4% and 7% above those of 2 ns phases, while at 0.4248 ns the delays crept up by up to 10 ps a pulse until the thirteenth toggle was lost (one probe run, not part of CI). The delays give no warning just past the least working width, so the Liberty adds its 2% where trains set a width.

Note that the least working setup of T is a cliff as well. At the smallest slew, T falling at its single-edge setup (24 ps at typ_1p20V_25C, 38 ps at slow_1p08V_125C) was taken wrongly once CLK ran at 1.3 to 6 times its Liberty widths, while 30 and 44 ps were enough (probe runs on the extracted cell of this release, not part of CI). The running clock alone had passed those values, so the Liberty adds its 2% of the clock period at every point of both setup tables. signoff's arcs check takes a setup from a single rise after a DC start, so at CLK 516.4 ps and T 18.6 ps at typ_1p20V_25C it finds the falling setup of T too large. That item stands in signoff/pending, and tests/test_flop_setup.py checks the point with a running clock of its own.

Note that the latched T is stored too, and a Liberty `when` cannot name it. After a toggle in which T falls while CLK is high, the next CLK fall still draws 47.6 fJ at typ_1p20V_25C and 38.7 fJ at slow_1p08V_125C, where the idle cycle with T low since CLK was low draws less than 0.3 fJ (runs of the deck of tests/test_flop_energy.py on the cell of this release). The Liberty file gives the steady case. signoff's energy item for CLK may take the other history, so it stands in signoff/pending with the measured figures, and tests/test_flop_energy.py checks both cases with a simulation of its own.

The characteriser prints each job as it ends, with the cell, the corner, the arcs whose tables are complete and the jobs done, each out of its total, and at the end the number of transients (and how many of them ran at the largest load) and operating points it ran. It stops on any ngspice error, any measurement that is missing or not a number, and any output that has not settled within 2% of its rail at the end of each half of a transient.

## Benches

The benches in benches/ are plain ngspice decks that signoff runs on the extracted cells, at both corners. The benches tffr_pulse and tffr_setup are commands instead (src/udal/pulsebench.py and src/udal/setupbench.py), which write their decks from the committed Liberty of each corner. Each bench has its document in doc/benches/ with its stimulus, figures, limits and results.

| Bench | Cell | Figure | Limit | Status |
|---|---|---|---|---|
| tffr_toggle | ud_tffr_1 | `wrong_samples`, Q against a reference after each CLK edge and reset event | 0 | 0 of 40 at both corners |
| tffr_idle | ud_tffr_1, sg13g2_dfrbp_1 | `idle_energy_fj`, supply energy plus CLK pin charge per idle cycle | at most 8 fJ | 6.17 fJ at typ_1p20V_25C and 4.93 fJ at slow_1p08V_125C, against 26.3 and 21.3 fJ for sg13g2_dfrbp_1 |
| tffr_pulse | ud_tffr_1 | `wrong_samples`, Q with T high after single CLK pulses at the Liberty minimum high and low widths, and after trains of 2 and 3 back-to-back pulses with each phase at 1 to 2 times its minimum and of 16 and 17 pulses at the minimums, at every slew of the width tables, with the largest and the smallest Liberty load | 0 | 0 of 176 at both corners |
| tffr_setup | ud_tffr_1 | `wrong_samples`, Q after T rises or falls once at its Liberty setup before a CLK rise, with CLK running at its Liberty minimum widths, 1 to 3 rises after a rise of T and 1 and 2 after a fall, at every slew of the width tables and at 0.2 ns between them, with the largest and the smallest Liberty load | 0 | 0 of 50 at both corners |

Each is a [[bench]] of signoff/udal.toml with a [[spec]] row, and the figures above come from signoff's run of them on the extracted cell (documents in doc/benches/).

The bench counter_energy (src/udal/energy/bench.py, documented in doc/energy.md) is the specification's energy proof. It simulates both extracted versions of the pixel counter block in one ngspice session per corner, counts 16 hits into each, reads both counters back over COL, and prints the energy per increment, the idle energy per clock cycle and the leakage of each version with their ratios. signoff judges energy_ratio, at most 0.85, at both corners: 0.739 at typ_1p20V_25C and 0.741 at slow_1p08V_125C in `.ci/run` of commit 065f18d. Each corner takes about 23 minutes.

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

## Pin access

Every signal pin must be reachable by OpenROAD's detailed router wherever the cell can be placed. `make pinaccess`, which `make test` runs before the models are built, places each cell alone in a floorplan of the ORFS platform ihp-sg13g2 (its tech LEF, its sg13g2_stdcell.lef for the CoreSite, its make_tracks.tcl and its routing layers Metal2 to Metal5) and runs the router's `pin_access` command. A site is 0.48 um wide and the Metal2 tracks are 0.42 um apart, so the pattern of sites and tracks repeats every 3.36 um and a cell can stand at 7 offsets to the tracks. The check places the cell at each offset in an R0 row (orientations R0 and MY) and in an MX row (orientations MX and R180), which makes 28 placements per cell. VDD and VSS are not judged.

Each placement is one OpenROAD run with one thread, and the runs of all cells share as many workers as the machine gives the check cores. The check prints one line for each cell as it ends, and a summary line. For the four cells of this release it took about 640 s of processor time, most of it for ud_tffr_1, which came to 85 s on 8 cores shared with other work (`python -m udal.pinaccess`) and to 311 s in a run of `.ci/run` pinned to 2 cores with `taskset -c 0,1`. The summary line gives the time of each run. A pin without an access point reads as follows.

```
pinaccess ud_tffr_1: RESET_B has no access point at offset 0 (x = 0.00 um), R0 row, R0
```

The offset k places the cell's left edge at x = 0.48·k um from a point where a site edge lies on a Metal2 track, in the row and orientation named. The Tcl script, netlist and log of each run are kept in build/pinaccess/CELL/ under the placement's name, here R0row_R0_off0. When one pin has no access point, `pin_access` stops with a Tcl error, so the check reads the router's DRT-0073 lines rather than the database. The router names only the first such pin of a placement, so the check runs that placement again with the named pin left unconnected (R0row_R0_off0.2 and so on) until no further pin fails.

The check also fails, and says why, when it cannot judge a cell: when OpenROAD is missing or stops, a LEF or platform file is missing or unreadable, a log lacks the script's end marker or holds an error line other than DRT-0073, the router names a pin that the cell does not have, or the cell has no signal pin. To judge cells from another LEF, such as the kit's, give the file and the cell names.

```
.venv/bin/python -m udal.pinaccess --lef /opt/orfs/flow/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef sg13g2_dfrbp_1
```

## Block

The pixel counter block (block/, documented in doc/block.md) places and routes the four cells beside the kit's cells. `make block` builds it in two versions with OpenROAD through the flow in `FLOW_HOME`: the own version from udal cells with a gated counter clock, and the kit-only version that the flow's Yosys maps onto sg13g2_stdcell alone. signoff/udal.toml names the own version under [routed], so `signoff run` checks the routed GDS in DRC and LVS and checks that it uses every cell as it is now drawn.

`make blocktest` runs both routed netlists against the block's RTL in Icarus Verilog, each with its SDF at typ_1p20V_25C and at slow_1p08V_125C, and fails on any difference. doc/block.md, section "Gate-level test", lists its cases and what the runner checks.

## Repository

| Path | Contents |
|---|---|
| cells/table.toml | the cell table |
| src/udal/ | the generator; src/udal/characterise/ holds the characteriser |
| cdl/, mag/, lef/, lib/CORNER/, verilog/, doc/datasheets/ | committed views; CI rebuilds them and signoff compares |
| doc/kit_comparison.md | the area report against the kit's cells; CI rebuilds it and signoff compares |
| signoff/udal.toml | the sign-off configuration; signoff/udal.limits.toml is the locked copy of the specification's limits |
| signoff/pending | what is not met or not built yet, with the reason |
| benches/ | ngspice benches, with their documents in doc/benches/ |
| block/ | the pixel counter's RTL (rtl/), netlists (netlist/), flow set-up (flow/), gate-level testbenches (tb/) and the energy bench's extraction and power scripts (energy/); its documents are doc/block.md and doc/energy.md |
| src/udal/energy/ | the energy bench, its stimulus, extraction and sizing run, the kit cells' characterisation and the second estimate |
| tests/ | pytest tests, tests/cases/ (inputs written for the tests), tests/faults/ (deliberate test bugs) |
| doc/design_review.rst | the failing cases found in review of the plan and what covers each |
| build/ | everything built; never committed |

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. A patch is never a switch in the generator.

| Fault | Patch | Caught by |
|---|---|---|
| dual_series | the dual keeps one P pair in series where it must be parallel | `make check` prints "conduction check fails" |
| euler_order | the P strip of the first placed stage is drawn in the reverse of the common gate order, which breaks ud_a2oa21oi_1 | lvs |
| a2oa21oi_swap | the pin labels A1 and B1 trade places in ud_a2oa21oi_1 | lvs, and logic (as a2oa21oi_swap_logic) |
| constraint_edge_swap | the Liberty writer swaps the rise and fall constraint tables of a flop | arcs |
| q_in_loop | the master stage and the slave keeper of ud_tffr_1 read Q instead of the inner node QI, as before the repair | the spec row tffr_pulse |
| single_edge_setup | the Liberty writer gives each setup table of T its single-edge values instead of those searched in a running clock | the spec row tffr_setup |
