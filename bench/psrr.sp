Krill-Bias supply rejection and noise of the outputs
.include ../spice/krill_bias.spice

.param vdd=1.2
.csparam vdd_c = {vdd}

* ngspice runs no .noise under KLU, so the deck selects Sparse and prints no noise figure when KLU is set.
.options sparse

* SUPPLY AND ENABLE
* The supply carries the ripple (AC 1 V) and is the noise analysis's input source.
vsup vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
ren vdd en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias
.include trim.inc

* OUTPUTS HELD AT MID-SUPPLY
* Every output is held at half the supply against VSS by its own source, ramped with the supply, whose
* current is the output's. vout0..vout3 hold the sources, vout4..vout6 the sinks and vout7 the tail.
vout0 isrc0 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vout1 isrc1 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vout2 isrc2 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vout3 isrc3 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vout4 isnk0 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vout5 isnk1 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vout6 isnk2 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vout7 itail 0 dc {vdd/2} pwl(0 0 1u {vdd/2})

* NOISE OUTPUTS
* .noise takes a voltage, so each output current is read as 1 V per A.
htail tail_noise 0 vout7 1
hsource source_noise 0 vout0 1

* RESISTOR NOISE WITNESS
* One unit of the core's R (rppd) with 0.1 V across it, read by its own ammeter. Extraction renames the
* core's own segments, so their noise has no fixed name, while the witness has the same model, corner and
* temperature.
xwitness witness_top witness_bottom 0 rppd w=1u l=8.365u b=0
vwitness witness_top 0 dc 0.1
vwitness_meter witness_bottom 0 0
hwitness witness_noise 0 vwitness_meter 1

.control
set num_threads=1
save vout0#branch vout1#branch vout2#branch vout3#branch vout4#branch vout5#branch vout6#branch
save vout7#branch vwitness_meter#branch

* RAMP FROM REST
* 20 us leaves room for bank gate lines that settle slower than the core.
tran 2n 20u 0 50n
set tran_plot = $curplot
let held_end = vector(8)
foreach output 0 1 2 3 4 5 6 7
  let held_end[$output] = vout{$output}#branch[length(time) - 1]
end

* OPERATING POINT
* Every output must carry more than 1 uA and agree with its transient within 1%, so that no figure
* comes from a bank at rest.
dc vsup $&vdd_c $&vdd_c 1
set op_plot = $curplot
set figures_s = 1
let held_dc = vector(8)
foreach output 0 1 2 3 4 5 6 7
  let held_dc[$output] = vout{$output}#branch
end
let held_agree = abs({$tran_plot}.held_end - held_dc) le 0.01 * abs(held_dc)
let held_running = abs(held_dc) gt 1e-6
if vecmin(held_running) eq 0
  echo psrr: an output carries below 1 uA, no figure
  set figures_s = 0
end
if vecmin(held_agree) eq 0
  echo psrr: transient and operating point disagree on an output, no figure
  set figures_s = 0
end
let witness_r = 0.1 / abs(vwitness_meter#branch)

* SUPPLY RIPPLE
ac dec 20 100 100meg
if $figures_s
  let held_dc = {$op_plot}.held_dc
  set ripple_file = psrr_ripple.txt
  .include ripple.inc
end

* NOISE, 1 HZ TO 10 MHZ
* The restricted save above would leave .noise without data. Each noise run leaves its integral in the
* current plot and its spectrum in the one before. A run that writes nothing (as under KLU) leaves the
* current plot where it was, without an error, so every run must open a plot of its own.
save all
set noise_written = 1
set noise_before = $curplot
noise v(tail_noise) vsup dec 20 1 10meg
strcmp noise_same $curplot $noise_before
if $noise_same = 0
  set noise_written = 0
end
set tail_total_plot = $curplot
setplot previous
set tail_plot = $curplot
noise v(source_noise) vsup dec 20 1 10meg
strcmp noise_same $curplot $tail_plot
if $noise_same = 0
  set noise_written = 0
end
set source_total_plot = $curplot
setplot previous
set source_plot = $curplot
noise v(witness_noise) vsup dec 20 1 10meg
strcmp noise_same $curplot $source_plot
if $noise_same = 0
  set noise_written = 0
end
if $noise_written = 0
  echo noise: a noise analysis wrote no data, no noise figure
  set figures_s = 0
else

  * RESISTOR NOISE
  * Nothing but the witness reaches its ammeter, so the run's total is the witness's own noise.
  let witness_own = onoise_total
  let witness_r = {$op_plot}.witness_r
  let witness_expected = sqrt(4 * 1.380649e-23 * ($temp + 273.15) / witness_r * (10e6 - 1))
  echo noise: rppd witness of $&witness_r Ohm makes $&witness_own A rms from 1 Hz to 10 MHz and 4kT/R gives $&witness_expected A rms
  if witness_own lt 0.5 * witness_expected
    echo noise: the witness resistor makes no noise, no noise figure
    set figures_s = 0
  end
end
if $?klu
  echo noise: KLU is set, no noise figure
  set figures_s = 0
end

* INTEGRATED AND SPOT NOISE
* The spot noise is the spectrum's point at 1 kHz, which the sweep holds exactly.
if $figures_s
  setplot $tail_plot
  let spot_at = abs(real(frequency) - 1e3) lt 1e-3
  if vecmax(spot_at) eq 0
    echo noise: the sweep holds no point at 1 kHz, no noise figure
    set figures_s = 0
  end
end
if $figures_s
  let tail_noise_na = 1e9 * {$tail_total_plot}.onoise_total
  let source_noise_na = 1e9 * {$source_total_plot}.onoise_total
  let tail_spot_pa = 1e12 * vecmax(onoise_spectrum * spot_at)
  let source_spot_pa = 1e12 * vecmax({$source_plot}.onoise_spectrum * spot_at)
  print tail_noise_na source_noise_na tail_spot_pa source_spot_pa

  * SPECTRA
  setplot new
  let frequency = real({$tail_plot}.frequency)
  let tail = {$tail_plot}.onoise_spectrum
  let source = {$source_plot}.onoise_spectrum
  setscale frequency
  set wr_singlescale
  set wr_vecnames
  wrdata psrr_noise.txt tail source
end
.endc
.end
