# Krill-Bias

Krill-Bias is a constant-gm bias generator for the IHP SG13G2 kit. It biases the analog front end of a
1.2 V mixed-signal chip so that a client amplifier keeps its unity-gain frequency (UGF) across process,
supply and temperature, instead of being sized for the slow corner and wasting power at the fast one. A
beta-multiplier core sets the transconductance of a matched device to a fixed multiple of 1/R. A start-up
circuit and an eight-output mirror bank sit around it, and the three are drawn as one macro, krill_bias,
with a LEF abstract for the chip's floorplan. A five-transistor client OTA, also drawn, is the amplifier
that the IP is judged by. The controller krill_ctrl, synthesisable SystemVerilog for the chip's logic,
sequences EN and reports READY and FAULT, and a real-number model in SystemVerilog gives the output
currents and the client's gm at each signed-off corner. A six-bit trim of R, chosen once per die at test
and loaded from the chip's fuses by krill_ctrl, takes the kit's R and C corners out of the client's UGF:
trimmed, it spreads 1.069 over the corners, against 1.511 untrimmed. The datasheet is doc/datasheet.md.

```
                    krill_bias (macro, 366 x 189 um, LEF in build/lef)
                                   TRIM0..5
   EN ──┬──────────────────────────────┼───────────────────────┐
        │  ┌───────────────┐ PBIAS  ┌──▼───────────┐  PBIAS ┌───┴──────────┐
        ├─►│ krill_startup ├───────►│  krill_core  ├───────►│  krill_bank  ├──► ISRC0..3   10 uA sourced
        │  │ sense, hyst,  │◄───────┤ K = 4, rppd, │        │ 4 sources,   ├──◄ ISNK0..2   10 uA sunk
        │  │ injector      │ NBIAS  │  cascodes    │        │ NMOS ref,    ├──◄ ITAIL      60 uA sunk
        │  └──────┬────────┘        └──────▲───────┘        │ 3 + 6 sinks  │      ▲
        │         └──► ALIVE               │ EN             │ EN footer    │      │ TAIL
        └──────────────────────────────────┘                └──────────────┘  ┌───┴──────┐
                                                                              │krill_ota │ client: 5T OTA
                                                                              │ on 1 pF  │ (drawn, outside
                                                                              └──────────┘  the macro)
```

## Results

