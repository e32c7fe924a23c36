# Pixel counter block

The pixel counter is an 8-bit counter of discriminator hits with a hit flag, a cluster-size sum and a column read-out. It is the block in which the central cells of udal are placed and routed beside the kit's cells, and it is written once as RTL (block/rtl/pixel_counter.v) and built in two versions:

- The own version (block/netlist/pixel_counter_own.v) is a structural netlist of udal and kit cells. Its counter bits are ud_tffr_1, and its counter clock is gated by sg13g2_lgcp_1.
- The kit-only version is the RTL mapped by the flow's Yosys onto sg13g2_stdcell alone, with enable flops and no clock gating.

Both versions take their read-out from block/netlist/pixel_readout_kit.v, which instantiates the kit's tri-state drivers. This read-out is a module of its own, so that synthesis never sees `SEL ? count : 8'bz`, which it would map onto plain wires with no drivers. block/rtl/pixel_readout.v is its behavioural twin, used only as the reference in simulation.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | counter clock, 100 MHz |
| RESET_B | input | asynchronous clear of every flop, active low |
| DISC | input | discriminator pulse; its rising edge is a hit |
| NHIT[2:0] | input | hit flags of the three other pixels of the 2 by 2 cluster |
| MASK | input | when high, hits set HIT but are not counted |
| SEL | input | pixel select for read-out |
| CLR_B | input | read-out clear of HIT, active low |
| HIT | output | hit flag |
| COL[7:0] | inout | column bus: the count while SEL is high, high impedance otherwise |
| CSIZE[2:0] | output | number of hit pixels in the cluster (HIT and NHIT), 0 to 4 |

## Function

A rising edge of DISC sets a request flag, whose data input is tied high. Three flops in the CLK domain sample the flag, and the count enable is the second flop's output while the third is still low, so exactly one enable cycle follows each request. A first flop that settles late therefore never reaches the counter. The enable clears the request flag, and so does RESET_B.

An inhibit flop samples, at every CLK edge, whether the hit may be counted. A hit is counted when MASK is low and at most one of NHIT[2:0] is high. The enable and the sampled inhibit together drive the enable input of the counter's clock gate, so that one decision holds for every bit of the counter. NHIT and MASK are asynchronous to CLK, and they reach the counter only through the inhibit flop.

The counter counts at the CLK edge after the one that raised the enable. Bit 0 toggles at every gated edge, and bit i toggles when bits 0 to i - 1 are all 1, through a chain of AND gates into the T inputs of the counter bits.

HIT is a second flag, set by the rising edge of DISC and cleared by CLR_B or RESET_B. CSIZE is the sum of HIT and the three NHIT flags.

### Dead time

Pulses that arrive while a request is pending are counted once with it, and a pulse that arrives while the enable holds the request clear is lost. The dead time is three clock periods plus 1.5 ns, 31.5 ns at 100 MHz. A pulse that follows the previous counted pulse by more than the dead time is always counted. The 1.5 ns cover the clear and recovery delays of the request flag at the slow corner.

## Cells

| Instance | Cell | Role |
|---|---|---|
| request_flag | sg13g2_dfrbp_1 | request flag, clocked by DISC with its data tied high |
| sync_1, sync_2, sync_3 | sg13g2_dfrbp_1 | synchroniser of the request in the CLK domain |
| request_clear | sg13g2_a21oi_1 | clears the request while the enable (sync2 · !sync3) is high or RESET_B is low |
| reset_inverter | sg13g2_inv_1 | inverts RESET_B for request_clear |
| enable_gate | sg13g2_nand2_1 | enable_b = !(sync2 · !sync3) |
| cluster_arbiter | ud_a2oa21oi_1 | cluster_ok = !(NHIT[1] · NHIT[2] + NHIT[0] · (NHIT[1] + NHIT[2])), low when two or more neighbours are hit |
| mask_gate | sg13g2_nor2b_1 | allow_next = !MASK · cluster_ok |
| allow_flag | sg13g2_dfrbp_1 | samples allow_next in the CLK domain |
| count_gate | sg13g2_nor2b_1 | gate = !enable_b · allow |
| clock_gate | sg13g2_lgcp_1 | counter clock, CLK gated by gate, which it latches while CLK is low |
| count_0 to count_7 | ud_tffr_1 | counter bits; each gates its own internal clock with its latched T |
| carry_2 to carry_7 | sg13g2_and2_1 | carry chain, T(i) = T(i - 1) · Q(i - 1); T(1) is Q(0) |
| tie_high | sg13g2_tiehi | T(0) and the data inputs of both flags |
| hit_clear | sg13g2_and2_1 | clears HIT while CLR_B or RESET_B is low |
| hit_flag | sg13g2_dfrbp_1 | HIT, clocked by DISC with its data tied high |
| cluster_sum | ud_fa_1 | HIT + NHIT[0] + NHIT[1] |
| size_low | ud_ha_1 | CSIZE[0], and the carry of the low bit |
| size_high | ud_ha_1 | CSIZE[1] and CSIZE[2] from the two carries |
| readout/select_inverter | sg13g2_inv_1 | TE_B of the drivers from SEL |
| readout/driver_0 to driver_7 | sg13g2_ebufn_2 | column bus drivers |

ud_a2oa21oi_1 computes the inverted majority of the three neighbour flags when its A inputs take NHIT[1] and NHIT[2], its B1 input takes NHIT[0] and its C inputs take NHIT[1] and NHIT[2] again.

The request flag, the hit flag and the read-out drivers are kit cells in this block. ud_hitlatch_1 and ud_cntro_1 replace them when they are built.

## Building the block

`make block` places and routes both versions with OpenROAD through ORFS on the kit's platform ihp-sg13g2, one run folder each (build/block/own and build/block/kit), and then writes a typical-corner SDF of each and the summary build/block/summary.txt. The two runs go side by side, each with `NUM_CORES` threads (by default what `nproc` gives), so that the own version, which takes longer, has every core once the kit-only run has ended. Each version's set-up is block/flow/VERSION/config.mk, with the settings that both share in block/flow/common.mk.

| Setting | Value | Reason |
|---|---|---|
| own netlist | `SYNTH_NETLIST_FILES`, the structural netlist and the kit read-out | the flow takes it as it is, with sg13g2_lgcp_1, which the platform only keeps the tools from choosing |
| kit-only netlist | the flow's Yosys on the RTL, the wrapper block/netlist/pixel_counter_kit.v and the kit read-out | no udal view is given to this version, so no tool can choose a udal cell |
| udal views | the built LEF and GDS, the committed typical and slow Liberty | the routed block uses every cell as it is now drawn |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4 and sg13g2_fill_8 | decap cells leak more than a flop and break rule M1.b; the summary fails on any other physical-only cell in the final DEF |
| `DONT_BUFFER_PORTS` | 1 | a buffer after a tri-state driver would drive COL at all times |
| power grid | block/flow/pdn.tcl, the platform's ring and Metal1 rails | the platform's TopMetal straps, 75.6 um apart, do not fit the core |
| `CTS_ARGS` | adds `-no_insertion_delay -dont_use_dummy_load` | with the defaults, CTS balanced the clock gate's latency with delay buffers on the ungated CLK, which switch in every cycle |
| `OR_SEED` | 42 | fixed seed of the detailed router |

The flow is called once for all its steps. A netlist given through `SYNTH_NETLIST_FILES` is copied with its old time stamp, so a separate call per step would start again from synthesis.

signoff/udal.toml names the own version's final database and GDS under [routed]. signoff's routed check then runs the kit's DRC and LVS on the routed GDS and checks that it uses every row cell of the library as it is now drawn.

## Versions

These figures come from `.ci/run` on a clean clone of commit 64e452a on this machine, which has 8 cores, with both flows side by side and 8 threads each (build/block/summary.txt). Cells and cell area leave out the fill cells.

| Figure | Own version | Kit-only version |
|---|---|---|
| Standard cells | 52 | 69 |
| Cell area (um²) | 1357.2 | 1306.4 |
| Core area (um²) | 2946.6 | 2946.6 |
| Die area (um²) | 8307.4 | 8300.1 |
| Utilisation | 46.1% | 44.3% |
| Flow time, synthesis to final GDS (s) | 131 | 100 |

| Cell | Own version | Kit-only version |
|---|---|---|
| udal cells | 8 ud_tffr_1, 1 ud_fa_1, 2 ud_ha_1, 1 ud_a2oa21oi_1 | none |
| flops | 6 sg13g2_dfrbp_1 | 14 sg13g2_dfrbpq_1 |
| clock gate | 1 sg13g2_lgcp_1 | none |
| read-out | 8 sg13g2_ebufn_2, 1 sg13g2_inv_1 | 8 sg13g2_ebufn_2, 1 sg13g2_inv_1 |
| clock tree buffers | 9 sg13g2_buf_2 (3 each on CLK, DISC and the gated clock) | 6 sg13g2_buf_2 |
| other logic | 7 sg13g2_and2_1, 1 sg13g2_a21oi_1, 1 sg13g2_inv_1, 1 sg13g2_nand2_1, 2 sg13g2_nor2b_1, 3 sg13g2_tiehi | 40 cells, among them 6 sg13g2_xnor2_1 and 5 sg13g2_xor2_1 of the incrementer |

The own version holds 152 fill cells and the kit-only version 177, all of them sg13g2_fill_1 to sg13g2_fill_8.

Global and detailed routing take most of the flow time, and most of that is pin access. The die is mostly the margin of the TopMetal ring.

On 2 cores (`taskset -c 0,1 make block-own block-kit -j2 NUM_CORES=2` after a build of the library) the two flows took 223 s (own) and 174 s (kit) with 2 threads each. With 1 thread each, as an earlier set-up gave them, they took 270 s and 148 s, and one core stood idle once the kit-only run had ended.

## Gate-level test

The gate-level testbench block/tb/pixel_counter_tb.v puts one netlist of the pixel counter and its RTL (block/rtl/) in the same Icarus Verilog simulation and drives both with the same inputs. It compares HIT, COL and CSIZE of the two sides with each other and with the values it expects, so that a fault of the RTL fails as well. It compares only 4 ns after a CLK rise or later, away from every stimulus, where the netlist's delays have settled. COL is compared by `===`, so that it must be 8'bz while SEL is low.

| Case | What is checked |
|---|---|
| reset | a DISC pulse during reset is not counted, and every output is cleared |
| counting | every count from reset through 127 to 128 and 255 to 0, and the bus at counts 0, 85, 127, 128, 170 and 255 with SEL low and high |
| pulses within a period | 1 to 6 pulses between two CLK edges, and two pulses 8 ns apart across an edge, count once |
| second pulses | first pulse at (k + 0.5)/8 of a period after a CLK rise for k = 0 to 7, second pulse 1.5 periods later (one count), at the dead time of 3 periods plus 1.5 ns (two counts), and 2.5 periods later (the table below) |
| closest second pulse | first pulse 0.1 ns after a CLK rise, second at the dead time, which comes 1.6 ns after the count edge, the closest that the dead time allows (two counts) |
| setup window | DISC rising 10 to 50 ps before a CLK rise counts once |
| long pulse | DISC high for longer than the dead time counts once |
| inhibit near the edge | NHIT and MASK moving 0.2 and 0.1 ns before and after the enabling CLK edge (the edge at which the count changes) at counts 1 and 127, into and out of the veto |
| inhibit | one pulse with each of the 16 values of MASK and NHIT |
| cluster size | CSIZE over the 16 values of HIT and NHIT, HIT set by DISC and cleared by CLR_B |

A second pulse 2.5 periods after the first is lost while the enable holds the request flag clear, and it is counted once the count edge has passed. The testbench prints this table with the counts of both sides.

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| counts | 1 | 1 | 1 | 1 | 2 | 2 | 2 | 2 |

At k = 4 the second pulse comes 0.625 ns after the count edge, inside the 1.5 ns that the dead time allows for the flag's clear and recovery, so this entry depends on the netlist's delays. `make block` ends with an OpenSTA recovery check of the request flag on each routed netlist and its parasitics (`python -m udal.blockrecovery`, which runs block/flow/recovery.tcl). CLK rises at 0, DISC rises 0.625 ns or 1.6 ns later, both through their clock trees, and the path starts at the synchroniser flop that releases the flag's clear at the count edge. These figures come from that command on the routed block of this release.

| Version | Path to the flag's RESET_B | DISC at (ns) | typ_1p20V_25C slack (ns) | slow_1p08V_125C slack (ns) |
|---|---|---|---|---|
| own | sync_3 (Q_N), sg13g2_a21oi_1 | 0.625 | +0.191 | -0.074 |
| own | | 1.6 | +1.166 | +0.901 |
| kit | sync[3] (Q), sg13g2_nand2b_1, sg13g2_and2_1 | 0.625 | +0.115 | -0.199 |
| kit | | 1.6 | +1.090 | +0.776 |

At 1.6 ns, where the closest second pulse at the dead time comes, both versions have margin at slow_1p08V_125C, so the cases at the dead time do not rest on the recovery. OpenSTA puts the release of the own version's clear 0.475 ns after the CLK rise at typ_1p20V_25C, and a one-off Icarus simulation of the same netlist with the SDF that the block test's runner makes from the typical SDF (one delay per pin pair, no wire delays), with one DISC pulse and a probe on the clear, put it 0.430 ns after the rise. That simulation is not kept in the repository.

Icarus ignores timing checks, so a recovery violation of the flag shows in the simulation only as the count, and at slow_1p08V_125C that count states nothing. The testbench therefore runs this one entry at slow and prints it with the counts of both sides, but does not judge it.

```
blocktest unjudged: first pulse at (4 + 0.5)/8 of a period, second 2.5 periods later: expected 2, reference 2, netlist 2, not judged at slow because the second pulse comes inside the dead time, where the count rests on the recovery of the request flag, which Icarus does not check
```

At typ_1p20V_25C the entry is judged like every other case.

The runner (`python -m udal.blocktest`) writes the RTL with its modules renamed, a copy of the netlist and the SDF that Icarus reads into its run folder, compiles with `iverilog -g2012 -gspecify`, runs vvp and prints the testbench's lines, and ends with one line that names the version and corner and says pass or FAIL. It fails on a missing tool, netlist or SDF, a compile error, a crash, a missing, repeated or garbled summary line, zero checks, any mismatch, any SDF error or warning of vvp, and, with SDF, on a netlist delay that stays zero. It also fails on an unknown corner, an SDF whose VOLTAGE or TEMPERATURE is missing or differs from its corner's, a testbench that reports another corner, a number of checks judged other than that of its corner in the table below, and an unjudged entry other than the one exempt at slow, or that entry missing there.

Icarus's SDF reader needs four changes to the SDF that OpenROAD writes. OpenROAD writes each delay as min::max with the typical value empty, which Icarus takes by default, so that no delay is applied, and the runner writes the larger value alone. Icarus skips COND entries and stops reading at a COND that contains `~`, as those of ud_fa_1 and ud_ha_1 do, so the runner gives each pin pair one IOPATH with the largest of its entries. Its INTERCONNECT annotation (`-ginterconnect`) reported "Could not insert intermodpath" on nets of the own netlist, so the wire delays are dropped and the largest is printed. It cannot find an instance whose escaped name holds a dot, as the kit-only netlist's do, so such names become plain in both files. The kit's Verilog models have 68 `ifnone` paths on edges, which Icarus drops with a "sorry" message, and the conditional paths of the same pins take the SDF delays instead. Timing checks are ignored, in the kit's models and in ud_tffr_1's, so a setup or recovery violation never shows as such. The testbench prints four netlist delays (CLK to COL, SEL to COL, DISC to HIT and NHIT to CSIZE), and tests/test_blocktest.py checks them against an SDF in which every path rises in 0.1 ns and falls in 0.2 ns.

### Corners

`make block` writes two SDF files for each version with block/flow/sdf.tcl. Both are made from the routed database and the same parasitics, build/block/VERSION/pixel_counter_VERSION.sdf with the typical Liberty of the kit and of the udal cells, and build/block/VERSION/pixel_counter_VERSION_slow.sdf with their slow_1p08V_125C Liberty. `make blocktest` runs each version at each corner, and each of the four runs has its own folder build/blocktest/VERSION/CORNER/.

| Corner | SDF must state | Checks judged | Entries printed and not judged |
|---|---|---|---|
| typ | 1.20 V, 25 °C | 4560 | none |
| slow | 1.08 V, 125 °C | 4557 | k = 4 of the 2.5-period table (3 checks) |

The runner is given the corner by `--corner` (typ when left out) and passes it to the testbench as the plusarg `+corner=typ` or `+corner=slow`. The testbench exempts the k = 4 entry at slow and nothing else. Without SDF the testbench runs at the corner none and judges every case. The expected numbers of checks are written in src/udal/blocktest.py, and a change to the testbench must change them too.

On the routed netlists of the flow, `make blocktest` ran the four runs in 1.7 s, and every run passed. At slow each version gives the same lines as at typ except the corner, the four delays, the unjudged entry and the summary. At k = 4 both sides of both versions count 2 at both corners, although the recovery check above fails at slow.

| Delay (ns) | own, typ | own, slow | kit, typ | kit, slow |
|---|---|---|---|---|
| CLK to COL | 0.900 | 1.467 | 0.480 | 0.760 |
| SEL to COL | 0.300 | 0.470 | 0.300 | 0.480 |
| DISC to HIT | 0.360 | 0.560 | 0.350 | 0.550 |
| NHIT to CSIZE | 0.133 | 0.215 | 0.190 | 0.300 |
