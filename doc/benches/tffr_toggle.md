# ud_tffr_1 toggle bench

ud_tffr_1 is a toggle flop with an asynchronous active-low reset. Q toggles on a rising CLK edge when T is 1 and holds otherwise, and RESET_B low clears Q whatever CLK and T do. T is held in a latch that is transparent while CLK is low, and the latched T gates the internal clock. The bench `benches/tffr_toggle.sp` drives the cell through the input changes that such a gated clock can get wrong and compares Q with a sequence worked out by hand from the function.

## Stimulus

Every input comes from a source whose high level is `{vdd}`, with straight edges of 100 ps from 0 to 100 %. CLK runs at 100 MHz (period 10 ns, high for 5 ns) and first rises at 5 ns. Q is loaded with 5 fF. The run lasts 153 ns.

| Time (ns) | Input | Case | Q after |
|---:|---|---|---|
| 0 to 1 | RESET_B low | start-up clear, CLK low | 0 |
| 16 | T rises | 1 ns after the rise at 15 ns, so that rise holds | 0 |
| 25, 35, 45 | CLK rises, T high | toggles | 1, 0, 1 |
| 53 | T falls | 2 ns before the rise at 55 ns, so that rise holds | 1 |
| 66 to 68 | T pulse | within a high phase, no toggle | 1 |
| 81 to 83 | T pulse | within a low phase, no toggle | 1 |
| 87 to 88.5 | RESET_B low | asserted and released within a high phase (T low) | 0 |
| 91 | T rises | held high until 143 ns | 0 |
| 95 | CLK rises | toggles | 1 |
| 102 to 103.5 | RESET_B low | asserted and released within a low phase | 0 |
| 105 | CLK rises | toggles after the release | 1 |
| 112 to 117 | RESET_B low | asserted while CLK is low and held over the rise at 115 ns, released while CLK is high | 0 |
| 125 | CLK rises | toggles | 1 |
| 127 to 132 | RESET_B low | asserted while the internal clock is high, released while CLK is low | 0 |
| 135 | CLK rises | toggles | 1 |
| 143 | T falls | 2 ns before the rise at 145 ns, so Q holds | 1 |

Q is sampled 1.5 ns after every CLK edge and 1 ns after every RESET_B edge, 40 samples in all, and the first sample is taken at 0.5 ns while the start-up reset is asserted. The expected level of each sample is written in the deck as the vector `expected`, next to the vector `times` of sample times.

## Figures

| Figure | Definition | Limit |
|---|---|---|
| `samples` | number of samples compared | 40 |
| `wrong_samples` | samples where Q is on the other side of half the supply from the expected level | 0 at both corners |

## Results

These figures come from `signoff run signoff/udal.toml --only drawn,spec` on the cell extracted from its layout (Magic, capacitance only), in this working tree before commit. The same deck on the schematic gave the same counts.

| Corner | samples | wrong_samples |
|---|---:|---:|
| typ_1p20V_25C | 40 | 0 |
| slow_1p08V_125C | 40 | 0 |

signoff runs the deck at both corners as the [[bench]] tffr_toggle, and the [[spec]] row tffr_toggle holds `wrong_samples` to 0.