Every row below was judged by `signoff run` in `.ci/run` on a clean clone of commit e9659e0, with an
empty HOME. All seven configurations ended SIGNOFF PASS. The core,
start-up, bank and client OTA are drawn and every row runs on their extracted netlists (Magic,
capacitance), except the core_headroom rows and trim_switch_share, which read device operating points and
so run on the schematics in krill_headroom. Worst case over the row's corners: tt at 1.2 V and 27 C,
ss_cold with wcs R and C at 1.08 V and -40 C, and ff_hot with bcs R and C at 1.32 V and 105 C, each at the
row's own supply and temperature points. Every row except the trimmed ones runs at the untrimmed code 27.
Stretch rows gate nothing.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| ugf | at least 25 MHz | 26.86 MHz | ss_cold, -40 C, 1.08 V | extracted | met |
| ugf_spread (goal) | at most 1.6 | 1.511 | 40.58 / 26.86 MHz | extracted | met |
| ugf_top (stretch) | at most 40 MHz | 40.58 MHz | ff_hot, 105 C, 1.32 V | extracted | missed |
| ugf_mismatch | at least 25 MHz | 26.00 MHz | ss_cold, -40 C, mean - 3 sigma of 30 | extracted | met |
| ugf_spread_mismatch (goal) | at most 1.6 | 1.578 | 41.04 / 26.00 MHz | extracted | met |
| ugf_mismatch_top (stretch) | at most 40 MHz | 41.04 MHz | ff_hot, 105 C, mean + 3 sigma of 30 | extracted | missed |
| trimmed_ugf | at least 25 MHz | 32.18 MHz | ss_cold at code 4, over 1.08 and 1.32 V, -40 and 105 C | extracted | met |
| trimmed_ugf_top | at most 40 MHz | 34.40 MHz | ff_hot at code 53, same points | extracted | met |
| trimmed_spread (goal) | at most 1.10 | 1.069 | 34.40 / 32.18 MHz | extracted | met |
| trimmed_window | at least 50 mV | 100.4 mV | ss_cold at code 4 | extracted | met |
| trim_bracketed | 1 | 1 | every corner | extracted | met |
| trim_step | at most 1.5% | 0.82% | ss_cold, codes 4 and 5, 27 C, 1.2 V | extracted | met |
| loop_ugf (stretch) | at least 25 MHz | 24.19 MHz | ss_cold, -40 C, 1.08 V, loaded loop gain | extracted | missed |
| loop_ugf_spread (goal) | at most 1.6 | 1.458 | 35.28 / 24.19 MHz | extracted | met |
| phase_margin | at least 60 deg | 74.0 deg | ff_hot, -40 C, 1.32 V | extracted | met |
| ota_window | at least 50 mV | 138.3 mV | ss_cold, 105 C, 1.08 V | extracted | met |
| ota_ugf | at least 25 MHz | 26.86 MHz | ss_cold, -40 C, 1.08 V, client alone | extracted client | met |
| startup_ramp | at most 2 us | 0.91 us | ss_cold, 1 us ramp, -40 C, 1.08 V | extracted | met |
| startup_enable | at most 2 us | 1.17 us | ss_cold, -40 C, 1.08 V | extracted | met |
| macro_startup | at most 2 us | 1.46 us | tt, 1 us ramp, 105 C, 1.08 V | extracted macro | met |
| brownout | at most 2 us | 1.35 us | tt, 105 C, dip to 0 V | extracted | met |
| supply | at most 4% | 0.35% | ss_cold, -40 C | extracted | met |
| core_supply | at most 4% | 0.37% | ss_cold, -40 C | extracted core and start-up | met |
| core_headroom | at least 50 mV | 62.8 mV | ff_wcs, -40 C | schematic | met |
| core_headroom_trimmed_slow | at least 50 mV | 71.7 mV | ss_cold at code 6, -40 C | schematic | met |
| core_headroom_trimmed_fast | at least 50 mV | 62.7 mV | ff_hot at code 55, -40 C | schematic | met |
| trim_switch_share | at most 0.2% | 0.154% | ss_bcs, 105 C, code 27 | schematic | met |
| mismatch | at most 1.5% | 0.56% | tt, mean of 30 samples | extracted | met |
| bank_mismatch | at most 1.5% | 0.51% | tt, mean of 30 samples, bank alone | extracted bank | met |
| bank_error | at most 3% | 1.69% | tt | extracted | met |
| compliance (stretch) | at most 5% | 5.83% | ss_cold, -40 C | extracted | missed |
| psrr_1mhz | at most 50 %/V | 32.4 %/V | ss_cold, -40 C, the sources | extracted | met |
| psrr_100khz (printed) | none | 23.1 %/V | ss_cold, -40 C | extracted | printed |
| noise_tail (printed) | none | 27.1 to 52.4 nA rms | 1 Hz to 10 MHz, ss_cold -40 C to ff_hot 105 C | extracted | printed |
| noise_source (printed) | none | 7.07 to 13.1 nA rms | ISRC0, same | extracted | printed |
| supply_current | at most 320 uA | 177.5 uA | tt | extracted | met |
| function_typical | at least 25 MHz | 33.15 MHz | tt | extracted | met |
| function | at least 25 MHz | 26.86 MHz | ss_cold, -40 C, 1.08 V | extracted | met |
| power_down | at most 1 uA | 0.77 uA | ff_hot, 105 C, 1.32 V, settled leakage | extracted | met |
| ready_settled | at most 2% | 0.0001% | tt, 105 C, 1.08 V, under krill_ctrl | extracted | met |
| outputs_settled | at most 2% | 0.013% | ss_cold, -40 C, 1.08 V, every output, under krill_ctrl | extracted | met |
| trim_settle | at most 2 us | 0.61 us | ss_cold, 105 C, 1.08 V, after a new code | extracted | met |
| trim_ready | at most 2% | 0.0001% | ss_cold, 105 C, 1.32 V, after a new code | extracted | met |
| startup_release | at most 20 nA | 1.29 nA | ff_hot, 105 C, 1.32 V, start-up alone | extracted start-up | met |
| alive_trip | at most 3 uA | 2.38 uA | ff_hot, -40 C, 1.32 V | extracted start-up | met |
| alive_trip_fall | at least 0.3 uA | 0.46 uA | ss_cold, 105 C, 1.08 V | extracted start-up | met |
| model | at most 3% | 0.54% | tt | shipped model against extracted | met |
| model_corners | at most 3% | 0.69% | ff_hot | shipped model against extracted | met |
| model_ugf | at most 3% | 1.42% | ff_hot | shipped model against extracted | met |
| model_gm | at most 3% | 0.87% | ss_cold | shipped model against extracted | met |
| model_supply | at most 3% | 0.073% | ff_hot | shipped model against extracted | met |
| logic_bench | 0 failures | 0 | every case around the model | model, Verilator | met |
| logic_reset | 0 unknown outputs | 0 | every sampled point | RTL, Icarus | met |
| logic_setup_slack | at least 0 ns | 38.30 ns | slow corner, 5% derate | routed | met |
| logic_hold_slack | at least 0 ns | 0.302 ns | fast corner, 5% derate | routed | met |
| logic_route | 0 violations | 0 | | routed | met |

