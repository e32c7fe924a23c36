# Energy proof

udal is judged by the energy that the pixel counter spends per counted hit. The proof takes both routed versions of the block (doc/block.md), extracts them from their GDS, and simulates them side by side in one ngspice session per corner with the same stimulus. The specification asks that the own version spend at most 0.85 times the energy per increment of the kit-only version, at every corner. signoff runs the bench as the [[bench]] counter_energy and judges the locked rows energy_ratio (at most 0.85) and the stretch rows energy_ratio_goal, idle_ratio_goal and leakage_ratio_goal.

## Extraction

`make block` ends with `python -m udal.energy.extract`, which runs Magic (block/energy/extract.tcl) on the final GDS of each version and writes build/energy/pixel_counter_own.spice and pixel_counter_kit.spice. The extraction has devices and capacitance, coupling capacitance included, and no resistance. It keeps the hierarchy, so that each cell is one subcircuit and the block's wiring is the top. The kit buffer sg13g2_buf_2 that drives the inputs is extracted from the kit's GDS in the same way. Nothing extracted is committed.

Magic has one capacitance model for this kit, so both corners simulate the same capacitors. The slow corner's `cap = "wcs"` changes nothing in the extracted netlist.

## Bench

The bench is `python -m udal.energy.bench`, run by signoff at each corner with the cell ud_tffr_1. signoff hands it the models of the corner and its own extraction of ud_tffr_1, and the bench puts that netlist in place of the block's copy of ud_tffr_1 in each of the 8 counter bits. A few nets inside ud_tffr_1 that Magic brought out of the cell to hold their coupling to the block's wiring then keep only that wiring capacitance. Every other cell, kit cells and the other udal cells included, is the block's own extraction from the routed GDS. Each block's cells are renamed with the prefix `own__` or `kit__`, because two extractions of one kit cell can bring out different inner nets.

Each version has three supplies, each at the corner's VDD, and its own copies of the input buffers and output loads.

| Supply | Feeds |
|---|---|
| `vblock_own`, `vblock_kit` | the block's VDD |
| `vclock_own`, `vclock_kit` | the sg13g2_buf_2 that drives the block's CLK |
| `vinput_own`, `vinput_kit` | the sg13g2_buf_2 that drive RESET_B, CLR_B, DISC, SEL, MASK and NHIT[2:0] |

One set of ideal sources with 50 ps edges drives the inputs of both versions' buffers, so load moved onto an input pin is paid from that version's supply. HIT, CSIZE[2:0] and COL[7:0] are each loaded with 10 fF. The simulator runs with Gear integration, reltol 1e-4 and KLU, and a largest step of 5 ns. The trapezoidal rule leaves ringing in the supply currents at rest, which spoils the leakage and idle figures. The fill cells hold metal that is connected to nothing, which has no DC path, so `rshunt` puts 1e15 ohm on every node, a few pW in all.

## Stimulus

CLK runs at 100 MHz, rising at 5 ns and every 10 ns after. Every window starts and ends 3 ns after a CLK fall, where no input moves.

| Time (ns) | Inputs | Purpose |
|---|---|---|
| 0 to 2 | RESET_B and CLR_B low, every other input low | clear both blocks |
| 12 to 17 | SEL high, COL sampled at 16.5 ns | read-out before the window, must be 0 |
| 23 to 663 | DISC high for 3 ns at 24 ns and every 40 ns after, 16 pulses, SEL low | energy window |
| 663 to 703 | no pulse, CLK running | idle window, 4 periods |
| 700 | CLK stops low | |
| 705 to 710 | SEL high, COL sampled at 709.5 ns | read-out after the window, must be 16 |
| 2710 to 2750 | every input static | leakage window, after 2 us to settle |

MASK and NHIT[2:0] stay low, so every pulse may be counted. After the last read-out the column bus floats, and the supply current takes microseconds to settle. In a one-pulse run of both blocks at typ_1p20V_25C the supply power of the own version read 27.6 nW 40 ns after SEL fell, 17.5 nW after 500 ns, 16.0 nW after 2 us and 15.9 nW after 3 us, so the leakage window starts 2 us after SEL falls. A lone sg13g2_ebufn_2 switched off with its output floating on 10 fF showed the same, at 946 pW after 40 ns against 153 pW after 3 us. A pulse every 4 periods lies above the dead time of 3 periods plus 1.5 ns, and each count, with the request clear that follows it, ends inside the pulse's own 4 periods.

## Figures

The energy of a version is the sum over its three supplies of VDD times the current drawn, integrated over the window.

