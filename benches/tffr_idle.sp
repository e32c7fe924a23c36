* ud_tffr_1 and sg13g2_dfrbp_1 idle clock energy

* Supply for a run by hand, replaced by each corner's own
.param vdd=1.2

* Cells, each with its own supply and clock source
xtffr qt clkt t reset_b vddt 0 ud_tffr_1
xdfrbp qd qnd clkd d reset_b vddd 0 sg13g2_dfrbp_1
ctffr qt 0 5f
cdfrbp qd 0 5f
vsupplyt vddt 0 {vdd}
vsupplyd vddd 0 {vdd}

* Clock at 100 MHz with 100 ps edges, rising at 5 ns + 10 ns k
vclkt clkt 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
vclkd clkd 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)

* Clear both, then set each Q on the rise at 95 ns, with T high for that rise alone and D held at Q's level
vreset reset_b 0 PWL(0 0 1n 0 1.1n {vdd})
vt t 0 PWL(0 0 91n 0 91.1n {vdd} 98n {vdd} 98.1n 0)
vd d 0 PWL(0 0 91n 0 91.1n {vdd})

.control
tran 10p 175n

* Mark each rising edge and the high phase after it
let phase = time - 5n - 10n * floor((time - 5n) / 10n)
let rising = (time ge 5n) * (phase lt 5n)

* Supply power and clock pin power on rising edges
let supply_tffr = -i(vsupplyt) * v(vddt)
let supply_dfrbp = -i(vsupplyd) * v(vddd)
let clock_tffr = -i(vclkt) * rising * v(vddt)
let clock_dfrbp = -i(vclkd) * rising * v(vddd)

* Integrate five cycles with Q at 0 (rises at 35 to 75 ns) and five with Q at 1 (125 to 165 ns)
meas tran supply_tffr_q0 integ supply_tffr from=32.5n to=82.5n
meas tran clock_tffr_q0 integ clock_tffr from=32.5n to=82.5n
meas tran supply_tffr_q1 integ supply_tffr from=122.5n to=172.5n
meas tran clock_tffr_q1 integ clock_tffr from=122.5n to=172.5n
meas tran supply_dfrbp_q0 integ supply_dfrbp from=32.5n to=82.5n
meas tran clock_dfrbp_q0 integ clock_dfrbp from=32.5n to=82.5n
meas tran supply_dfrbp_q1 integ supply_dfrbp from=122.5n to=172.5n
meas tran clock_dfrbp_q1 integ clock_dfrbp from=122.5n to=172.5n

* Check that each Q holds its level through its window
meas tran qt_q0 max v(qt) from=32.5n to=82.5n
meas tran qt_q1 min v(qt) from=122.5n to=172.5n
meas tran qd_q0 max v(qd) from=32.5n to=82.5n
meas tran qd_q1 min v(qd) from=122.5n to=172.5n
let supply = v(vddt)[0]
let wrong_states = (qt_q0 gt supply / 2) + (qt_q1 lt supply / 2) + (qd_q0 gt supply / 2) + (qd_q1 lt supply / 2)

* Energy per cycle in fJ
let idle_energy_q0_fj = (supply_tffr_q0 + clock_tffr_q0) / 5 * 1e15
let idle_energy_q1_fj = (supply_tffr_q1 + clock_tffr_q1) / 5 * 1e15
let idle_energy_fj = idle_energy_q0_fj
if idle_energy_q1_fj gt idle_energy_fj
  let idle_energy_fj = idle_energy_q1_fj
end
let dfrbp_idle_energy_q0_fj = (supply_dfrbp_q0 + clock_dfrbp_q0) / 5 * 1e15
let dfrbp_idle_energy_q1_fj = (supply_dfrbp_q1 + clock_dfrbp_q1) / 5 * 1e15
let dfrbp_idle_energy_fj = dfrbp_idle_energy_q0_fj
if dfrbp_idle_energy_q1_fj gt dfrbp_idle_energy_fj
  let dfrbp_idle_energy_fj = dfrbp_idle_energy_q1_fj
end
print wrong_states
print idle_energy_q0_fj idle_energy_q1_fj idle_energy_fj
print dfrbp_idle_energy_q0_fj dfrbp_idle_energy_q1_fj dfrbp_idle_energy_fj
.endc

.end
