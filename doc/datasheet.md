# Krill-Bias datasheet

Krill-Bias is a constant-gm bias generator for the analog front end of a 1.2 V chip on IHP SG13G2. A
beta-multiplier core sets the transconductance of a matched device to a fixed multiple of 1/R, and an
output bank copies its current to four sources, three sinks and a tail. A client amplifier biased from the
tail keeps its unity-gain frequency (UGF) over process, supply and temperature, while the currents
themselves move with temperature. The outputs are 10 and 60 uA only at tt and 27 C.

## Blocks

| cell | view | function |
|---|---|---|
| krill_core | xschem, drawn | beta multiplier with K = 4 and an rppd R of 8.81 kOhm under M2 at the untrimmed code, trimmed in six binary sections, NMOS and PMOS cascodes, EN switches on every gate line |
| krill_startup | xschem, drawn | sense copy of the mirror against a pull-down with hysteresis, injector into NBIAS while the core rests, ALIVE flag |
| krill_bank | xschem, drawn | feeder from PBIAS, split NMOS reference, three 10 uA sinks and a six-unit 60 uA tail on a filtered copy of the reference line, four PMOS sources on a decoupled PMOS reference of the bank's own, cap_cmim over the rows, EN footer |
| krill_bias | SPICE, hand-written; drawn as the macro | the IP's top: core, start-up and bank as one cell with its LEF abstract |
| krill_ota | xschem, drawn | the client, a five-transistor NMOS-input OTA on 1 pF cap_cmim, not part of the IP |

EN drives the core, the start-up and the bank's footer. The core's PBIAS feeds the bank's feeder and the
start-up's sense copy, and the injector lifts NBIAS until the sense copy sees current. The bank carries
the current on gate lines of its own, decoupled to their rails, so that supply ripple above the core's
loop bandwidth stays off the outputs while the core's own lines stay light for start-up. The tail ITAIL
biases the client.

## Ports of krill_bias

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply, substrate at VSS |
| EN | in | CMOS | high runs the core, low powers every branch down |
| TRIM0..TRIM5 | in | CMOS | trim code of R, TRIM5 the most significant bit; 27 (011011) is the untrimmed code |
| ALIVE | out | CMOS | high while the core carries current above the trip |
| ISRC0..ISRC3 | out | VSS + 0.25 V to VDD - 0.25 V | 10 uA sourced at tt, 27 C |
| ISNK0..ISNK2 | out | 0.25 V to VDD | 10 uA sunk at tt, 27 C |
| ITAIL | out | 0.25 V up | 60 uA sunk at tt, 27 C, the client's tail |
| PBIAS, NBIAS | probe | | core gate lines, for benches only |

ALIVE is no supply monitor. On a slow supply ramp it rises before the core's current is valid, so a
controller must also wait for the chip's own supply-good signal.

## Controller krill_ctrl

krill_ctrl (`rtl/krill_ctrl.sv`) is the IP's power-up sequencer in the chip's logic. It raises EN on a
request, waits for ALIVE, and raises READY after 6 us of ALIVE and SUPPLY_OK together, by which time every
output is within 2% of its final value, provided the supply has stopped rising. READY does not wait for
the supply: on a 1 ms supply ramp it comes while the supply is still near the SUPPLY_OK threshold, and the
outputs follow the supply until it settles. A missing ALIVE drops EN for 1 us and retries every 5 us, and
after three misses FAULT rises and the attempts go on every 64 us until the first ALIVE clears it. A fuse
load sets trim = trim_code xor 27, drops READY and counts the 6 us again, and a blank fuse word keeps the
untrimmed code.

| port | direction | function |
|---|---|---|
| clk | in | 20 MHz |
| rst_n | in | the chip's power-on reset, asynchronous, active low |
| en_req | in | request to run the bias, synchronised in two flops |
| alive | in | krill_bias's ALIVE, synchronised in two flops |
| supply_ok | in | the chip's supply monitor (threshold between 0.90 and 1.08 V), synchronised in two flops |
| trim_load | in | fuse strobe, synchronised in two flops |
| trim_code[5:0] | in | fuse word, the offset from the untrimmed code, stable around the strobe |
| en | out | to krill_bias's EN, from a flop |
| trim[5:0] | out | to krill_bias's TRIM5..TRIM0, from flops, the untrimmed code 27 from reset |
| ready | out | the outputs have settled after EN or a load, from a flop; they still follow a supply that is rising |
| fault | out | three attempts without ALIVE, from a flop |