The spread under mismatch stays within 1.5% of its goal. The kit's R and C corners alone spread 1.49, and
30 samples at the slow end read a UGF sigma of 1.2%. A sensitivity run put half of that variance on the
core pair, which now has twice its former area (doc/design-notes.md, UGF spread under mismatch on 30
samples). The record of
`make mismatch` is doc/mismatch.md. The client's open-loop UGF (client_ugf_mhz of the top bench) equals
ota_ac's at every point, and the follower's closed-loop bandwidth from a 10 mV step at the operating point,
printed beside it as client_bw_mhz, reads 49.3 MHz at tt.

The trimmed rows come from the bench trim, which trims each corner at 27 C and 1.2 V to the client UGF
nearest 33.5 MHz and holds the code at 1.08 and 1.32 V, -40 and 105 C. It chose code 25 at tt, 4 at
ss_cold and 53 at ff_hot. Before the bank's gate lines were decoupled the codes were 27, 6 and 55: the
client's UGF at tt, 27 C, 1.2 V now reads 33.15 MHz at the untrimmed code, 1.2% lower at the same tail
current (59.4 uA), so the typical die no longer keeps code 27 (see Open work). The datasheet's Trimmed mode
section has the codes, the code sweep and the trimmed crossings. Under mismatch, with 30 samples at each
end each trimmed on its own, the trimmed spread read 1.090 at three sigma (31.79 to 34.66 MHz), against
1.577 untrimmed (doc/mismatch.md, before the decoupling).

The top bench runs the whole circuit under krill_ctrl, which runs in Icarus inside ngspice (d_cosim), with
its 20 MHz clock inside the co-simulation, the supply monitor at 1.0 V and the power-on reset at 0.8 V as
bench comparators on VDD. From rest, on a supply ramp of 1 us, READY rose 6.23 to 6.63 us after SUPPLY_OK
over the 13 points. The controller then loads six fuse words (codes 0, 63, 0, 20, 34 and 27), and after
each the core current was within 2% of its new value at most 0.52 to 0.61 us after the code changed, while
READY stayed low for 6.00 us at every load. Whenever READY stood, the core current was within 0.0001% of
its final value, and every output current (each read through an ammeter at its load) within 0.013%, from
rest and after each load. The count is 6 us because the bank's decoupled lines need up to 4.65 us from
rest at ss_cold, -40 C (design notes, Outputs not settled at READY).

