# Krill-Bias

Krill-Bias is a constant-gm bias generator for the IHP SG13G2 kit. It biases the analog front end of a
1.2 V mixed-signal chip so that a client amplifier keeps its unity-gain frequency (UGF) across process,
supply and temperature, instead of being sized for the slow corner and wasting power at the fast one. A
beta-multiplier core sets the transconductance of a matched device to a fixed multiple of 1/R. A start-up
circuit, an eight-output mirror bank and a five-transistor client OTA sit around it. The controller
krill_ctrl, synthesisable SystemVerilog for the chip's logic, sequences EN and reports READY and FAULT, and a
real-number model in SystemVerilog gives the output currents and the client's gm for records too long for
the transistors. The datasheet is doc/datasheet.md.

```
   EN ─────┬──────────────────────────────────┐
           │                                  │
           │   ┌──────────────┐   PBIAS   ┌───┴──────────┐
           ├──►│  krill_core  ├─────┬────►│  krill_bank  ├──► ISRC0..3   10 uA sourced
           │   │ K = 4, rppd, │     │     │ 4 sources,   ├──◄ ISNK0..2   10 uA sunk
           │   │  cascodes    │     │     │ NMOS ref,    ├──◄ ITAIL      60 uA sunk
           │   └───▲──────────┘     │     │ 3 + 6 sinks  │      ▲
           │ NBIAS │ kick           │     │ EN footer    │      │ TAIL
           │   ┌───┴──────────┐     │     └──────────────┘  ┌───┴──────┐
           └──►│krill_startup │◄────┘ sense                 │krill_ota │ client: 5T OTA
               │ sense, hyst  ├──► ALIVE                    │ on 1 pF  │ (not in krill_bias)
               └──────────────┘                             └──────────┘
```

krill_core, krill_startup, krill_bank and krill_ota are xschem schematics in `xschem/`. The IP's top,
krill_bias (core, start-up and bank), is a hand-written SPICE subcircuit in `spice/krill_bias.spice`.
The OTA is the client that the IP is judged by, and is not part of krill_bias. The controller is
`rtl/krill_ctrl.sv`, and the model is `model/krill_bias.sv`.

## Ports of krill_bias

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply, substrate at VSS |
| EN | in | CMOS | high runs the core, low powers every branch down |
| ALIVE | out | CMOS | high while the core carries current: rises at 0.74 to 2.38 uA, falls at 0.46 to 1.80 uA of sense current |
| ISRC0..ISRC3 | out | VSS + 0.25 V to VDD - 0.25 V | 10 uA sourced at tt, 27 C |
| ISNK0..ISNK2 | out | 0.25 V to VDD | 10 uA sunk |
| ITAIL | out | 0.25 V up | 60 uA sunk, the client's tail |
| PBIAS, NBIAS | probe | | core gate lines, for benches only |

ALIVE is no supply monitor. In the runs behind the design review (Review of the first build,
finding 17) it rose at 0.1 to 0.5 V of supply on a 1 ms ramp, before the core's current was valid, so a
controller that raises READY must also wait for the chip's own supply-good signal. The trips above come
from the start-up alone in CI (bench startup_release, extracted).

The outputs are constant-gm currents. They are 10 and 60 uA only at tt and 27 C. At tt and 1.08 V the tail
reads 40.1 uA at -40 C, 59.0 uA at 27 C and 88.1 uA at 105 C (-32% and +49%, ota_ac in the drift run named
below), which is what keeps the client's gm constant.

## Controller