The timings, states and the settled corner cases are in the Controller section of the design notes
(doc/design.md).

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| process corners | tt at 1.2 V and 27 C, ss_cold (ss MOS, wcs R and C, 1.08 V, -40 C), ff_hot (ff MOS, bcs R and C, 1.32 V, 105 C), each also at the row's own supply and temperature points |
| trim | the untrimmed code 27, unless a row names another |
| EN drive | through 1 kOhm with 100 ps edges |
| source loads | NMOS diode 4u/2u on each ISRC |
| sink loads | PMOS diode 10u/2u on each ISNK |
| tail load | the client OTA, or a PMOS diode 60u/2u |

## Typical figures

| figure | value | condition | netlist | run |
|---|---|---|---|---|
| M2 branch current | 9.957 uA | tt, 1.2 V, 27 C, code 27 | extracted | bank in the CI run |
| source and sink currents | 10.13 and 10.07 uA, group means | tt, 1.2 V, 27 C | extracted | bank in the CI run |
| start-up from a 1 us ramp | 0.48 to 0.66 us after the supply crosses 1.08 V | tt, 1.08 and 1.32 V, -40 and 105 C | extracted | startup_ramp in the CI run |
| start-up from EN | 0.64 to 0.89 us after the EN edge | tt, 1.08 and 1.32 V, -40 and 105 C | extracted | startup_enable in the CI run |
| tail current | 40.2, 59.0 and 88.2 uA at -40, 27 and 105 C | tt, 1.08 V | extracted | `make drift` (ota_ac) |
| client UGF | 33.23 MHz | tt, 1.08 V, 27 C | extracted | `make drift` (ota_ac) |
| follower bandwidth | 49.3 MHz, 10 mV step from the operating point | tt | extracted | top in the CI run |
| READY after SUPPLY_OK | 6.23 to 6.63 us, under krill_ctrl from rest on a 1 us supply ramp | all corners and points | extracted, RTL in Icarus | top in the CI run |
| ALIVE rise trip | 0.74 to 2.38 uA of sense current | all corners and points | extracted start-up | startup_release in the CI run |
| ALIVE fall trip | 0.46 to 1.80 uA of sense current | all corners and points | extracted start-up | startup_release in the CI run |
| model's core current | within 0.54% of the transistors, -40 to 105 C, 1.08 to 1.32 V, codes 6, 27 and 55 | tt | shipped model against extracted | model in the CI run |

The CI run is `.ci/run` on a clean clone of commit e9659e0. The drift run is `make drift` on commit
5b12203, before the trim of R and before the bank's gate lines were decoupled, which lowered the client's
UGF at tt, 1.2 V, 27 C from 33.56 to 33.15 MHz at the same tail current, so its UGF reads about 1.2% high
against today's circuit.

## Trimmed mode

A die is trimmed once at test, at 27 C and 1.2 V, by the code of R that brings the client's open-loop UGF
nearest 33.5 MHz, and the code is held over supply and temperature. The kit's R and C corners then cancel,
and what is left is the drift over supply and temperature. The code comes from the chip's fuses through
krill_ctrl, which holds the untrimmed code 27 from reset and loads trim = fuse word xor 27 on the fuse
strobe, so that a blank word keeps the untrimmed code.

| code | TRIM5..TRIM0 | nominal R / untrimmed R | measured R / R at code 27, tt | client UGF at tt, 27 C, 1.2 V | tail current at tt, 27 C, 1.2 V |
|---|---|---|---|---|---|
| 0 | 000000 | 0.787 | 0.797 | 41.67 MHz | 86.9 uA |
| 6 | 000110 | 0.835 | | 39.55 MHz | 79.2 uA |
| 27 (untrimmed) | 011011 | 1.000 | 1.000 | 33.56 MHz | 59.4 uA |
| 55 | 110111 | 1.220 | | 27.98 MHz | 43.6 uA |
| 63 | 111111 | 1.283 | 1.273 | 26.74 MHz | 40.4 uA |

