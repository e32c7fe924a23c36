# ud_tffr_1 minimum pulse bench

The Liberty of ud_tffr_1 gives a minimum CLK high width and a minimum CLK low width at each input slew, and static timing takes them as good at every load of its delay tables. The characteriser finds these widths at the smallest load. If the output pin hangs on a node that the storage loop reads, a large load slows that node and the cell can lose toggles at pulses that its Liberty allows. The design review found this on ud_tffr_1 ("Design review of the udal plan", section 21, Output pin inside the storage loop). This bench toggles the extracted cell with T high at exactly the Liberty widths, with Q at the largest and at the smallest load of the Liberty tables, and counts the samples of Q that are not what the Liberty function says.

The bench is the command `python -m udal.pulsebench` (source in src/udal/pulsebench.py), which signoff runs once for each corner as the [[bench]] tffr_pulse. It reads lib/CORNER/ud_tffr_1.lib, so the bench follows the committed Liberty of that corner. It writes its deck into signoff's run folder, runs ngspice in batch on one thread, and prints its figures.

## What it takes from the Liberty

| Item | Where in the Liberty | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| CLK high width at each slew | `min_pulse_width` of pin CLK, `rise_constraint` | 0.219, 0.527, 0.795 and 1.081 ns | 0.368, 0.709, 1.115 and 1.533 ns |
| CLK low width at each slew | `min_pulse_width` of pin CLK, `fall_constraint` | 0.199, 0.449, 0.618 and 0.769 ns | 0.317, 0.624, 0.897 and 1.146 ns |
| Slews | the index of both width tables | 0.0186, 0.51636, 1.263 and 2.5074 ns | the same |
| Loads | the largest and the smallest value of the load index of the CLK to Q tables | 0.3 and 0.001 pF | the same |
| Sample delay | twice the largest CLK to Q delay plus output transition at the largest load, over all slews and both edges | 8.075 ns | 12.372 ns |
| Slew thresholds | `slew_lower_threshold_pct_rise` and `slew_upper_threshold_pct_rise` | 20 and 80 % | the same |
| Expected levels | the `ff` group (clear, next state) and the function of Q | 0 after the clear, then a toggle at each CLK rise | the same |

A missing or garbled table, a width that is not positive, or a load index that differs between the four CLK to Q tables stops the bench with an error, and signoff counts it as failed.

## Stimulus

Each slew of the width tables is a run of its own, four runs in one deck. Two instances of the cell share every input source, and one has the largest load on Q, the other the smallest. T is held at the supply. Each run starts from a DC operating point with RESET_B low, and RESET_B rises with its 50% point at 0.5 ns on a 100 ps edge.

CLK edges are made as the characteriser makes them. Each is a straight ramp of the full swing in slew / 0.6, the time that puts the 20% to 80% slew at the Liberty slew, and a pulse width is the time between its two 50% points. Where a width is shorter than the ramp, the pulse is a triangle through both 50% points and does not reach the far rail (at 2.5074 ns, for example, the 1.081 ns high pulse at typ_1p20V_25C peaks at 63% of the supply).

| Step | CLK | Q expected after it |
|---|---|---|
| 0 | low, RESET_B low until 0.5 ns | 0 |
| 1 | a high pulse of the Liberty CLK high width, after a long low time | 1 |
| 2 | a second such high pulse | 0 |
| 3 | a rise, and CLK stays high | 1 |
| 4 | a low pulse of the Liberty CLK low width, after a long high time | 0 |
| 5 | a second such low pulse | 1 |

Q of each instance is sampled once after the release of RESET_B and once after every CLK rise, each time one sample delay after the rise's 50% point. A Q that toggles as its Liberty says crosses half the supply within its delay of the rise, so by the sample it has had more than its delay plus twice its transition to settle, at the largest load. Every CLK edge that is not the second edge of a pulse starts at least 1 ns after the sample before it and after the end of the edge before it, so the long low and high times last at least the sample delay plus 1 ns. The runs use a time step of at most 10 ps.

## Figures

| Figure | Definition | Limit |
|---|---|---|
| `samples` | samples compared, 6 for each run and load | 48 |
| `wrong_samples` | samples where Q is on the other side of half the supply from the expected level, or on it | 0 at both corners |
| `wrong_samples_largest_load` | the same for the instance with the largest load | |
| `wrong_samples_smallest_load` | the same for the instance with the smallest load | |

The expected levels run on from the clear regardless of what Q did before. A lost toggle therefore makes Q disagree with every later sample of its run until another toggle is lost, so the count is not a count of lost toggles. The bench prints each wrong sample with its load, slew, step and time.

## Results

These figures come from `signoff sim signoff/udal.toml tffr_pulse --corner typ_1p20V_25C` and the same with `--corner slow_1p08V_125C`, on the cell extracted from its layout (Magic, capacitance only) by `signoff extract`, with the Liberty of this release. Its master stage and slave keeper read the inner node QI, and an output inverter of its own drives Q.

| Corner | samples | wrong_samples | at 0.3 pF | at 0.001 pF |
|---|---:|---:|---:|---:|
| typ_1p20V_25C | 48 | 0 | 0 | 0 |
| slow_1p08V_125C | 48 | 0 | 0 | 0 |

The cell of the previous release, whose master stage and slave keeper read Q itself, gave 4 wrong samples of 48 at both corners, all at 0.3 pF. There, neither CLK high pulse toggled Q at any slew, while the plain rise and both low pulses did, so each run showed one wrong sample. The [[spec]] row tffr_pulse holds `wrong_samples` to 0 at both corners.