The bench psrr holds every output at half the supply, puts the ripple on VDD and reads each group's
current ripple per volt as a share of its DC current. The sinks and the tail sit on a copy of the bank's
NMOS reference line behind 13.6 kOhm of rppd with 11.5 pF of cap_cmim to VSS, and the sources on a PMOS
reference of the bank's own with 29.7 pF to VDD, so that no filter capacitor charges from the core's lines.
The worst group at 1 MHz reads 32.4 %/V (the sources at ss_cold, -40 C), against 109.8 %/V before the
lines were decoupled, and 17.5 to 32.4 %/V over the nine points. The same deck integrates the output
current noise from 1 Hz to 10 MHz on Sparse (KLU breaks `.noise` in ngspice 45), with a resistor of R's unit beside it
whose noise must read 4kT/R, or the noise figures are withheld. The datasheet's Supply rejection and noise
section has every group at 1 kHz, 100 kHz, 1 MHz and 10 MHz and both plots. The supply current
with EN low (power_down) is the mean over 45 to 50 us after EN_REQ falls. That is the settled leakage
where it is largest, at the hot end, and cold it still falls slowly at a few nA.

## Ports of krill_bias

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply, substrate at VSS |
| EN | in | CMOS | high runs the core, low powers every branch down |
| TRIM0..TRIM5 | in | CMOS | trim code of R, TRIM5 the most significant bit; 27 (011011) is the untrimmed code |
| ALIVE | out | CMOS | high while the core carries current: rises at 0.74 to 2.38 uA, falls at 0.46 to 1.80 uA of sense current |
| ISRC0..ISRC3 | out | VSS + 0.25 V to VDD - 0.25 V | 10 uA sourced at tt, 27 C |
| ISNK0..ISNK2 | out | 0.25 V to VDD | 10 uA sunk |
| ITAIL | out | 0.25 V up | 60 uA sunk, the client's tail |
| PBIAS, NBIAS | probe | | core gate lines, for benches only |

Every port is a Metal2 pin at the macro's edge, the outputs and ALIVE on the north side at a 1.44 um pitch
and the rest on the south side. The pin table is in the datasheet. The LEF gives each pin its direction
and use: EN and TRIM0..TRIM5 INPUT SIGNAL, ALIVE OUTPUT SIGNAL, the outputs and probes INOUT ANALOG, VDD
POWER and VSS GROUND. A chip's netlist takes the macro's ports from the port view
model/krill_bias_blackbox.v, an empty module marked as a blackbox, which is also where the LEF's
directions come from. `make test-abstract`, part of `make test`, reads the LEF in OpenROAD with the kit's
technology LEF, compares every pin with the port view and the subcircuit's ports, and links the
controller's gates with the macro, so that the controller drives EN and TRIM0..TRIM5 and the macro drives
ALIVE.

ALIVE is no supply monitor. In the runs behind the design review (Review of the first build,
finding 17) it rose at 0.1 to 0.5 V of supply on a 1 ms ramp, before the core's current was valid, so a
controller that raises READY must also wait for the chip's own supply-good signal. The trips above come
from the start-up alone in CI (bench startup_release, extracted).

The outputs are constant-gm currents. They are 10 and 60 uA only at tt and 27 C. At tt and 1.08 V the tail
reads 40.2 uA at -40 C, 59.0 uA at 27 C and 88.2 uA at 105 C (-32% and +49%, ota_ac in the drift run
named below), which is what keeps the client's gm constant.

## Controller

