# ud_tffr_1 idle energy bench

In a counter most flops see the clock with T low, so the energy that ud_tffr_1 takes from an idle clock cycle counts for more than its toggle energy. Because the latched T gates the internal clock, an idle cycle switches only the few gates that CLK drives directly. The bench `benches/tffr_idle.sp` measures that energy and, in the same deck, the energy of the kit's flop sg13g2_dfrbp_1 in the same idle state.

## Stimulus

The two cells have their own supplies (`vsupplyt`, `vsupplyd`) and their own CLK sources (`vclkt`, `vclkd`), all at `{vdd}`. CLK runs at 100 MHz with 100 ps edges and first rises at 5 ns. Each Q is loaded with 5 fF, and Q_N of sg13g2_dfrbp_1 is left open. RESET_B clears both cells until 1 ns.

| Time (ns) | ud_tffr_1 | sg13g2_dfrbp_1 |
|---|---|---|
| 0 to 91 | T low, Q at 0 | D low, Q at 0 |
| 91 to 98 | T high for the rise at 95 ns, which sets Q to 1 | D rises at 91 ns and stays high, so the rise at 95 ns sets Q to 1 |
| 98 to 175 | T low, Q at 1 | D high, Q at 1 |

D of sg13g2_dfrbp_1 is held by its own source at the level that Q already has, so every rise reloads the stored value. It is not tied to Q_N, which would toggle the flop on every rise.

Three cycles settle each state. The energy is then integrated over five whole cycles with Q at 0 (32.5 to 82.5 ns, rises at 35 to 75 ns) and five with Q at 1 (122.5 to 172.5 ns, rises at 125 to 165 ns). Each window starts and ends in the middle of a low phase.

## Figures

The energy of one idle cycle is the cell's own supply energy plus the energy that a CMOS clock driver takes from its supply to charge the CLK pin. The second part is VDD times the charge that the CLK source delivers from the start of each rise to the start of the next fall. The charge that returns on the falling edge goes to ground and is not counted.

E = (∫ VDD · I(VDD) dt + VDD · Σ Q(CLK, rising)) / 5

| Figure | Definition | Limit |
|---|---|---|
| `idle_energy_q0_fj` | E of ud_tffr_1 with Q at 0, in fJ | |
| `idle_energy_q1_fj` | E of ud_tffr_1 with Q at 1, in fJ | |
| `idle_energy_fj` | the larger of the two | at most 8 fJ at both corners |
| `dfrbp_idle_energy_q0_fj`, `dfrbp_idle_energy_q1_fj`, `dfrbp_idle_energy_fj` | the same for sg13g2_dfrbp_1 | for comparison |
| `wrong_states` | windows in which a Q crosses half the supply | 0 |

The deck also prints the parts of each figure in joules (`supply_tffr_q0`, `clock_tffr_q0` and so on), over the five cycles.

## Results

These figures come from `signoff sim signoff/udal.toml tffr_idle` at each corner, on the cell extracted from its layout (Magic, capacitance only) by `signoff extract`, for the cell of this release. sg13g2_dfrbp_1 is the netlist that signoff gives for the kit's cell. signoff runs the deck at both corners as the [[bench]] tffr_idle, and the [[spec]] row tffr_idle_energy holds `idle_energy_fj` to at most 8 fJ.

| Corner | ud_tffr_1, Q at 0 (fJ) | ud_tffr_1, Q at 1 (fJ) | `idle_energy_fj` | `dfrbp_idle_energy_fj` |
|---|---:|---:|---:|---:|
| typ_1p20V_25C | 6.14 | 6.17 | 6.17 | 26.3 |
| slow_1p08V_125C | 4.90 | 4.93 | 4.93 | 21.3 |

Nearly all of the ud_tffr_1 figure is the CLK pin. The wiring that the layout adds to CLK is 2.1 fF in the extracted netlist, all on Metal1 and poly. The cell of the previous release had 3.0 fF there, partly on Metal2, and gave 7.54 fJ at typ_1p20V_25C and 6.04 fJ at slow_1p08V_125C. sg13g2_dfrbp_1 takes most of its figure from its own supply, because its internal clock inverters switch on every cycle.

## Hand estimate

The estimate is the capacitance that CLK switches times VDD². An idle cycle switches the gates that CLK drives, so each of them adds its two gate overlaps and, where a channel can form, its channel. An NMOS on CLK inverts only if one of its diffusions is below half the supply while CLK is high, and a PMOS only if one is above half the supply while CLK is low. The levels come from a switch-level walk of the netlist through two idle cycles (`crosscheck.net_levels`). Coupling capacitors on CLK in an extracted netlist count as grounded, and every internal net that rises in the cycle adds its charge as `crosscheck.supply_charge` gives it. With T low no internal net rises once the first cycle has passed. The capacitance per area and the overlap per width come from the one-device ngspice runs of `crosscheck.device_data`.

| Device | Type | W x L (um) | Role | Counted | C at typ_1p20V_25C (fF) |
|---|---|---|---|---|---:|
| X10 | PMOS | 0.74 x 0.13 | T latch, write | overlap only (EN and s1_p1 low) | 0.670 |
| X38 | NMOS | 0.50 x 0.13 | T latch, keeper | channel and overlap (EN and s3_n1 low) | 0.847 |
| X2 | NMOS | 0.50 x 0.13 | GCLKB NAND | overlap only (GCLKB high, s4_n1 at VDD − Vt) | 0.594 |
| X22 | PMOS | 0.74 x 0.13 | GCLKB NAND | channel and overlap (GCLKB and VDD high) | 1.045 |

| Corner | Estimate (fJ) | Bench, Q at 0 (fJ) | Ratio | Bench, Q at 1 (fJ) | Ratio |
|---|---:|---:|---:|---:|---:|
| typ_1p20V_25C | 7.55 | 6.14 | 0.81 | 6.17 | 0.82 |
| slow_1p08V_125C | 5.96 | 4.90 | 0.82 | 4.93 | 0.83 |

These come from `pytest -s tests/test_benches.py` on the extracted netlist, whose CLK wiring (2.1 fF) the estimate counts as grounded.

The estimate must be within a factor of 1.5 of the bench figure either way. `tests/test_benches.py` runs the deck at both corners and compares each state's figure with the estimate. It also checks that a figure exactly 1.51 times the estimate, or 1.51 times below it, is refused. The test reads the extracted netlist in `build/extracted/`, fails when it is missing, and prints the devices it counts by their names in that netlist. You can see its output with `python -m pytest -s tests/test_benches.py`.
