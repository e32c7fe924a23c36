* ud_tffr_1 toggle and reset sequence

* Supply for a run by hand, replaced by each corner's own
.param vdd=1.2

* Cell and load
xtffr q clk t reset_b vdd 0 ud_tffr_1
cload q 0 5f
vsupply vdd 0 {vdd}

* Clock at 100 MHz with 100 ps edges, rising at 5 ns + 10 ns k
vclk clk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)

* T rises 1 ns after a rise, falls 2 ns before one, then pulses while CLK is high and while it is low
vt t 0 PWL(0 0 16n 0 16.1n {vdd} 53n {vdd} 53.1n 0 66n 0 66.1n {vdd} 68n {vdd} 68.1n 0
+ 81n 0 81.1n {vdd} 83n {vdd} 83.1n 0 91n 0 91.1n {vdd} 143n {vdd} 143.1n 0)

* Reset pulses: start-up, within a high phase, within a low phase, from a low phase over a rise, from a high phase into a low one
vreset reset_b 0 PWL(0 0 1n 0 1.1n {vdd} 87n {vdd} 87.1n 0 88.5n 0 88.6n {vdd} 102n {vdd} 102.1n 0
+ 103.5n 0 103.6n {vdd} 112n {vdd} 112.1n 0 117n 0 117.1n {vdd} 127n {vdd} 127.1n 0 132n 0 132.1n {vdd})

.control
tran 10p 153n
linearize v(q) v(vdd)

* Sample Q 1.5 ns after each CLK edge and 1 ns after each reset edge
compose times values 0.5n 2n 6.5n 11.5n 16.5n 21.5n 26.5n 31.5n 36.5n 41.5n 46.5n 51.5n 56.5n 61.5n 66.5n 71.5n 76.5n 81.5n 86.5n 88n 89.5n 91.5n 96.5n 101.5n 103n 104.5n 106.5n 111.5n 113n 116.5n 118n 121.5n 126.5n 128n 131.5n 133n 136.5n 141.5n 146.5n 151.5n
compose expected values 0 0 0 0 0 0 1 1 0 0 1 1 1 1 1 1 1 1 1 0 0 0 1 1 0 0 1 1 0 0 0 0 1 0 0 0 1 1 1 1

* Count the samples on the wrong side of half supply
let wrong_samples = 0
let k = 0
while k < length(times)
  let index = floor(times[k] / 10p + 0.5)
  if (v(q)[index] > v(vdd)[index] / 2) ne (expected[k] > 0.5)
    let wrong_samples = wrong_samples + 1
  end
  let k = k + 1
end
let samples = length(times)
print samples
print wrong_samples
.endc

.end