| Figure | Definition |
|---|---|
| `own_energy_per_increment_fj`, `kit_energy_per_increment_fj` | energy over the window of 16 pulses, divided by 16 |
| `own_idle_energy_per_cycle_fj`, `kit_idle_energy_per_cycle_fj` | energy over the idle window, divided by 4 |
| `own_leakage_nw`, `kit_leakage_nw` | mean power over the leakage window |
| `*_block_*`, `*_clock_*`, `*_input_*` | the same per increment and per idle cycle, for each supply alone |
| `own_count_before`, `own_count_after` and the same for kit | the count read on COL |
| `energy_ratio`, `idle_ratio`, `leakage_ratio` | own version over kit-only version |

A COL bit must be within 10% of the supply from a rail at each read-out. When either counter does not read 0 before the window and 16 after it, the bench prints no ratio and exits with an error, so a counter that misses a count can never pass by spending less.

Over 16 increments from zero the counter toggles 31 bits, about 1.9 per increment, close to the average of 2 per increment over the full range of 256.

## Pulse count

The pulse count was sized by `python -m udal.energy.sizing`, which times both blocks over the first 10 periods of the stimulus at typ_1p20V_25C. It ran at 22.4 s per period, with two other ngspice runs on the machine. At that rate the 8 minutes per corner that the design allows hold only 21 periods, 3 pulses after the 6 periods outside the window and the read-outs, so the bench keeps the minimum of 16 pulses, and each corner took about 23 minutes in CI. signoff runs the two corners side by side, and its time limit for the bench is 45 minutes (signoff/udal.toml). With the bench, `.ci/run` took 2642 s on 8 cores. The same run without it took 2870 s when pinned to 2 cores, so with the bench about 70 minutes are expected on 2 cores, against 60. This stands in signoff/pending as plan:budget:counter_energy.

Gear with reltol 1e-4 runs in about half the time of 1e-5. A largest step of 5 ns instead of 1 ns left every energy of a one-pulse run the same to 5 digits and the leakage after 2 us within 0.01%, in 300 s instead of 503 s. The figures of a one-pulse run of both blocks (window, idle and leakage, typ_1p20V_25C) moved as follows against reltol 1e-6.

| reltol | Run time (s) | Window energy, own | Idle energy, own | Leakage, own |
|---|---:|---:|---:|---:|
| 1e-6 | 771 | reference | reference | reference |
| 1e-5 | 409 | +0.02% | +0.08% | -0.2% |
| 1e-4 | 229 | +0.2% | +0.5% | -0.9% |
| 1e-3 | 100 | +3.0% | +3.1% | -14% |

These runs used a flat extraction of both blocks, with the copy of ud_tffr_1 in the routed GDS, and up to four of them ran on the machine at once, so their times compare only roughly.

## Results

These figures come from signoff's run of the bench in `.ci/run` on a clean clone of commit 065f18d, at both corners side by side. Each corner took about 23 minutes (signoff's spec check took 1388 s). Both counters read 0 before the window and 16 after it at both corners.

| Figure | Own, typ_1p20V_25C | Kit-only, typ_1p20V_25C | Own, slow_1p08V_125C | Kit-only, slow_1p08V_125C |
|---|---:|---:|---:|---:|
| Energy per increment (fJ) | 2236.7 | 3026.6 | 1782.0 | 2405.3 |
| Idle energy per clock cycle (fJ) | 308.6 | 554.8 | 245.6 | 440.7 |
| Leakage (nW) | 16.15 | 15.71 | 77.63 | 73.17 |

| Ratio, own over kit-only | typ_1p20V_25C | slow_1p08V_125C | Row | Limit |
|---|---:|---:|---|---|
| `energy_ratio` | 0.739 | 0.741 | energy_ratio | at most 0.85, met |
| `energy_ratio` | 0.739 | 0.741 | energy_ratio_goal (stretch) | at most 0.6, missed |
| `idle_ratio` | 0.556 | 0.557 | idle_ratio_goal (stretch) | at most 0.6, met |
| `leakage_ratio` | 1.028 | 1.061 | leakage_ratio_goal (stretch) | at most 1.0, missed |

The own version leaks 3% more than the kit-only one at typ_1p20V_25C and 6% more at slow_1p08V_125C, so the leakage goal is missed at both corners.

An earlier version of the bench, on a flat extraction of both blocks, each with its own copy of ud_tffr_1 from the routed GDS, read 2359.2 and 3165.7 fJ per increment at typ_1p20V_25C (ratio 0.745) and 1887.9 and 2528.7 fJ at slow_1p08V_125C (ratio 0.747). The hierarchical extraction that the bench now uses, with signoff's ud_tffr_1 in the own version, reads 5.2% less for the own version and 4.4% less for the kit-only one at typ_1p20V_25C. Both extractions hold the same 856 transistors in the own version, and their total capacitance differs by 2%. The cause of the difference was not traced.

