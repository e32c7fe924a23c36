# ud_tffr_1 minimum pulse bench

The Liberty of ud_tffr_1 gives a minimum CLK high width and a minimum CLK low width at each input slew, and no minimum period, so static timing accepts every clock whose phases each meet their minimum, at every load of the delay tables. This bench holds the extracted cell to that promise. It toggles the cell with T high, first with single pulses of each minimum width, then with trains of back-to-back pulses whose phases are at or near their minimums, with Q at the largest and at the smallest load of the Liberty tables, and it counts the samples of Q that are not what the Liberty function says.

The bench looks for two kinds of fault. If the output pin is a node of the storage loop, a large load slows that node and can stop a toggle at a pulse that the Liberty allows ("Design review of the udal plan", section 21, Output pin inside the storage loop). If a width is only long enough for a single pulse, a high pulse at that width leaves the slave node just past half the supply, the slave and then the master resolve slowly, and a CLK rise one minimum low phase later finds the master still holding the old state, so the toggle is lost. The characteriser widens the CLK widths for the second fault (see the README, section "Flops").

The bench is the command `python -m udal.pulsebench` (source in src/udal/pulsebench.py), which signoff runs once for each corner as the [[bench]] tffr_pulse. It reads lib/CORNER/ud_tffr_1.lib, so the bench follows the committed Liberty of that corner. It splits the runs into groups of whole slews, at most one group for each core of the machine, writes the deck of each group into a folder of its own under signoff's run folder, runs the decks side by side in ngspice batch mode with one thread each, and prints its figures.

## What it takes from the Liberty

| Item | Where in the Liberty | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| CLK high width at each slew | `min_pulse_width` of pin CLK, `rise_constraint` | 0.2632, 0.5923, 0.898 and 1.2306 ns | 0.446, 0.7896, 1.2475 and 1.7243 ns |
| CLK low width at each slew | `min_pulse_width` of pin CLK, `fall_constraint` | 0.2483, 0.5227, 0.7291 and 0.9134 ns | 0.4016, 0.7184, 1.0411 and 1.3479 ns |
| Slews | the index of both width tables | 0.0186, 0.51636, 1.263 and 2.5074 ns | the same |
| Loads | the largest and the smallest value of the load index of the CLK to Q tables | 0.3 and 0.001 pF | the same |
| Sample delay | twice the largest CLK to Q delay plus output transition at the largest load, over all slews and both edges | 8.014 ns | 12.276 ns |
| Slew thresholds | `slew_lower_threshold_pct_rise` and `slew_upper_threshold_pct_rise` | 20 and 80 % | the same |
| Expected levels | the `ff` group (clear, next state) and the function of Q | 0 after the clear, then a toggle at each CLK rise | the same |

A missing or garbled table, a width that is not positive, or a load index that differs between the four CLK to Q tables stops the bench with an error, and signoff counts it as failed.

## Stimulus

Two instances of the cell share every input source, and one has the largest load on Q, the other the smallest. T is held at the supply. Each run starts from a DC operating point with RESET_B low, and RESET_B rises with its 50% point at 0.5 ns on a 100 ps edge.

CLK edges are made as the characteriser makes them. Each is a straight ramp of the full swing in slew / 0.6, the time that puts the 20% to 80% slew at the Liberty slew, and a pulse width is the time between its two 50% points. Where two edges come closer than the ramp, the two ramps meet short of the rail, so a narrow pulse is a triangle and a train of narrow pulses is a sawtooth through every 50% point (at 2.5074 ns, for example, the 1.2306 ns high pulse at typ_1p20V_25C peaks at 65% of the supply).

At each slew of the width tables there is one run of single pulses:

| Step | CLK | Q expected after it |
|---|---|---|
| 0 | low, RESET_B low until 0.5 ns | 0 |
| 1 | a high pulse of the Liberty CLK high width, after a long low time | 1 |
| 2 | a second such high pulse | 0 |
| 3 | a rise, and CLK stays high | 1 |
| 4 | a low pulse of the Liberty CLK low width, after a long high time | 0 |
| 5 | a second such low pulse | 1 |

Q is sampled once after the release of RESET_B and once after every CLK rise, each time one sample delay after the rise's 50% point. A Q that toggles as its Liberty says crosses half the supply within its delay of the rise, so by the sample it has had more than its delay plus twice its transition to settle, at the largest load. Every CLK edge that is not the second edge of a pulse starts at least 1 ns after the sample before it and after the end of the edge before it, so the long low and high times last at least the sample delay plus 1 ns.

At each slew there are then 16 runs of trains. Each train starts with CLK low, 1 ns after the end of the RESET_B edge, and gives CLK high pulses back to back. Every high phase and every low phase between them is the Liberty width of its phase times a multiple:

| Pulses | High phase | Low phase |
|---|---|---|
| 2 and 3 | 1 | 1 |
| 2 and 3 | 1 | 1.3, 1.6 or 2 |
| 2 and 3 | 1.3, 1.6 or 2 | 1 |
| 16 and 17 | 1 | 1 |

The long trains are the steady state of a clock that runs at the Liberty minimums. Q is sampled once, one sample delay after the last rise, where it must be 0 after an even number of pulses and 1 after an odd number. A train of one length alone would pass a cell that loses two of its toggles, so each length is paired with the next.

The runs use a time step of at most 10 ps.

## Figures

| Figure | Definition | Limit |
|---|---|---|
| `samples` | samples compared: 6 for each run of single pulses and 1 for each train, at each load | 176 |
| `wrong_samples` | samples where Q is on the other side of half the supply from the expected level, or on it | 0 at both corners |
| `wrong_samples_largest_load` | the same for the instance with the largest load | |
| `wrong_samples_smallest_load` | the same for the instance with the smallest load | |
| `wrong_train_samples` | the wrong samples that follow trains | |

The expected levels of a run of single pulses run on from the clear regardless of what Q did before. A lost toggle therefore makes Q disagree with every later sample of its run until another toggle is lost, so the count is not a count of lost toggles. The bench prints each wrong sample with its load, slew, step or train, and time.

## Results

These figures come from `signoff sim signoff/udal.toml tffr_setup tffr_pulse --corner typ_1p20V_25C` and the same with `--corner slow_1p08V_125C`, on the cell extracted from its layout (Magic, capacitance only) by `signoff extract`, with the Liberty of this release. Both corners ran side by side on 8 cores, each with both benches, in 1.6 minutes at typ_1p20V_25C and 2.1 minutes at slow_1p08V_125C.

| Corner | samples | wrong_samples | at 0.3 pF | at 0.001 pF | after trains |
|---|---:|---:|---:|---:|---:|
| typ_1p20V_25C | 176 | 0 | 0 | 0 | 0 |
| slow_1p08V_125C | 176 | 0 | 0 | 0 | 0 |

The [[spec]] row tffr_pulse holds `wrong_samples` to 0 at both corners.