krill_ctrl runs on a 20 MHz clock and is cleared by the chip's power-on reset. EN_REQ, ALIVE and SUPPLY_OK
(the chip's supply monitor, threshold between 0.90 and 1.08 V) each pass two synchroniser flops. On a
request it raises EN and waits for ALIVE, and it raises READY after 2.4 us with ALIVE and SUPPLY_OK both
high. Either falling clears the count and READY. ALIVE missing 4 us after EN rose drops EN for 1 us and
retries. After three misses FAULT rises and the attempts go on every 64 us, and the first ALIVE clears
FAULT. EN_REQ low returns it to idle with every output low.

| port | direction | function |
|---|---|---|
| clk | in | 20 MHz |
| rst_n | in | power-on reset, asynchronous, active low |
| en_req, alive, supply_ok | in | request, krill_bias's ALIVE, supply monitor, each synchronised in two flops |
| en | out | krill_bias's EN |
| ready | out | the outputs have settled |
| fault | out | three attempts without ALIVE |

Every output comes from a flop. The states, the timings in clocks and the cases that the requirements leave
open are in doc/design.md (Controller).

## Results

Every row below was judged by `signoff run` in `.ci/run` on a clean clone of commit 01b4725, with the
core, start-up and bank drawn and simulated as their extracted netlists (Magic, capacitance). The client
OTA is not part of the IP and is never drawn, so rows that hold it read "on the schematic" in signoff's
report. Worst case over the row's corners: tt at 1.2 V and 27 C, ss_cold with wcs R and C at 1.08 V and
-40 C, and ff_hot with bcs R and C at 1.32 V and 105 C, each at the row's own supply and temperature
points. Stretch rows gate nothing.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| ugf | at least 25 MHz | 27.12 MHz | ss_cold, -40 C, 1.08 V | extracted blocks | met |
| ugf_spread (goal) | at most 1.6 | 1.516 | 41.12 / 27.12 MHz | extracted blocks | met |
| ugf_top (stretch) | at most 40 MHz | 41.12 MHz | ff_hot, 105 C, 1.32 V | extracted blocks | missed |
| loop_ugf_spread (goal) | at most 1.6 | 1.480 | 37.56 / 25.37 MHz, loaded loop gain | extracted blocks | met |
| phase_margin | at least 60 deg | 76.6 deg | ff_hot, -40 C, 1.32 V | extracted blocks | met |
| ota_window | at least 50 mV | 130.4 mV | ss_cold, 105 C, 1.08 V | extracted blocks | met |
| startup_ramp | at most 2 us | 1.48 us | ff_hot, 1 us ramp, 105 C, 1.08 V | extracted | met |
| startup_enable | at most 2 us | 1.67 us | ss_cold, -40 C, 1.08 V | extracted | met |
| brownout | at most 2 us | 1.45 us | ff_hot, 105 C, dip to 0 V | extracted | met |
| supply | at most 4% | 0.42% | ss_cold, -40 C | extracted | met |
| core_supply | at most 4% | 0.43% | ss_cold, -40 C | extracted core and start-up | met |
| core_headroom | at least 50 mV | 68.4 mV | ss_cold, -40 C | schematic | met |
| mismatch | at most 1.5% | 0.57% | tt, mean of 30 samples | extracted | met |
| bank_mismatch | at most 1.5% | 0.52% | tt, mean of 30 samples, bank alone | extracted bank | met |
| bank_error | at most 3% | 1.99% | tt (sources +1.99%, sinks +1.09%) | extracted | met |
| compliance (stretch) | at most 5% | 5.84% | ss_cold, -40 C | extracted | missed |
| supply_current | at most 320 uA | 167.8 uA | tt | extracted blocks | met |
| function_typical | at least 25 MHz | 33.67 MHz | tt | extracted blocks | met |
| function | at least 25 MHz | 27.12 MHz | ss_cold, -40 C, 1.08 V | extracted blocks | met |
| power_down | at most 1 uA | 0.68 uA | ff_hot, 105 C, 1.32 V, 2 us after EN falls | extracted blocks | met |
| ready_settled | at most 2% | 0.96% | ss_cold, -40 C, 1.32 V, under krill_ctrl | extracted blocks | met |
| startup_release | at most 20 nA | 1.29 nA | ff_hot, 105 C, 1.32 V, start-up alone | extracted start-up | met |
| alive_trip | at most 3 uA | 2.38 uA | ff_hot, -40 C, 1.32 V | extracted start-up | met |
| alive_trip_fall | at least 0.3 uA | 0.46 uA | ss_cold, 105 C, 1.08 V | extracted start-up | met |
| ugf_mismatch | at least 25 MHz | 26.34 MHz | ss_cold, -40 C, mean - 3 sigma of 10 | extracted blocks | met |
| ugf_spread_mismatch (goal) | at most 1.6 | 1.573 | 41.44 / 26.34 MHz | extracted blocks | met |
| ugf_mismatch_top (stretch) | at most 40 MHz | 41.44 MHz | ff_hot, 105 C, mean + 3 sigma of 10 | extracted blocks | missed |
| model | at most 3% | 1.92% | tt, 20 C | model against extracted blocks | met |
| logic_bench | 0 failures | 0 | eight cases around the model | model, Verilator | met |
| logic_reset | 0 unknown outputs | 0 | eleven sampled points | RTL, Icarus | met |
| logic_setup_slack | at least 0 ns | 38.66 ns | slow corner, 5% derate | routed | met |
| logic_hold_slack | at least 0 ns | 0.096 ns | fast corner, 5% derate | routed | met |
| logic_route | 0 violations | 0 | | routed | met |

"Extracted blocks" means the core, start-up and bank extracted, with the client OTA as a schematic.
core_headroom reads device operating points, which exist only in the schematic, so it runs in the
configuration krill_headroom, where every block stays a schematic. The client's open-loop UGF
(client_ugf_mhz of the top bench) equals ota_ac's at every point, and the follower's closed-loop
bandwidth from a 10 mV step at the operating point, printed beside it as client_bw_mhz, reads 49.9 MHz at
tt.

The top bench runs the whole circuit from rest under krill_ctrl, which runs in Icarus inside ngspice
(d_cosim), with a 20 MHz clock of 1 ns edges, the supply monitor at 1.0 V and the power-on reset at 0.8 V
as bench comparators on VDD. READY rose 2.59 to 3.49 us after SUPPLY_OK over the 13 points, and the core
current was within 0.96% of its final value whenever READY stood. The supply current with EN low is read
2 us after EN_REQ falls, while the nodes still discharge, so it reads above the settled value.

The UGF at each corner over temperature, under the VCM held at that corner, is below.

| corner | supply | -40 C | 27 C | 105 C | largest / smallest |
|---|---|---|---|---|---|
| tt | 1.08 V | 32.46 | 33.29 | 33.57 | 1.034 |
| tt | 1.32 V | 33.26 | 33.97 | 34.22 | 1.029 |
| ss_cold | 1.08 V | 27.12 | 27.96 | 28.26 | 1.042 |
| ss_cold | 1.32 V | 27.84 | 28.56 | 28.83 | 1.035 |
| ff_hot | 1.08 V | 39.18 | 40.04 | 40.34 | 1.029 |
| ff_hot | 1.32 V | 40.11 | 40.84 | 41.12 | 1.025 |

UGF in MHz, printed by `make drift` (`signoff sim signoff/krill.toml ota_ac --corner tt,ss_cold,ff_hot
--samples 0 --at temp=-40,27,105`), which also draws doc/ugf_drift.png. VCM is 0.76 V at every corner,
with at least 130 mV to the nearer window edge.

Two spreads are printed. The open-loop UGF spreads 1.516 over the rows' points. The follower's loop-gain
crossover with its own input load (loop_ugf_mhz), 6.4 to 8.7% lower at the same points, spreads 1.480.

![UGF over temperature](doc/ugf_drift.png)

Outside CI, `make crossings` runs ota_ac and startup_enable at MOS ss, ff, sf and fs, each with wcs and bcs
passives, at 1.08 and 1.32 V and -40, 27 and 105 C. Every binding row holds at every crossing
(doc/crossings.md). The tightest is the window at ss MOS with bcs passives, 105 C, 1.08 V, with 91.2 mV
against 50 mV, and the UGF floor stays at ss MOS with wcs passives (27.12 MHz).

## Model

The real-number model `krill_bias_model` (Verilator) gives the core current as
I_ref (T / 300.15 K)^n (R(27 C) / R(T))^2 (1 + s (VDD - 1.2 V)), with R(T) from the kit's rppd
coefficients and the corner's sheet resistance, the outputs as its copies, and the client's gm as k / R(T).
The bench `model` fits I_ref, n, s and k at the run's corner from 17 runs of the extracted blocks, and
compares the model with the transistors at -40 to 95 C in 15 C steps, which the fit (-35, 27 and 100 C)
never used. In the CI run of commit 01b4725 the fit at tt gives I_ref = 10.16 uA, n = 1.72, s = 0.0099 /V and k = 2.38, and the largest
difference is 1.92% at 20 C. The model's UGF is 3.1% off the transistors', because the client's gm*R
rises with R by design, and no row uses it. Its ALIVE is an idealisation that rises only at 1.08 V,
whereas the transistors raise it at 0.1 to 0.5 V on a slow ramp.

Four planted faults, in signoff/krill.toml and the blocks' own configurations, must each turn a passing
check into a failing one.

| fault | slip | caught by |
|---|---|---|
| model_resistor_type | the core's R drawn and netlisted in rhigh (tc1 = -2300e-6) at the same 8.81 kOhm | model, 5.20% |
| ready_ignores_supply_ok | READY counts on ALIVE alone | logic_bench, 8 failures |
| startup_injector_polarity | the injector's gate taken one inverter short of ALIVE, in schematic and drawing | startup_release |
| layout_unit_drain | the second M2 unit's drain drawn on NBIAS | LVS |

## Layout

The core, start-up and bank are drawn by `layout/draw.py` from the kit's PCells and pass the kit's DRC deck
with zero errors and LVS against their schematics, in their own configurations signoff/krill_core.toml,
krill_startup.toml and krill_bank.toml. The GDS is written to build/gds and is not committed.

| block | area | configuration verdict |
|---|---|---|
| krill_core | 11220 um2 | SIGNOFF PASS, the planted layout fault caught by LVS |
| krill_startup | 2306 um2 | SIGNOFF PASS, the planted start-up fault caught by startup_release |
| krill_bank | 29832 um2 | SIGNOFF PASS |

![krill_core](doc/layout_krill_core.png)

![krill_startup](doc/layout_krill_startup.png)

![krill_bank](doc/layout_krill_bank.png)

## How to run

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45 (with
d_cosim), xschem, Icarus Verilog, Verilator, OpenROAD and Yosys with the OpenROAD flow scripts in
$FLOW_HOME, KLayout's Python module in $PYTHON_EXE, and the IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which holds every
row not met and every part not built yet, with its reason.

    make            # netlist the schematics and run the whole circuit at typical
    make layout     # draw the three blocks into build/gds
    make test       # the measurements' own tests, then signoff run on every configuration in signoff/
    make model      # the model's own Verilator bench
    make logic      # the controller's bench around the model and its reset test
    make flow       # the controller through the stock OpenROAD flow
    make pictures   # the layout PNGs in doc/
    make schematics # the schematic PNGs in doc/ (needs rsvg-convert and Pillow)
    make plots RUN=build  # the datasheet's plots and results table from a CI run (needs matplotlib)
    make drift      # the UGF drift run and doc/ugf_drift.png (needs matplotlib)
    make crossings  # ota_ac and startup_enable at the MOS and passive crossings, doc/crossings.md

CI (`.ci/run`) installs what it uses, runs `make test` and prints `signoff/pending`. On a clean clone of
commit 01b4725 with an empty HOME it passed in 1373 s of wall time on 8 cores (it prints its own wall
time), against an aim of 30 minutes. The runs of commits e699fdd (documents) and ad73b96 (the top bench's
script tidied, comments) passed in 1337 s and 1229 s with the same figures. The controller's flow took
116 s of the former. The run before it, of commit 385610f, took 1287 s and ended FAIL,
because the resistor-type fault's patch no longer applied to the rewired core schematic. CI was not
timed on a 2-core machine.

## Open work

The specification's own script for the LU.b and wide-metal rules is not written, because the kit's DRC
deck, which signoff runs on the drawn blocks, already holds both, and it stands in `signoff/pending`. The
stretch rows ugf_top, ugf_mismatch_top and compliance are missed, as the results show.