One step is 1/127 of the untrimmed R. Measured as V(SRC) over the tail current, with the switches and the
sections as drawn, every step of R lies between 0.54 and 1.01% of R at tt and between 0.54 and 1.00% at ss
with wcs R and C, 1.08 V, 105 C, and R rises and the UGF falls at every code (doc/trim-sweep.md, from
`make trim-sweep` on commit c89f483, before the switch gates were tied to EN, which changes nothing
while EN is high).

![UGF and step of R against the trim code](trim_sweep.png)

The currents move with the code, as about R^-1.6 (the model's fitted exponent; a square-law core would
give R^-2), since the core sets gm and not the current. At the trimmed codes the tail current spans 35.7 to
105.5 uA over the corners, supplies and temperatures below, against 40.2 to 89.1 uA at tt untrimmed.

| corner | untrimmed UGF at 27 C, 1.2 V | code | trimmed UGF, 1.08 and 1.32 V, -40 and 105 C | smallest window margin | tail current | step between the bracketing codes |
|---|---|---|---|---|---|---|
| tt | 33.15 MHz | 25 | 32.43 to 34.26 MHz | 146.5 mV | 41.1 to 91.4 uA | 0.72% |
| ss_cold | 27.98 MHz | 4 | 32.18 to 34.17 MHz | 100.4 mV | 46.4 to 105.5 uA | 0.82% |
| ff_hot | 39.69 MHz | 53 | 32.47 to 34.40 MHz | 192.5 mV | 35.7 to 78.8 uA | 0.50% |

