Design review
=============

Each row is a fault found in the plan before design work, with its failing case. Rows 1 to 12 come from the first review of the plan, whose reviewers worked concrete cases with the kit's files and short simulations. Rows 13 to 16 are cases from a second review that was done by reading alone. They concerned parts that were not built then, so each was checked against the plan by reasoning and none was simulated. Rows 17 to 20 come from a review of the changed block, also by reading alone. The block was built later, and its gate-level test now runs the cases of rows 13, 16, 18, 19 and 20 on both routed netlists.

Rows 21 to 24 come from a review of the drawn toggle flop, which ran its cases on the extracted ud_tffr_1 and on the kit's ORFS platform.

"Not covered yet" names the row of signoff/pending that holds the item until the part that covers it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ``assign COL = SEL ? count : 8'bz`` goes through the flow's synthesis onto the kit cells with SEL removed and no sg13g2_ebufn_2, so the kit-only counter has no bus drivers and its column lines toggle with the count.
     - wrong result
     - The read-out is a module of its own kept as a black box; the kit-only version instantiates sg13g2_ebufn_2 with TE_B from SEL through sg13g2_inv_1, the own version ud_cntro_1. The gate-level testbench compares COL with ``8'bz`` by ``===`` while SEL is low.
     - The read-out of both versions is block/netlist/pixel_readout_kit.v, sg13g2_ebufn_2 with TE_B from SEL through sg13g2_inv_1, and the behavioural read-out is used only as the reference in simulation. ``make blocktest`` compares COL of both routed netlists with ``8'bz`` by ``===`` while SEL is low, at counts 0, 85, 127, 128, 170 and 255, in every CI run; tests/test_blocktest.py, test_readout_driving_always_fails, gives it a read-out that drives COL at all times, which fails. The flow sets ``DONT_BUFFER_PORTS``, so that no port buffer follows a driver. Not covered yet: ud_cntro_1 in the own version (plan:cell:ud_cntro_1)
   * - 2
     - Counted simulations times measured seconds put characterisation at about 30 minutes on 8 cores against 10 budgeted, and 256 increments of two counters at over 15 minutes per corner.
     - blocks sign-off
     - Budgets are counted simulations times measured time, at 8 cores with an estimate for 2. One ngspice process per arc with a ``.control`` loop, bisection started from the neighbouring point, side states found at the table's corners, capacitance-only extraction and a 64-pulse window.
     - Characterisation of the three combinational central cells at both corners runs 8476 transients and 88 operating points in 106 ngspice processes, in 182 s on 8 cores (``make views``, 24 minutes of processor time, so about 12 minutes on 2 cores). Each process loads the models once and runs its transients from a ``.control`` list, and a side state is swept over the whole table only where the probes at the table's corners and centre disagree. The cell build and ``signoff run`` are timed in the closing note of each issue. The constraint searches, clock trains and running-clock setups of ud_tffr_1, with every value tried again at the largest load, took 7842 transients in 612 s on 8 workers for both corners. The energy bench of both extracted blocks takes 16 pulses, one every 4 periods, and about 23 minutes per corner in CI, the two corners side by side. Not covered yet: the bench's budget of 8 minutes per corner and CI within 60 minutes on 2 cores (plan:budget:counter_energy).
   * - 3
     - At count 0x7F a DISC pulse 0.5 ns before a CLK rise at the slow corner reaches bit 0 at once and bit 7 up to 1.4 ns later, so the count becomes 0x00; a latch cleared only by read-out counts one pulse on every clock.
     - wrong result
     - DISC clocks a toggle flop, and a synchroniser in the CLK domain makes a one-cycle count enable. ud_hitlatch_1 is only the hit flag, set by DISC and cleared by CLR_B. Rows 13 and 16 amend this fix.
     - Superseded by rows 13 and 16, whose request flag and three-flop synchroniser the block is built with. ``make blocktest`` counts from reset through 127 to 128 and 255 to 0 on both routed netlists, with DISC rising 10 to 50 ps before a CLK rise, DISC during reset, and DISC high for longer than the dead time, in every CI run. Icarus ignores timing checks, so a setup violation of the first synchroniser flop shows only in the count. Not covered yet: ud_hitlatch_1 as the hit flag (plan:cell:ud_hitlatch_1)
   * - 4
     - An LFSR stage made of a flop and an XOR and cleared to zero stays at zero for ever.
     - wrong result
     - The feedback gate is an XNOR, whose lock-up state (all ones) the zero reset never reaches. A block test checks that the LFSR leaves its reset state after one clock.
     - not covered yet: plan:cell:ud_lfsrbit_1
   * - 5
     - The single-stage entry ``A&B | A&C`` builds 8 transistors where 6 are allowed, and a count of twice the literals still passes.
     - minor
     - The device count is taken from the built N and P graphs: one device per distinct input in each network of a single-stage cell, one per literal in a stage of a multi-stage cell.
     - tests/test_network.py, test_device_count_refuses_a_repeated_input; for stages of a multi-stage cell, tests/test_adders.py, test_full_adder_has_28_transistors and test_full_adder_stages_conduct_for_every_vector (the cell is walked through all 8 vectors of A, B and CI against its stated functions)
   * - 6
     - Two builds of one Magic script give .mag files that differ in their time stamp, so a rebuilt check on .mag fails on every landing.
     - blocks sign-off
     - The Magic Tcl script mag/CELL.tcl is the committed layout view. The .mag and the GDS stay in build/, and signoff judges the templated build/gds/CELL.gds.
     - signoff rebuilt (mag/\*.tcl against build/mag/\*.tcl) in every CI run
   * - 7
     - A clocked inverter has CLK on its N side and CLK_B on its P side, so no gate order is common to both networks and the clocked cells cannot be drawn.
     - wastes a day
     - A stage declares complementary pairs, which the Euler search treats as one label (``udal.euler.trails`` takes the pairs) and the layout draws as one poly column cut between the strips.
     - tests/test_clocked.py, test_pairs_share_a_column: every clocked and transmission stage of ud_tffr_1 has a common order with no break and its pair in one column, and the same clocked stage without its pair has none; test_clocked_stage_without_a_complement_is_refused and test_transmission_pair_that_is_not_complementary_is_refused. ud_tffr_1 is drawn with six cut poly columns and passes signoff's drc and lvs in every CI run
   * - 8
     - networkx's planarity embedding of the N graph of ud_a2oa21oi_1 keeps 4 of its 5 arcs, so a dual built from its faces loses the C1-C2 series pair.
     - wastes a day
     - The dual is built on the series-parallel decomposition of the N graph. networkx holds the graphs, counts their vertices and arcs and finds the Euler trails.
     - tests/test_network.py (4 vertices and 5 arcs in each graph, C1 and C2 in series, A1 and A2 in parallel); fault dual_series. A mirror stage's P network is built on the same decomposition, reflected about the output: tests/test_adders.py, test_carry_networks_share_one_structure and test_carry_paths_cross_at_most_two_devices
   * - 9
     - The kit-only counter spends 19 fJ per flop per idle cycle at tt, so merging toggle and carry logic alone gives an energy ratio of 0.82 at best and about 0.91 in practice, against 0.85 required.
     - blocks sign-off
     - The counter cells gate their internal clock with their own enable, with a budget of 8 fJ per idle cycle per slice at tt. The bench states its stimulus and reports idle energy per cycle too.
     - On the extracted ud_tffr_1 the idle bench (benches/tffr_idle.sp, cell supply plus the CLK pin's charge) gives at most 6.17 fJ per cycle at typ_1p20V_25C and 4.93 fJ at slow_1p08V_125C, against 26.3 and 21.3 fJ for sg13g2_dfrbp_1 in the same deck, as signoff's [[spec]] row tffr_idle_energy (at most 8 fJ) in every CI run; the bench gives 0.81 to 0.83 times a hand estimate of the capacitance on CLK (tests/test_benches.py). The bench counter_energy (doc/energy.md) states its stimulus, 16 DISC pulses one every 4 periods at 100 MHz, reports the idle energy per cycle of both versions, and drives every input of each version through an sg13g2_buf_2 on that version's own supply. signoff's row energy_ratio reads 0.739 at typ_1p20V_25C and 0.741 at slow_1p08V_125C against at most 0.85, with idle ratios of 0.556 and 0.557, in every CI run
   * - 10
     - With internal energy on output arcs only, a flop's CLK pin carries none, and the kit's dfrbp_1 tables include load energy, so a Liberty sum reads 1.57 times the simulated counter.
     - blocks sign-off
     - Hidden energy on every input pin under ``when`` conditions. The second estimate of the bench sums the project's own characterisation of every cell used, kit cells included.
     - For the combinational central cells, every input carries hidden energy under a ``when`` for each side state in which no output switches, and signoff's arcs check compares each pin's rise plus fall energy with ngspice within a factor of 1.35 at both corners. Each half of a characterisation run starts from a DC operating point, so a node left floating by the previous edge starts from where leakage leaves it. ud_tffr_1 carries hidden energy on CLK for the idle cycle, with the item at slow_1p08V_125C on signoff/pending. The energy bench's second estimate (``make estimate``, doc/energy.md) characterises the 22 kit cells of both routed netlists with the project's characteriser on ``signoff extract`` netlists and has OpenSTA report power from a gate-level run of the bench's stimulus, using no number of the kit's Liberty. Run once on the build of ``.ci/run`` of commit 065f18d, it gave 1601 and 2170 fJ per increment against the bench's 2237 and 3027 fJ, 0.716 and 0.717 of them, within the factor of 1.5, and tests/test_energy_estimate.py shows that the comparison fails when either side is halved. It is not run in CI.
   * - 11
     - signoff compares the capacitance of input pins only, so a three-state output capacitance taken with the driver on passes every check.
     - blocks sign-off
     - The project's own simulation of the extracted ud_cntro_1 with SEL low compares charge over swing with the Liberty value, and the fault is a command fault on that test.
     - not covered yet: plan:fault:cntro_cap_on
   * - 12
     - The flow's fill list includes decap_4 and decap_8; one decap_8 leaks more than a dfrbp_1, so the leakage ratio measures die area.
     - wrong result
     - Both blocks list only the kit's fill cells as fillers.
     - ``FILL_CELLS`` in block/flow/common.mk lists sg13g2_fill_1, _2, _4 and _8 for both versions. ``make block`` (``python -m udal.blocksummary``) reads the placed cells of each version's final DEF and fails on any physical-only cell that is not one of those four, in every CI run; tests/test_blocksummary.py, test_decap_cell_fails, gives it a decap_4. The extracted blocks hold no physical-only device. The second estimate's sum of the characterised leakage of every instance gave 14.46 and 13.06 nW against the bench's 16.15 and 15.71 nW at typ_1p20V_25C, 0.895 and 0.831 of them, within the factor of 1.5, run once on the build of ``.ci/run`` of commit 065f18d
   * - 13
     - With CLK edges at 0 and 10 ns and DISC pulses at 2 and 6 ns, the DISC toggle flop goes to 1 and back to 0 before the edge at 10 ns, so the synchroniser sees no change and both hits are lost, while HIT is set. Any even number of pulses between two edges is lost.
     - wrong result
     - Holds for the plan: a toggle carries only the parity of the pulses. A hit must set a flag that DISC alone can set and that a synchronised acknowledge clears, counted once per request, with the dead time restated and the bench's pulse spacing kept above it.
     - The rising edge of DISC sets a request flag (sg13g2_dfrbp_1 with its data tied high) that only the enable and RESET_B clear. ``make blocktest`` sends 1 to 6 pulses between two CLK edges, and two pulses 8 ns apart across an edge, which count once, on both routed netlists in every CI run. Not covered yet: ud_hitlatch_1 as the request flag (plan:cell:ud_hitlatch_1)
   * - 14
     - With the internal clock formed as CLK and T, T rising 1 ns after a CLK rise toggles Q with no new CLK edge; formed as CLK or not T, T falling before a CLK rise makes an internal edge. CI comes from a rippling carry chain, so such changes are normal, and a setup bisection then only returns the bench's low time.
     - wrong result
     - Holds for the plan, which gates the clock with T or CI directly. T and CI are held in a latch that is transparent while CLK is low, and the latch is counted in the 8 fJ idle budget. Enable pulses in both clock phases are to be tested.
     - ud_tffr_1 holds T in a latch written while CLK is low, and its NAND of CLK and the latched T is the internal clock. The switch-level walk of its stages (tests/test_clocked.py, test_toggle_flop_passes_every_check) changes every input from every input vector once, so T rises and falls in both clock phases and RESET_B is asserted and released in each; the same cell with its latch written while CLK is high fails it (test_walk_catches_a_broken_flop). On the extracted cell, the toggle bench (benches/tffr_toggle.sp, T moved 1 ns after and 2 ns before a CLK rise and pulsed in both phases, RESET_B in each phase) gives 0 wrong samples of 40 at both corners, as signoff's [[spec]] row tffr_toggle in every CI run. Not covered yet: ud_cntbit_2 (plan:cell:ud_cntbit_2)
   * - 15
     - An extracted counter that misses increments at the slow corner spends less energy, and the bench still divides by 64 pulses, so energy_ratio improves and passes.
     - wrong result
     - Holds for the plan. The bench reads both extracted counters in the same ngspice run and requires 0 before the window and 64 after it at every corner, and reports no ratio otherwise.
     - The bench counter_energy reads COL of both versions in the same ngspice run before and after its window of 16 pulses, at both corners in every CI run, and prints no ratio and exits with an error unless each reads 0 and then 16, with every bit within 10% of a rail (tests/test_energy_bench.py, test_missed_count_gives_no_ratio and test_count_bit_between_rails_fails). The gate-level run of the second estimate checks the same read-outs on both routed netlists, and fails for an own netlist whose fifth counter bit has T tied low (tests/test_energy_gatelevel.py, test_counter_that_misses_counts_fails)
   * - 16
     - With two synchroniser flops the edge detector must XOR the first and the second, so a late-settling first flop passes to the carry chain, and at count 127 some slices see the enable before the next edge and others do not.
     - wrong result
     - Holds for the plan. A third flop is added in the CLK domain and the count enable is formed from the second and third flops only, in both versions.
     - Three sg13g2_dfrbp_1 sample the request, and the enable is sync2 and not sync3, in both versions (the RTL and block/netlist/pixel_counter_own.v). ``make blocktest`` counts through 127 to 128 on both routed netlists with DISC rising inside the first flop's setup window, in every CI run. Icarus does not model a late-settling flop, so this case checks the logic that follows it, not its metastability
   * - 17
     - Two extracted blocks of at least 700 devices each cost about 6 s per clock period in ngspice, so 64 pulses at one every 4 periods take about 28 minutes per corner and CI about 75 minutes.
     - blocks sign-off
     - The bench takes N pulses, sized from a measured run of 10 periods so that one corner takes at most 8 minutes, and at least 16. Idle energy comes from 4 periods after the window.
     - ``python -m udal.energy.sizing`` timed the first 10 periods of the bench on both extracted blocks at 22.4 s per period, so 8 minutes hold 4 pulses, and the bench keeps the minimum of 16 with idle energy from 4 periods after the window. Each corner then took about 25 minutes, against 8, and the bench's time limit in signoff/udal.toml is 45 minutes. The two corners run side by side, and the CI time with the bench is given in doc/energy.md
   * - 18
     - At count 1 the gated clock rises at 30.1 ns and a neighbour fires at 29.9 ns, so T0 falls at 30.15 ns. Bit 0's latch holds 0, bit 1's, one and2 delay later, holds 1, and the count goes from 1 to 3.
     - wrong result
     - The inhibit passes a flop in the CLK domain and acts on the enable of the block's clock gate, so one decision holds for every bit. Tests move NHIT within 0.2 ns of the enabling edge at counts 1 and 127.
     - The inhibit flop allow_flag samples !MASK and ud_a2oa21oi_1's inverted majority of NHIT, and its output drives the enable of sg13g2_lgcp_1 with the count enable, so one decision holds for every bit. ``make blocktest`` moves NHIT and MASK 0.2 and 0.1 ns before and after the enabling CLK edge at counts 1 and 127 on both routed netlists, and runs one pulse with each of the 16 values of MASK and NHIT, in every CI run
   * - 19
     - Dead-time cases at phases k/8 of a period with a second pulse 2.5 periods later put DISC edges on CLK edges at k = 0 and k = 4, where the zero-delay RTL reference counts 1 or 2 by event order.
     - wastes a day
     - The phases are (k + 0.5)/8. A second pulse 1.5 periods later always counts once, one at the stated bound always twice, and 2.5 periods has a table of expected counts per phase.
     - ``make blocktest`` puts the first pulse at (k + 0.5)/8 of a period after a CLK rise for k = 0 to 7, with second pulses 1.5 periods later (one count), at the dead time (two counts) and 2.5 periods later (the table in the block's document, section "Gate-level test"), on both routed netlists in every CI run
   * - 20
     - At the slow corner a first pulse at -0.3 ns, the enable from 20.5 to 30.5 ns and the clear's release at about 30.6 ns plus recovery lose a second pulse at 30.7 ns, 3.1 periods after the first.
     - minor
     - The dead time is stated as three periods plus 1.5 ns and tested at that bound.
     - The block's document states the dead time as three periods plus 1.5 ns. ``make blocktest`` sends a second pulse at that bound after first pulses at eight phases and 0.1 ns after a CLK rise, the closest case, which comes 1.6 ns after the count edge, on both routed netlists with their typical and their slow_1p08V_125C SDF in every CI run. Icarus ignores timing checks, so the recovery of the request flag at that pulse was taken once from OpenSTA on the routed netlists and parasitics: +0.901 ns (own) and +0.777 ns (kit) of slack at slow_1p08V_125C (the block's document, section "Gate-level test"). That figure is not recomputed in CI
   * - 21
     - The master stage and the slave keeper of ud_tffr_1 read Q itself. At typ_1p20V_25C with T high, the extracted cell never toggles with 100 fF on Q and a 300 ps CLK high pulse, nor with 300 fF and any pulse up to 500 ps, while its Liberty allows 0.3 pF and a 219 ps pulse.
     - wrong result
     - The master and the slave keeper read the inner node QI, which a small inverter makes from SB, and an output inverter of its own drives Q, as in the kit's flops.
     - The bench tffr_pulse (src/udal/pulsebench.py), as signoff's [[spec]] row tffr_pulse in every CI run, toggles the extracted cell with T high at the Liberty minimum CLK high and low widths of every slew, in single pulses and in back-to-back trains, at 0.3 pF and 0.001 pF: 0 wrong samples of 176 at both corners. The fault q_in_loop puts Q back in the loop and must fail that row. The characteriser tries every constraint and pulse-width value at the largest load of the delay index and searches it again there where it fails (tests/test_flop_confirmation.py). On the cell before the repair the minimum RESET_B low pulse found at 1 fF did not clear Q at 0.3 pF.
   * - 22
     - A repair that makes RESET_B reachable by putting its own Metal2 into its PIN breaks the specification's rails and pins on Metal1, and signoff's lef check would not notice.
     - wrong result
     - Pins stay on Metal1. The generator never puts a pin net on Metal2, so a pin's pieces are joined on Metal1 and poly, and the LEF writer lists every Metal2 and Via1 shape under OBS.
     - tests/test_adders.py, test_pins_never_take_metal2: the built LEF of ud_tffr_1 has Via1 shapes under OBS and none on the Metal1 of a pin, and a Via1 moved onto RESET_B is found. signoff's lef check in every CI run, and the pin access check of row 23, which every cell passes.
   * - 23
     - 112 placements of ud_tffr_1 took 852 s on 2 threads (173 s for sg13g2_dfrbp_1), so a sweep of four flop-like cells alone would break 60 minutes of CI on 2 cores.
     - blocks sign-off
     - The check places each cell at the 7 offsets that the 0.42 um Metal2 tracks allow against the 0.48 um site, in one R0 row and one MX row with both orientations each (28 placements), with cells in parallel and a budget of 5 minutes on 8 cores.
     - ``make pinaccess`` (src/udal/pinaccess.py) in every CI run: each placement is one OpenROAD run with one thread, on as many workers as the machine has cores, and every cell of the table passes at all 28 placements. The closing note of each issue gives its time on 8 cores. tests/test_pinaccess.py, test_kit_flop_passes_everywhere: sg13g2_dfrbp_1 passes at all 28 placements.
   * - 24
     - When one pin has no access point, pin_access stops with a Tcl error and stores none, so a check that reads the database reports every pin of every placement as missing. A test written as failing at the offset that OBS leaves open has its sense backwards.
     - minor
     - The check reads the router's DRT-0073 lines, and its test cell must pass at the open offset and fail at the others.
     - tests/test_pinaccess.py: test_open_column_passes_at_one_offset_only (a test cell whose pins are open at one offset passes there and fails at the other six in all four orientations), test_log_names_the_failing_placements, test_log_without_end_marker_fails, test_log_with_unknown_error_fails and test_log_naming_a_pin_the_cell_lacks_fails. A placement whose pin fails is run again with that pin unconnected, so that every pin without an access point is named.
   * - 25
     - Back-to-back CLK pulses at ud_tffr_1's single-pulse minimum widths lose toggles.
     - wrong result
     - CLK widths are widened until trains of eight pulses toggle in time.
     - Trains in the bench tffr_pulse (spec row tffr_pulse); tests/test_flop_trains.py
   * - 26
     - A T edge at ud_tffr_1's Liberty setup is lost when CLK runs at its minimum widths.
     - wrong result
     - T's setup is searched again with CLK running at its Liberty widths.
     - Bench tffr_setup (spec row tffr_setup); tests/test_flop_running.py
