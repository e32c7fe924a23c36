# ud_tffr_1 setup bench

Static timing checks the setup of T against a CLK rise and the minimum CLK high and low widths, each on its own. The Liberty of ud_tffr_1 therefore promises that a T edge which meets its setup is taken at every clock whose phases meet their minimum widths. This bench holds the extracted cell to that promise. It runs CLK at its Liberty minimum widths, moves T once at exactly its Liberty setup before a rise, and checks that the flop moves at that rise and at every later one where T rose, and at none of them where T fell.

The bench looks for a fault of the latch that holds T. The latch is transparent while CLK is low and gates the internal clock, so T's move reaches the gate only once CLK has fallen. Where the setup of T is longer than the CLK low width, a T that meets its setup arrives while CLK is still high, the latch settles only just before the next rise, and the gated clock gives a short pulse that the slave does not take. A toggle delayed by a late latch also leaves the next minimum-width period too short for the storage loop. The characteriser searches the setup of T with the clock running at its Liberty widths for both faults (see the README, section "Flops").

The bench is the command `python -m udal.setupbench` (source in src/udal/setupbench.py), which signoff runs once for each corner as the [[bench]] tffr_setup. It reads lib/CORNER/ud_tffr_1.lib, so the bench follows the committed Liberty of that corner. It shares the deck writer, the sample judge and the split into parts of whole slews with the bench tffr_pulse (doc/benches/tffr_pulse.md).

## What it takes from the Liberty

| Item | Where in the Liberty |
|---|---|
| CLK high and low widths at each slew | `min_pulse_width` of pin CLK, `rise_constraint` and `fall_constraint` |
| Setup of T rising and of T falling | `setup_rising` of pin T against CLK, `rise_constraint` and `fall_constraint`, read where the T slew equals the CLK slew |
| Slews | every slew of the width tables, each of which must also be a slew of the setup tables, and 0.2 ns between them |
| Loads | the largest and the smallest value of the load index of the CLK to Q tables |
| Sample delay | twice the largest CLK to Q delay plus output transition at the largest load, over all slews and both edges |
| Expected levels | the `ff` group (clear, next state) and the function of Q |

At 0.2 ns the widths and setups are read as OpenSTA reads a table between its index points, on straight lines between the neighbouring values in each index. The setup tables must have equal indices, so the value where both slews are equal does not depend on which index is the T slew. A missing or garbled table, or a slew outside an index, stops the bench with an error, and signoff counts it as failed.

## Stimulus

Two instances of the cell share every input source, and one has the largest load on Q, the other the smallest. Each run starts from a DC operating point with RESET_B low, and RESET_B rises with its 50% point at 0.5 ns on a 100 ps edge. CLK and T edges are made as the characteriser makes them (straight ramps of the full swing in slew / 0.6), and T has the same slew as CLK.

CLK gives high pulses back to back, each high phase and each low phase between them at its Liberty width. T starts at the level opposite to its move and moves once, with its 50% point at its Liberty setup before the third rise. Each run stops CLK low after a number of rises counted from the third, and Q is sampled once, one sample delay after the last rise.

| T | Rises from the third on | Q expected |
|---|---|---|
| rises | 1, 2 and 3 | the flop moves at each of them from the clear: 1, 0 and 1 |
| falls | 1 and 2 | the flop moves at the first two rises only: 0 |

A run of one length alone would pass a flop that makes two wrong moves, so the lengths are run in pairs. The third rise comes after a running clock, so the low phase before it is the Liberty width. Where the setup is longer than that width, T moves while CLK is still high. A setup that reaches back past the second rise stops the bench with an error, because T would then be set up for that rise as well.

At each of the 5 slews there are 5 runs, each sampled at both loads.

## Figures

| Figure | Definition | Limit |
|---|---|---|
| `samples` | samples compared, one for each run at each load | 50 |
| `wrong_samples` | samples where Q is on the other side of half the supply from the expected level, or on it | 0 at both corners |
| `wrong_samples_largest_load` | the same for the instance with the largest load | |
| `wrong_samples_smallest_load` | the same for the instance with the smallest load | |

The bench prints each wrong sample with its load, slew, T edge, setup and run length.

## Results

These figures come from `signoff sim signoff/udal.toml tffr_setup tffr_pulse --corner typ_1p20V_25C` and the same with `--corner slow_1p08V_125C`, on the cell extracted from its layout (Magic, capacitance only) by `signoff extract`, with the Liberty of this release. Both corners ran side by side on 8 cores, each with both benches, in 1.6 minutes at typ_1p20V_25C and 2.1 minutes at slow_1p08V_125C.

| Corner | samples | wrong_samples | at 0.3 pF | at 0.001 pF |
|---|---:|---:|---:|---:|
| typ_1p20V_25C | 50 | 0 | 0 | 0 |
| slow_1p08V_125C | 50 | 0 | 0 | 0 |

The bench moves T at the CLK slew only. A T edge far slower than the clock period fails where the bench does not look: with T at 2.5074 ns against CLK at 0.0186 ns at typ_1p20V_25C, T rising at its setup of 534.3 ps is taken at the set-up rise, but the move at the next rise is lost at the smallest load. tests/test_setupbench.py keeps this case as a listed miss, which does not fail CI.

The [[spec]] row tffr_setup holds `wrong_samples` to 0 at both corners, and the fault single_edge_setup, which writes the single-edge setups into the Liberty, must fail it.