krill_ctrl runs on a 20 MHz clock and is cleared by the chip's power-on reset. EN_REQ, ALIVE and SUPPLY_OK
(the chip's supply monitor, threshold between 0.90 and 1.08 V) each pass two synchroniser flops. On a
request it raises EN and waits for ALIVE, and it raises READY after 6 us with ALIVE and SUPPLY_OK both
high. Either falling clears the count and READY. The 6 us covers the outputs' settling after EN and after
a trim load, but READY does not wait for the supply to stop rising: on a 1 ms supply ramp it comes while
the supply is still near the SUPPLY_OK threshold, and the outputs follow the supply until it settles. No
bench reads the outputs under the controller on a ramp slower than the top bench's 1 us. ALIVE missing 4
us after EN rose drops EN for 1 us and retries. After three misses FAULT rises and the attempts go on
every 64 us, and the first ALIVE clears FAULT. EN_REQ low returns it to idle with every output low.

The trim register drives TRIM0..TRIM5 and holds the untrimmed code 27 from reset. A rising edge of the fuse
strobe trim_load, synchronised in two flops, loads trim = trim_code xor 27, so that a blank fuse word keeps
the untrimmed code. The fuse word must stand still around the strobe, and it is taken without synchronisers
at the strobe's synchronised edge. Every load drops READY and counts the 6 us again.

| port | direction | function |
|---|---|---|
| clk | in | 20 MHz |
| rst_n | in | power-on reset, asynchronous, active low |
| en_req, alive, supply_ok | in | request, krill_bias's ALIVE, supply monitor, each synchronised in two flops |
| trim_load | in | fuse strobe, synchronised in two flops |
| trim_code[5:0] | in | fuse word, the offset from the untrimmed code |
| en | out | krill_bias's EN |
| trim[5:0] | out | krill_bias's TRIM5..TRIM0 |
| ready | out | the outputs have settled after EN or a load; they still follow a supply that is rising |
| fault | out | three attempts without ALIVE |

Every output comes from a flop. The states, the timings in clocks and the cases that the requirements leave
open are in doc/design.md (Controller). The stock flow repairs hold to a 0.3 ns margin.

## UGF over temperature

The UGF at each corner over temperature, under the VCM held at that corner, is below.

| corner | supply | -40 C | 27 C | 105 C | largest / smallest |
|---|---|---|---|---|---|
| tt | 1.08 V | 32.41 | 33.23 | 33.62 | 1.037 |
| tt | 1.32 V | 33.16 | 33.86 | 34.22 | 1.032 |
| ss_cold | 1.08 V | 27.19 | 27.99 | 28.34 | 1.043 |
| ss_cold | 1.32 V | 27.87 | 28.57 | 28.87 | 1.036 |
| ff_hot | 1.08 V | 38.97 | 39.85 | 40.41 | 1.037 |
| ff_hot | 1.32 V | 39.82 | 40.58 | 41.13 | 1.033 |

UGF in MHz on the extracted blocks and client, printed by `make drift` (`signoff sim signoff/krill.toml
ota_ac --corner tt,ss_cold,ff_hot --samples 0 --at temp=-40,27,105`) on commit 5b12203, which also draws
doc/ugf_drift.png. VCM is 0.75 V at every corner, with at least 138 mV to the nearer window edge.

Two spreads are printed. The open-loop UGF spreads 1.511 over the rows' points in the CI run. The follower's
loop-gain crossover with its own input load (loop_ugf_mhz), 10 to 13% lower at the same points, spreads
1.458.

![UGF over temperature](doc/ugf_drift.png)

Outside CI, `make crossings` runs ota_ac and startup_enable at MOS ss, ff, sf and fs, each with wcs and bcs
passives, at 1.08 and 1.32 V and -40, 27 and 105 C, the headroom bench at the same crossings and
temperatures on the schematics, and the trim bench at each crossing (doc/crossings.md, commit 8285504,
before the trim switches' redraw and the bank's decoupling, which were not rerun there). Every binding row
holds at every crossing. The tightest are the window at ss MOS with bcs passives, 105 C, 1.08 V, with
101.2 mV against 50 mV, and the core's headroom at ff MOS with wcs passives, -40 C, with 62.8 mV against
50 mV. The UGF floor stays at ss MOS with wcs passives (27.17 MHz). Trimmed, every crossing bracketed its
code (6 to 55), and the trimmed spread over all eight is 1.077.

## Model

The real-number model `krill_bias_model` (Verilator) gives the core current as
I_ref (T / T0)^(n + c ln(T / T0)) (R_ref / R(T, code))^(m + m_T (T - 27 C)) (1 + s (VDD - 1.2 V)), with
R(T, code) from the kit's rppd coefficients, the corner's sheet resistance and the trim code, the outputs
as its copies, and the client's gm as k (1 + k_T (T - 27 C)) (1 + k_V (VDD - 1.2 V)) (R_ref / R)^p / R_ref,
because the inversion-ratio technique makes gm*R rise with temperature. The core runs in moderate
inversion, so m is about 1.6 instead of the square law's 2. The client's UGF is gm over its output
capacitance, which has supply and temperature terms of its own. The model takes TRIM5..TRIM0 as trim[5:0].
It ships one fitted set for each corner (tt, ss_cold and ff_hot) in `model/krill_bias_params.svh`, which
`make model-params` generates from the model bench's runs. A missing or unknown corner stops the model.
The bench `model` runs 33 to 35 transistor runs at the run's corner, prints a fresh fit, and compares the
shipped model, with no parameter handed in, untrimmed from -40 to 95 C in 15 C steps and at 1.08 and
1.32 V, -40 and 105 C, at codes 6, 27 and 55 (the codes that the trim bench chose), points that the fit
never used. In the CI run of commit e9659e0 the shipped model is within 0.54 to 0.69% of the transistors'
core current, 0.69 to 0.87% of their client gm and 1.32 to 1.42% of their client UGF at every corner, and
its core current over supply within 0.073%. A fresh fit in the same runs equals the shipped sets, so
every drift reads 0. The model's ALIVE is an idealisation that rises only at 1.08 V, whereas the transistors raise it at
0.1 to 0.5 V on a slow ramp. doc/design.md (Model) has the fitted sets.

Ten planted faults, in signoff/krill.toml and the blocks' and the macro's own configurations, must each
turn a passing check into a failing one.

| fault | slip | caught by |
|---|---|---|
| model_resistor_type | the core's R, fixed part and trim sections, drawn and netlisted in rhigh (tc1 = -2300e-6) at the same R | model, 29.58% |
| model_stale_parameter | tt's I_REF in the model's include left 5% high, as after a core change without `make model-params` | model, 5.03% |
| ready_ignores_supply_ok | READY counts on ALIVE alone | logic_bench, 8 failures |
| trim_load_keeps_ready | a fuse load leaves READY standing and the count running | logic_bench, 23 failures |
| trim_bits_swapped | the sections of TRIM1 and TRIM2 built with each other's unit count, in schematic and drawing | trim_step: no bracket at ff_hot, a step of 2.14% at tt |
| startup_injector_polarity | the injector's gate taken one inverter short of ALIVE, in schematic and drawing | startup_release |
| layout_unit_drain | the second M2 unit's drain drawn on NBIAS | LVS of the core |
| macro_nbias_open | the start-up's NBIAS link stopped short of the core's NBIAS in the macro | LVS of the macro |
| lef_alive_unclassed | ALIVE left without its class in layout/lef.tcl | `make layout`: pin ALIVE has no DIRECTION |
| port_view_alive_input | ALIVE declared an input in the port view | `make test-abstract`: net alive has no driver |

The figures are those of the faults checks in the CI run of commit e9659e0.

## Layout

The core, start-up, bank and client are drawn by `layout/draw.py` from the kit's PCells, and
`layout/macro.py` places the first three as subcells of the macro krill_bias with the wires between them
written out. Magic writes the macro's LEF abstract from its GDS (`layout/lef.tcl`). Each block passes the
kit's DRC deck with zero errors and LVS against its schematic in its own configuration, and the macro
passes DRC, LVS, extraction and the LEF check as one cell. The GDS and LEF are written to build/ and are
not committed.

| cell | size | area | configuration verdict |
|---|---|---|---|
| krill_bias (macro) | 365.7 x 189.3 um | 69233 um2 | SIGNOFF PASS, LEF check passed, the planted wiring fault caught by LVS |
| krill_core | 282.7 x 93.7 um | 26482 um2 | SIGNOFF PASS, the planted layout fault caught by LVS |
| krill_startup | 67.6 x 34.1 um | 2306 um2 | SIGNOFF PASS, the planted start-up fault caught by startup_release |
| krill_bank | 353.2 x 80.7 um | 28507 um2 | SIGNOFF PASS |
| krill_ota | 194.6 x 29.9 um | 5813 um2 | SIGNOFF PASS |

The start-up is placed mirrored beside the core, so that PBIAS and NBIAS cross a 2 um junction between
them (6.7 and 10.2 um of wire), and PBIAS reaches the bank above on its own tier, away from the outputs.

![krill_bias](doc/layout_krill_bias.png)

![krill_ota](doc/layout_krill_ota.png)

The pictures of the core, start-up and bank alone are in the datasheet.

## How to run

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45 (with
d_cosim), xschem, Magic, Icarus Verilog, Verilator, OpenROAD and Yosys with the OpenROAD flow scripts in
$FLOW_HOME, KLayout's Python module in $PYTHON_EXE, and the IHP SG13G2 kit under PDK_ROOT. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which
holds every row not met and every part not built yet, with its reason.

    make              # netlist the schematics and run the whole circuit at typical
    make layout       # draw the blocks and the macro into build/gds, the macro's LEF into build/lef
    make test         # the measurements' own tests, the abstract's check, then signoff run on every configuration
    make model        # the model's own Verilator bench at its three corners
    make model-params # refit the model's sets from the model bench and write its include and fault patch
    make logic        # the controller's bench around the model and its reset test
    make flow         # the controller through the stock OpenROAD flow
    make pictures     # the layout PNGs in doc/
    make schematics   # the schematic PNGs in doc/ (needs rsvg-convert and Pillow)
    make plots RUN=build  # the datasheet's plots and results table from a CI run (needs matplotlib; BEFORE= an older psrr run)
    make drift        # the UGF drift run and doc/ugf_drift.png (needs matplotlib)
    make crossings    # ota_ac, startup_enable, headroom and trim at the MOS and passive crossings, doc/crossings.md
    make mismatch     # 30 mismatch samples at both ends of the spread, untrimmed and trimmed, doc/mismatch.md
    make trim-sweep   # every trim code at tt and at ss, 105 C, doc/trim-sweep.md (needs matplotlib)

`make model-params` must be rerun, and its two files committed, after any change to the core, the bank or
the client.

CI (`.ci/run`) installs what it uses, runs `make`, the first command above, on its clean checkout, then
`make test`, and prints `signoff/pending`. `make signoff` runs krill.toml on every core, and the six
smaller configurations start once krill.toml has printed its spec line, side by side on two jobs each
beside its planted faults. On a clean clone of commit e9659e0 with an empty HOME it passed in 2207 s of
wall time on 8 cores (it prints its own wall time), which misses the aim of 30 minutes by about 7 minutes.
`make` took about 2.5 minutes, krill.toml's rows 1357 s and its faults 718 s, and every smaller
configuration finished inside the faults check. The faults check is set by trim_bits_swapped, which
redraws the blocks and reruns the trim bench at three corners on one job. CI took 2768 s on 52b99bb. Since
then the benches' largest time steps were set by what their figures need (the 1 ms ramps of startup_ramp
went from about 440 to about 40 s each), the trim switches were drawn in 96 fingers instead of 168, and
the smaller configurations moved beside the faults check (design notes, CI over its 30-minute aim). CI was
not timed on a 2-core machine. The commits after e9659e0 change README, the reason of ci_wall_time in
`signoff/pending`, doc/ (documents, pictures and the datasheet's plot script) and the text of the bank's
schematic, whose netlist is unchanged, and CI was not rerun on them.

## Open work

The specification's own script for the LU.b and wide-metal rules is not written, because the kit's DRC
deck, which signoff runs on every drawn block and on the macro, already holds both, and it stands in
`signoff/pending`. The stretch rows ugf_top, ugf_mismatch_top, loop_ugf and compliance are missed, as the
results show, and stand there too. A trimmed die meets the UGF ceiling that the untrimmed stretch rows miss.
CI's wall time is over its 30-minute aim, as above, and stands in `signoff/pending` as ci_wall_time. The
supply rejection misses its aim of 30 %/V at 1 MHz by 2.4 %/V at -40 C (the row's limit is 50 %/V).

Since the bank's lines were decoupled, the client's UGF at the untrimmed code reads 1.2% lower at the same
tail current, for a reason not yet traced, so a typical die trims to code 25 and the search's codes at the
slow and fast corners moved from 6 and 55 to 4 and 53. The trim target (33.5 MHz) and the codes of the rows
core_headroom_trimmed_slow and _fast (6 and 55) still follow the earlier circuit. Run by hand at codes 4
and 53, the core's margin read at least 65.9 and 63.0 mV. The records of `make crossings`,
`make mismatch` and `make trim-sweep` in doc/ predate the trim switches' redraw and the bank's decoupling
and were not rerun.