The trimmed spread over the three corners is 1.069 (34.40 over 32.18 MHz) against the goal of 1.10, from
the trim bench in the CI run of commit e9659e0. Since the bank's gate lines were decoupled, the client's
UGF at tt, 27 C, 1.2 V reads 33.15 MHz at the untrimmed code with the tail current unchanged at 59.4 uA
(33.56 MHz before), so a typical die now takes code 25 rather than 27, and the other corners' codes moved
by two as well. The cause of the shift is not traced. The headroom rows of the trimmed codes still run at
codes 6 and 55; run by hand at the search's new codes (`signoff sim signoff/krill_headroom.toml headroom
--at trim_code=4` at ss_cold and `--at trim_code=53` at ff_hot, -40, 27 and 105 C), the core's margin read
at least 65.9 mV at code 4 and 63.0 mV at code 53. At the eight crossings of the MOS and passive corners
the trim bench chose codes 6 to 55 before the decoupling, and the trimmed spread over all of them was 1.077
(doc/crossings.md, `make crossings` on commit 8285504).

Under mismatch each die is trimmed on its own. In 30 fixed-seed samples at each end of the spread (core,
bank and client mismatch), the slow dies took codes 4 to 7 and the fast ones 52 to 57, every search
bracketed, and every step between bracketing codes stayed within 0.99%. The trimmed UGF reads 31.79 MHz at
mean - 3 sigma (ss_cold) and 34.66 MHz at mean + 3 sigma (ff_hot), a trimmed spread of 1.090 at three
sigma (1.083 between the least and the greatest sample) against 1.577 untrimmed, with at least 101.5 mV
of window at mean - 3 sigma (doc/mismatch.md, the commands of `make mismatch` on commit c58109d, whose
circuits equal those of 52b99bb, before the trim switches' redraw and the bank's decoupling).



## Supply rejection and noise

Each output group is held at half the supply, and the figure is the current ripple of the group's worst
member per volt of supply ripple, as a share of its DC current. The sinks and the tail sit on a copy of
the bank's NMOS reference line behind 13.6 kOhm of rppd with 11.5 pF of cap_cmim to VSS, and the sources on
a PMOS reference of the bank's own with 29.7 pF of cap_cmim to VDD. The core's loop holds the lines below
about 10 kHz. Above 100 kHz the ripple left on a line is its output devices' gate-drain capacitance against
the line's capacitance to its rail, and the sources keep rising to 10 MHz. The row psrr_1mhz asks at most
50 %/V at 1 MHz, and the worst group reads 32.4 %/V at ss_cold, -40 C, against 109.8 %/V before the lines
were decoupled.

| corner | temp (C) | sources 1k / 100k / 1M / 10M (%/V) | sinks | tail | ITAIL noise (nA rms) | ISRC0 noise (nA rms) |
|---|---|---|---|---|---|---|
| tt | -40 | 11.3 / 18.1 / 32.3 / 111.2 | 6.9 / 11.8 / 27.6 / 21.2 | 6.9 / 11.7 / 27.5 / 16.6 | 31.0 | 7.85 |
| tt | 27 | 9.2 / 13.6 / 24.1 / 76.8 | 5.6 / 8.8 / 19.9 / 15.4 | 5.6 / 8.8 / 19.9 / 12.4 | 37.7 | 9.56 |
| tt | 105 | 7.8 / 10.6 / 18.1 / 52.3 | 4.7 / 6.8 / 14.4 / 11.3 | 4.7 / 6.8 / 14.4 / 9.3 | 46.0 | 11.72 |
| ss_cold | -40 | 16.2 / 23.1 / 32.4 / 131.2 | 11.2 / 16.1 / 30.5 / 24.4 | 11.2 / 16.1 / 30.3 / 18.9 | 27.1 | 7.07 |
| ss_cold | 27 | 13.1 / 17.6 / 24.4 / 89.8 | 9.0 / 12.3 / 22.5 / 18.0 | 9.0 / 12.3 / 22.4 / 14.4 | 33.1 | 8.62 |
| ss_cold | 105 | 11.2 / 14.1 / 18.7 / 61.0 | 7.7 / 9.9 / 16.9 / 13.6 | 7.7 / 9.9 / 16.8 / 11.4 | 40.4 | 10.57 |
| ff_hot | -40 | 8.7 / 14.7 / 32.2 / 94.5 | 4.8 / 9.2 / 25.6 / 18.8 | 4.8 / 9.1 / 25.6 / 15.2 | 35.6 | 8.77 |
| ff_hot | 27 | 7.0 / 10.9 / 23.8 / 65.6 | 3.8 / 6.7 / 18.2 / 13.5 | 3.8 / 6.7 / 18.1 / 11.1 | 43.1 | 10.66 |
| ff_hot | 105 | 6.0 / 8.4 / 17.5 / 44.6 | 3.2 / 5.0 / 12.8 / 9.7 | 3.2 / 5.0 / 12.8 / 8.1 | 52.4 | 13.10 |

The noise is integrated from 1 Hz to 10 MHz with every output held as above. At 1 kHz ITAIL reads 131 to 266 pA/sqrt(Hz) and ISRC0 24 to 49 pA/sqrt(Hz). The
sources' ripple at 1 kHz is higher than before the decoupling (16.2 against 11.2 %/V at ss_cold, -40 C),
because they now follow the feeder's drain-voltage error through the bank's own PMOS reference, as the
sinks always did. Every figure here is from the bench psrr in the CI run of commit e9659e0, and the
earlier figures from the same bench on commit 411bcab.

![Supply rejection](plot_psrr.png)

![Output current noise](plot_noise.png)

## Results

Every row below is judged by `signoff run` on each configuration in signoff/, with the core, start-up,
bank and client OTA drawn and simulated as their extracted netlists, and macro_startup on the extracted
macro. core_headroom reads device operating points, which exist only in the schematic, so it runs in the
configuration krill_headroom, where every block stays a schematic. Worst means the least value against a floor and the greatest against a ceiling, over the
row's corners and points. Stretch rows gate nothing. `make plots RUN=build` rewrites the table below from
the spec/values.csv of each configuration under build/signoff after a whole CI run.

<!-- results: written by doc/datasheet_plots.py -->

Written by doc/datasheet_plots.py from spec/values.csv of each configuration's `signoff run signoff/NAME.toml` under build/signoff, commit e9659e0. Verdicts in report.json: krill: PASS, krill_core: PASS, krill_startup: PASS, krill_bank: PASS, krill_bias: PASS, krill_ota: PASS, krill_headroom: PASS.

| row | limit | worst | where | netlist | run | status |
|---|---|---|---|---|---|---|
| ugf | at least 25 MHz | 26.86 MHz | ss_cold temp=-40 vdd=1.08 | extracted | krill | met |
| ugf_top (stretch) | at most 40 MHz | 40.58 MHz | ff_hot temp=105 vdd=1.32 | extracted | krill | missed |
| phase_margin | at least 60 deg | 74.01 deg | ff_hot temp=-40 vdd=1.32 | extracted | krill | met |
| startup_ramp | at most 2 us | 0.9073 us | ss_cold ramp_us=1 temp=-40 vdd=1.08 | extracted | krill | met |
| startup_enable | at most 2 us | 1.167 us | ss_cold temp=-40 vdd=1.08 | extracted | krill | met |
| supply | at most 4 % | 0.3545 % | ss_cold temp=-40 | extracted | krill | met |
| mismatch | at most 1.5 % | 0.5587 % | tt, mean of 30 samples | extracted | krill | met |
| compliance (stretch) | at most 5 % | 5.834 % | ss_cold temp=-40 | extracted | krill | missed |
| supply_current | at most 320 uA | 177.5 uA | tt | extracted | krill | met |
| function_typical | at least 25 MHz | 33.15 MHz | tt | extracted | krill | met |
| function | at least 25 MHz | 26.86 MHz | ss_cold temp=-40 vdd=1.08 | extracted | krill | met |
| model | at most 3 % | 0.5375 % | tt | model against extracted blocks | krill | met |
| logic_bench | at most 0 | 0  | tt | RTL around the model | krill | met |
| logic_reset | at most 0 | 0  | tt | RTL around the model | krill | met |
| logic_setup_slack | at least 0 ns | 38.3 ns | tt | routed controller | krill | met |
| logic_hold_slack | at least 0 ns | 0.3016 ns | tt | routed controller | krill | met |
| logic_route | at most 0 | 0  | tt | routed controller | krill | met |
| ota_window | at least 50 mV | 138.3 mV | ss_cold temp=105 vdd=1.08 | extracted | krill | met |
| brownout | at most 2 us | 1.351 us | tt temp=105 vdip=0 | extracted | krill | met |
| bank_error | at most 3 % | 1.694 % | tt | extracted | krill | met |
| ready_settled | at most 2 % | 7.606e-05 % | tt temp=105 vdd=1.08 | extracted | krill | met |
| trim_settle | at most 2 us | 0.6077 us | ss_cold temp=105 vdd=1.08 | extracted | krill | met |
| trim_ready | at most 2 % | 7.106e-05 % | ss_cold temp=105 vdd=1.32 | extracted | krill | met |
| outputs_settled | at most 2 % | 0.01298 % | ss_cold temp=-40 vdd=1.08 | extracted | krill | met |
| power_down | at least 0, at most 1 uA | 0.7736 uA | ff_hot temp=105 vdd=1.32 | extracted | krill | met |
| psrr_1mhz | at most 50 %/V | 32.38 %/V | ss_cold temp=-40 | extracted | krill | met |
| psrr_100khz (stretch) | none, printed | 23.14 %/V | ss_cold temp=-40 | extracted | krill | printed |
| noise_tail (stretch) | none, printed | 52.36 nA | ff_hot temp=105 | extracted | krill | printed |
| noise_source (stretch) | none, printed | 13.1 nA | ff_hot temp=105 | extracted | krill | printed |
| noise_tail_spot (stretch) | none, printed | 265.5 pA/sqrt(Hz) | ff_hot temp=105 | extracted | krill | printed |
| noise_source_spot (stretch) | none, printed | 49.25 pA/sqrt(Hz) | ff_hot temp=105 | extracted | krill | printed |
| loop_ugf (stretch) | at least 25 MHz | 24.19 MHz | ss_cold temp=-40 vdd=1.08 | extracted | krill | missed |
| loop_ugf_top (stretch) | at most 40 MHz | 35.28 MHz | ff_hot temp=105 vdd=1.32 | extracted | krill | met |
| model_corners | at most 3 % | 0.6897 % | ff_hot | model against extracted blocks | krill | met |
| model_ugf | at most 3 % | 1.418 % | ff_hot | model against extracted blocks | krill | met |
| model_gm | at most 3 % | 0.8726 % | ss_cold | model against extracted blocks | krill | met |
| model_supply | at most 3 % | 0.0731 % | ff_hot | model against extracted blocks | krill | met |
| ugf_mismatch | at least 25 MHz | 26 MHz | ss_cold temp=-40, 3sigma of 30 samples | extracted | krill | met |
| ugf_mismatch_top (stretch) | at most 40 MHz | 41.04 MHz | ff_hot temp=105, 3sigma of 30 samples | extracted | krill | missed |
| trim_bracketed | at least 1 | 1  | ff_hot | extracted | krill | met |
| trimmed_ugf | at least 25 MHz | 32.18 MHz | ss_cold | extracted | krill | met |
| trimmed_ugf_top | at most 40 MHz | 34.4 MHz | ff_hot | extracted | krill | met |
| trimmed_window | at least 50 mV | 100.4 mV | ss_cold | extracted | krill | met |
| trim_step | at least 0, at most 1.5 % | 0.8236 % | ss_cold | extracted | krill | met |
| ugf_spread (goal) | at most 1.6 | 1.511 | spec.ugf_top / spec.ugf | | krill | met |
| loop_ugf_spread (goal) | at most 1.6 | 1.458 | spec.loop_ugf_top / spec.loop_ugf | | krill | met |
| ugf_spread_mismatch (goal) | at most 1.6 | 1.578 | spec.ugf_mismatch_top / spec.ugf_mismatch | | krill | met |
| trimmed_spread (goal) | at most 1.1 | 1.069 | spec.trimmed_ugf_top / spec.trimmed_ugf | | krill | met |
| core_supply | at most 4 % | 0.3742 % | ss_cold temp=-40 | extracted | krill_core | met |
| startup_release | at least 0, at most 20 nA | 1.288 nA | ff_hot temp=105 vdd=1.32 | extracted | krill_startup | met |
| alive_trip | at least 0, at most 3 uA | 2.384 uA | ff_hot temp=-40 vdd=1.32 | extracted | krill_startup | met |
| alive_trip_fall | at least 0.3 uA | 0.4613 uA | ss_cold temp=105 vdd=1.08 | extracted | krill_startup | met |
| bank_mismatch | at most 1.5 % | 0.515 % | tt, mean of 30 samples | extracted | krill_bank | met |
| macro_startup | at most 2 us | 1.456 us | tt temp=105 vdd=1.08 | extracted | krill_bias | met |
| ota_ugf | at least 25 MHz | 26.86 MHz | ss_cold temp=-40 vdd=1.08 | extracted | krill_ota | met |
| core_headroom | at least 50 mV | 62.81 mV | ff_wcs temp=-40 | schematic | krill_headroom | met |
| core_headroom_trimmed_slow | at least 50 mV | 71.68 mV | ss_cold temp=-40 trim_code=6 | schematic | krill_headroom | met |
| core_headroom_trimmed_fast | at least 50 mV | 62.7 mV | ff_hot temp=-40 trim_code=55 | schematic | krill_headroom | met |
| trim_switch_share | at most 0.2 % | 0.1539 % | ss_bcs temp=105 | schematic | krill_headroom | met |

<!-- end of results -->

## Plots

The plots are drawn by `make plots RUN=build` (doc/datasheet_plots.py) from the run folders that a
`signoff run` of each configuration leaves under build/signoff. Each plot names the command and the commit
of its run at its foot, and `COMMIT=` names the run's commit when the checkout has moved on. The plots and
the results table committed here come from the CI run of commit e9659e0 (`make plots
RUN=<clone>/build COMMIT=e9659e0`, with `BEFORE=` naming the supply-rejection run on commit 411bcab that
the plot draws dashed).

The benches startup_ramp, startup_enable and core_supply write the waveforms for these plots into their
run folders (startup_wave.txt and core_supply_wave.txt, 200 points each). The UGF and bank plots read
spec/values.csv and each mismatch sample's run.log.

![UGF over temperature](plot_ugf_temperature.png)

The client's open-loop UGF over temperature at each corner and supply, from ota_ac with VCM held at each
corner. Only the rows' temperatures -40 and 105 C are run in CI. `make drift` adds 27 C (ugf_drift.png).

![Core current over supply](plot_core_supply.png)

The core current (V(SRC) across R) on the slow supply ramp of core_supply, as a change from its value at
1.08 V, at every corner and temperature. Where the model bench has written model_supply.csv, the model's
curve at tt is drawn beside it.

![Start-up](plot_startup.png)

The core current from a 1 us supply ramp from rest and from the EN edge with the supply up, at tt and the
rows' supply and temperature points. The settling rows count from the supply crossing 1.08 V and from the
EN edge.

![Bank mismatch](plot_bank_mismatch.png)

The spread of the eight outputs about their group means in each of the 30 fixed-seed mismatch samples at
tt, in the whole IP (bank) and, where the krill_bank run is present, in the bank alone (bank_match).

![Model against transistors](plot_model_temperature.png)

The real-number model's core current against the transistors' over temperature at tt, from the model bench
(model_temp.csv), with the difference below. The fit used -35, 27 and 100 C, none of the points drawn.

## Schematics

`make schematics` prints these from the xschem schematics. Every device carries the reason for its size
beside it.

![krill_core](schematic_krill_core.png)

![krill_startup](schematic_krill_startup.png)

![krill_bank](schematic_krill_bank.png)

![krill_ota](schematic_krill_ota.png)

## Layout

`make layout` draws every block from the kit's PCells (`layout/draw.py`), places the core, start-up and
bank as subcells of the macro krill_bias (`layout/macro.py`), and has Magic write the macro's LEF abstract
to build/lef/krill_bias.lef (`layout/lef.tcl`: `gds readonly`, `port makeall`, each pin's class and use
from the port view model/krill_bias_blackbox.v, `lef write -hide`). Neither
the GDS nor the LEF is committed. Each block passes the kit's DRC deck and LVS against its schematic in its
own configuration, and the macro passes DRC, LVS, extraction and the LEF check as one cell in
signoff/krill_bias.toml. `make pictures` draws the PNGs below from the GDS.

| cell | size | area |
|---|---|---|
| krill_bias (macro) | 365.7 x 189.3 um | 69233 um2 |
| krill_core | 282.7 x 93.7 um | 26482 um2 |
| krill_startup | 67.6 x 34.1 um | 2306 um2 |
| krill_bank | 353.2 x 80.7 um | 28507 um2 |
| krill_ota (client, not in the macro) | 194.6 x 29.9 um | 5813 um2 |

### Macro pins

Every pin is a 1 um deep Metal2 rectangle at the macro's edge. The table gives each pin's left edge in the
GDS frame, which the LEF's rectangles share (the LEF's ORIGIN is 1.50, 6.73). The outputs leave at the north edge at a
1.44 um pitch. The supplies, EN, TRIM0..TRIM5 and the bench probes PBIAS and NBIAS leave at the south edge. The start-up is
placed mirrored, so that its PBIAS and NBIAS face the core's across a 2 um junction, and those two links
are 6.7 and 10.2 um long. PBIAS reaches the bank along the tier between the VDD rails, clear of every
output.

| pin | LEF direction, use | layer | side | left edge x (um) | width (um) |
|---|---|---|---|---|---|
| ALIVE | OUTPUT, SIGNAL | Metal2 | north | -1.50 | 1.00 |
| ISRC0 .. ISRC3 | INOUT, ANALOG | Metal2 | north | 3.16, 4.60, 6.04, 7.48 | 0.48 |
| ISNK0 .. ISNK2 | INOUT, ANALOG | Metal2 | north | 8.92, 10.36, 11.80 | 0.48 |
| ITAIL | INOUT, ANALOG | Metal2 | north | 13.24 | 0.48 |
| EN | INPUT, SIGNAL | Metal2 | south | 1.50 | 1.00 |
| PBIAS | INOUT, ANALOG | Metal2 | south | 71.07 | 1.00 |
| NBIAS | INOUT, ANALOG | Metal2 | south | 74.77 | 1.00 |
| TRIM0 .. TRIM5 | INPUT, SIGNAL | Metal2 | south | 76.47, 77.91, 79.35, 80.79, 82.23, 83.67 | 0.48 |
| VSS | INOUT, GROUND | Metal2 | south | 355.74 | 4.00 |
| VDD | INOUT, POWER | Metal2 | south | 360.24 | 4.00 |

Substrate ties sit inside each block, within 15 um of every N+ area outside a well. The VDD and VSS pins
feed 3 um Metal2 straps that join every block's rails. The bank's cap_cmim plates lie over its rows between Metal5
and TopMetal1, so the LEF's obstructions cover those layers there as well.

![krill_bias layout](layout_krill_bias.png)

![krill_core layout](layout_krill_core.png)

![krill_startup layout](layout_krill_startup.png)

![krill_bank layout](layout_krill_bank.png)

![krill_ota layout](layout_krill_ota.png)