## Where the energy goes

The bench's supplies split each version's energy between the block and its input buffers.

| Part, typ_1p20V_25C | Own, per increment (fJ) | Kit-only, per increment (fJ) | Own, per idle cycle (fJ) | Kit-only, per idle cycle (fJ) |
|---|---:|---:|---:|---:|
| Block | 2063.4 | 2846.4 | 274.4 | 517.4 |
| CLK buffer | 137.8 | 149.6 | 34.3 | 37.4 |
| Other input buffers | 35.5 | 30.6 | 0.0 | 0.0 |

The CLK buffer takes about 34 fJ per cycle in the own version and 37 fJ in the kit-only one, so the CLK pins and the clock tree of the two blocks load it about equally. DISC is the only other input that moves in the window.

Inside the block, the power report of the second estimate (below) gives the energy of each instance, grouped by its role. These are OpenSTA's figures on the project's Liberty, which read about 0.72 of the bench's totals, not the bench's own.

| Role, typ_1p20V_25C | Own (fJ per increment) | Kit-only (fJ per increment) |
|---|---:|---:|
| Clock: the CLK buffer, the flow's clock buffers on CLK, DISC and the gated clock, and the clock gate | 877.3 | 814.7 |
| Counter: counter flops and carry logic | 205.2 | 749.5 |
| Synchroniser | 276.3 | 345.6 |
| Request and hit flags | 112.7 | 134.6 |
| Read-out | 9.6 | 9.7 |
| The rest | 120.0 | 116.5 |

The counter is where the two versions differ, 205 fJ against 750 fJ per increment, because the 8 ud_tffr_1 see no clock edge in the 3 periods of each 4 without a count. The flow's clock tree is the largest part in both. It puts three sg13g2_buf_2 on each of CLK, DISC and, in the own version, the gated clock, although each clock has a handful of loads.

## Second estimate

The energy per increment and the leakage of each version are compared once with a second estimate, made by `make estimate` at typ_1p20V_25C.

1. `python -m udal.energy.kitcells` extracts every kit cell that the two routed netlists use with `signoff extract` and characterises it with the project's characteriser, on the same terms as the udal cells, into build/energy/lib/typ_1p20V_25C/. It takes each cell's pins, function, stored bit and three-state condition from the kit's Liberty, and no number. The kit's own tables are not used, because its sg13g2_dfrbp_1 tables include load energy.
2. `python -m udal.energy.estimate` applies the bench's stimulus to both routed netlists in Icarus Verilog, with their typical SDF and behind the same nine sg13g2_buf_2 as in the bench (block/tb/pixel_counter_energy_tb.v), and fails unless both read 0 before the window and 16 after it. It cuts the waveform to the energy window and to the leakage window.
3. OpenSTA (block/energy/power.tcl) reads the project's Liberty of every cell, lib/typ_1p20V_25C/ for the udal cells and the files above for the kit cells, the routed netlist and its SPEF, and the activity of each window, and reports the power of every instance. The energy per increment is the window's power times 640 ns, divided by 16, and the leakage is the power of the leakage window.

The comparison fails when the estimate and the bench differ by more than a factor of 1.5 either way. tests/test_energy_estimate.py shows that it fails when either side is halved.

The figures below come from `python -m udal.energy.estimate` on the build and bench log of the same `.ci/run` (commit 065f18d), after `make kitcells` there, which characterised the 22 kit cells in 141 s on 8 workers (677 flop transients and 126 clock-gate transients among them).

| Version | Figure | Estimate | Bench | Estimate over bench |
|---|---|---:|---:|---:|
| Own | Energy per increment (fJ) | 1601 | 2237 | 0.716 |
| Own | Leakage (nW) | 14.46 | 16.15 | 0.895 |
| Kit-only | Energy per increment (fJ) | 2170 | 3027 | 0.717 |
| Kit-only | Leakage (nW) | 13.06 | 15.71 | 0.831 |

Every figure lies within the factor of 1.5. The estimate reads about 0.72 of the bench for both versions, so its energy ratio, 0.738, is within 0.2% of the bench's. The cause of the common 28% was not traced. The leakage estimate misses the current that each cell's inputs draw through their gates from the cell that drives them, which a cell's own leakage does not hold. An extracted sg13g2_inv_1 with its input high draws 24 pW through its input beside 54 pW from its supply.
