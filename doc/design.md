# Design of Krill-Bias

## Core

M1 (14.3u/10u, two fingers) is the diode that sets NBIAS. M2 is four repeated instances of the M1 unit over
the trimmed rppd resistor R (below), and a 1:1 PMOS mirror (160u/2u, sixteen fingers) sets equal
branch currents with its diode MP2 on M2's branch. The M2 branch carries 9.95 uA at tt, 1.2 V, 27 C.

The core departs from the textbook beta multiplier in three ways.

- **Mirror error at unequal drain voltages.** The kit's lv NMOS has an Early voltage of only 2 to 4 V at any
  channel length, so longer devices alone left the core current moving 8 to 12% from 1.08 to 1.32 V. M2's
  units sit under an NMOS cascode MC2 (400u/1u in forty 10 um fingers, weak inversion). Its gate VCN
  comes from a bias branch at I/8, the PMOS copy MPB into the diode MNB (0.7u/2.5u, near moderate
  inversion), whose source rides on SRC so that VCN follows I*R. The non-diode PMOS MP1 has a PMOS cascode
  MPC1 (128u/1u in 32 fingers, weak inversion), whose gate VCP comes from the diode MPD (0.7u/0.25u) over
  the sink MNP (5.7u/7.1u, about I/2 from NBIAS, scaled with M1's unit). The core current moves at most
  0.35% over the supply range (row supply in the CI run of e9659e0).
- **Body effect.** M2 stays on the substrate with its source at I*R, about 0.10 V at tt. Its threshold rise
  lowers the effective strength ratio. R is 8.81 kOhm at tt, 27 C, and R was sized for the 10 uA branch
  current with the body effect in the loop, so gm1*R sits below 1: gm1 = 91.3 uS and gm1*R = 0.80, which a
  square-law core would give with K = 2.78. These figures come from a scratch operating point of the
  headroom deck at tt, 1.08 V, 27 C on the current core (device operating points printed by name, not a
  bench figure). The client's UGF is set by the pair's own size, so gm1*R only needs to be stable, not exactly 1. Note that
  V(SRC)/I of the M2 branch is not R, because the VCN bias branch also flows through R (12.7% more).
- **Headroom at 1.08 V.** The M2 branch needs VSG of MP2, I*R and the saturation voltages of MC2 and M2 in
  1.08 V at ss, where I*R is largest when hot and the thresholds are highest when cold. The wide PMOS mirror
  lowers VSG, MC2 runs in weak inversion, and VCN rises less than M2's headroom when hot. The
  headroom bench prints the smallest VDS - VDSAT at 1.08 V over the thirteen conducting core devices, bias
  branches included (core_margin_mv), at the three locked corners and at the crossings ss MOS with bcs
  R and C and ff MOS with wcs R and C. Left out are MCS, the start-up diode, which is reverse biased once
  the core runs (VCN sits about 0.1 V above NBIAS), and the EN switches and inverter, which sit at the
  rails. MCS is 16u wide, so that VCN follows NBIAS closely during start-up and MC2 can slew PBIAS.

EN low pulls PBIAS and VCP to VDD and NBIAS and VCN to VSS, so every branch rests at zero current.

### Trim of R

R is built from one rppd unit U (1u/8.365u, about 2.2 kOhm at tt, 27 C). The fixed part is three U in series
and eight in parallel, 100 LSB with LSB = U/32, and below it sit six binary sections: TRIM0's section is 32 U
in parallel (1 LSB), TRIM5's a single U (32 LSB). A TRIM bit high puts its section in series, so
R = (100 + code) LSB plus the closed switches, and code 27 (011011) gives the untrimmed R of 8.81 kOhm. The
range is 0.787 to 1.283 of the untrimmed R, and one step is 1/127 of it, at most 1.0% of R at code 0.

Each section is bypassed by an NMOS switch (140u/0.13u, 16 fingers of 8.75u) at the low end of R, where the
nodes sit below 0.15 V and the gates see the full supply. A switch is on when its bit is low and EN is high.
Its gate (TRIMB0 to TRIMB5) is driven by a minimum NOR of the bit and ENB inside the core, so that EN low
holds every switch off whatever the code. A closed switch's gate leaks about 55 nA at ff_hot, 105 C, 1.32 V,
which would otherwise add to the power-down current at every low bit (design notes, "Trim switch gates in
power-down"). The switches were sized at ss, 1.08 V, -40 and 105 C, where a switch has about 0.45 V of
overdrive. At code 27 the two closed switches add 0.101 to 0.154% of R and at code 0 all six add 0.38 to 0.56%
(bench trim_switch on the schematics, run as given in the design notes under "Trim switches in fewer
fingers"). At code 63 the open switch across TRIM5's section leaks 1.07% of the M2 branch current at ff_hot,
105 C, which lowers R by about a fifth of that share. The code is chosen at 27 C, where the leakage is
negligible, so the leakage shows in the trimmed figures at 105 C. With EN low the extracted macro draws 0.810
uA at code 0 and 0.794 uA at code 63 at ff_hot, 105 C, 1.32 V (operating point, design notes, "Trim switch
gates in power-down"), so the code moves the power-down current by 16 nA.

The ladder is typed into the schematic by xschem/trim_ladder.py. A die is trimmed at test, at 27 C and
1.2 V, to a client UGF of 33.5 MHz, and the code is held over supply and temperature (bench trim).

## Start-up, enable and ALIVE

A sense copy MS of the PMOS mirror unit works against a long pull-down MD1 (0.15u/22u, gate at VDD). While
it sees no current, the injector (MK1 and MK2 in series, gated by EN and by ALIVE) pushes current into
NBIAS, and the NMOS diode MCS from NBIAS lifts VCN, which has no path up at rest. Once the sense copy's
current overcomes the pull-down, ALIVE rises and releases the injector. A second pull-down MD2
(0.15u/50u), connected through MH while ALIVE is low, gives the hysteresis.

The trips are measured on the start-up alone (bench startup_release): PBIAS comes from a bench copy of the
mirror unit whose current ramps at 59 nA/us up to 5.9 uA, just under the slowest healthy core current
(5.95 uA at ss, -40 C), and back. In the CI run, on the extracted start-up, ALIVE rises at 0.74 to 2.38 uA
and falls at 0.46 to 1.80 uA over the corners, supplies and temperatures, and the injector's residual at
the top of the ramp is at most 1.29 nA.

ALIVE says that the core carries current above the trip. It is no supply monitor: on a 1 ms ramp it rises
at 0.1 to 0.5 V of supply, before the core's current is valid, and it can stay high through a short dip.
READY therefore also waits for the chip's supply-good signal (SUPPLY_OK). The core itself recovers from
5 us dips to 0.7, 0.4 and 0 V within 2 us of the supply's return through 1.08 V (bench brownout).

## Output bank

The sinks and the tail copy the bank's NMOS reference, and the sources copy a PMOS reference of the bank's
own, which the NMOS side feeds. Each output group's gate line is decoupled inside the bank, so that supply
ripple above the core's loop bandwidth stays off the outputs. The core's own lines carry no filter, and
PBIAS now holds two gates instead of five, so the core starts a little faster than before.

| line | set by | decoupling | gates on it |
|---|---|---|---|
| PBIAS (the core's) | the core's diode MP2 | none | MF, and the start-up's sense copy |
| NREF | the reference halves MRA and MRB, fed by MF | none | MRA, MRB, MFC |
| NGATE | NREF through RN, 13.6 kOhm (two rppd segments of 0.5u/13u) | CN to VSS, 11.5 pF (two cap_cmim of 48.2u by 79.5u) | the three sinks, the six tail units, MKP |
| PREF | the diode MPRA, fed by MKP | CP to VDD, 29.7 pF (four cap_cmim of 62.3u by 79.5u) | the four sources, MPRB |

The feeder MF is a copy of the core's PMOS mirror unit and the only bank device on PBIAS. It drains into NF
through a 10u/1u PMOS diode MFC, so NF sits one VSG above NREF. The feeder's VSD is then near the core
diode's 0.36 V (about 0.42 V at 1.2 V in a scratch operating point, like the node voltages below). The NMOS
reference is split into two half units, one with its drain at NF (about 0.75 V) and one with its drain at
NREF (about 0.27 V), so that together they match outputs near 0.5 V. The three 10 uA sinks, the six units
of the 60 uA tail and MKP are split-length devices: a 26u/4u lower half that sets matching (104 um2 of gate)
runs near triode under a 208u/1u upper half, which holds its drain still near 0.1 V. A plain 26u/4u unit
moved its current 20 to 30% per volt of drain voltage, which made the client's tail follow the input common
mode. The reference's two lower halves add up to one unit's gate area. Every unit is its own instance, so
each has its own mismatch.

MKP, a sink unit on NGATE, feeds the PMOS reference through the cascode MKPC (10u/1u, gate on NF). PREF
follows the supply, and without the cascode MKP's gate-drain capacitance would carry that ripple back onto
NGATE. The reference is one mirror unit in two halves. MPRA is the diode, and MPRB drains at the cascode's
source PCAS (about 0.5 V), nearer the outputs' voltage, so that the reference sees on average a drain
voltage closer to the sources'. The sources stay uncascoded, because a cascode does not fit in the 0.25 V
below VDD. The bank's systematic error is +1.69% for the sources and +1.09% for the sinks at tt.

The decoupling capacitors charge from the bank's own currents. CP charges through MPRA from MKP's current
and CN through RN from MF's, so the core's loop never supplies their charge. RN filters NGATE against CN
and the gates on the line. PREF has no series resistor, because MPRA's 1/gm already sets CP's corner, and
10 or 20 kOhm in series left the sources' ripple at 1 MHz no lower. Above about 100 kHz the ripple left on
PREF is mostly the divider of the sources' gate-drain capacitance (their drains held) against CP, so CP
takes most of the area (the design notes, Bank gate lines decoupled).

EN low pulls PREF to VDD through MPU (1u/0.5u), because MPRA alone would let CP run the sources for tens of
microseconds. An EN footer (40u/0.13u) under all the NMOS units lets their sources float up when EN is
low, so that the units sit at negative VGS and the whole IP draws under 1 uA even at ff and 105 C. The
bank's third branch (MKP) adds one unit's current to the supply current.

The lines settle after the core. From the EN edge every output is within 2% of its final value after
5.4 us at ss_cold, -40 C, and 2.0 us at ff_hot, 105 C, while the core settles in 1.2 us. After a trim
code change it takes 3.0 us at ss_cold, -40 C (0 to 63). The controller therefore counts 6 us before
READY (Controller, and the design notes, Bank gate lines decoupled).

## Client OTA and the inversion ratio

The client is an NMOS-input five-transistor OTA (pair 14.8u/2.9u in two fingers, PMOS load 120u/1u in 24 fingers) on a
1 pF cap_cmim (25.8 um square). Its tail is the bank's ITAIL, so the pair runs at three times M1's
current. At equal inversion level the pair's gm would simply be three times gm1. We set the pair's
inversion level as a ratio to M1's instead, through the pair's channel length, so that gm_pair/gm1 rises
with temperature as the rppd's R does (+170 ppm/K) and the client's gm*R stays flat. A short pair (0.3 um)
made the UGF rise 13% from -40 to 105 C with this core, and L = 1.2 um made it flat within 3%. A slightly
longer pair tilts the UGF up at cold, which lifts the slow corner's cold minimum. At the floor of the
drawn client, 2.9 um gives a spread 0.4% narrower than 2.4 um (design notes, Client pair length against
the spread).

The load's length matters as much. With the follower's output held at one VCM, the output PMOS's VSD
follows the supply while the diode side stays at its VSG, and a short load's mirror error scales the
OTA's gm. The same error moves with process through the load's VSG. A 120u/1u load brought the ff/ss
ratio at -40 C, 1.08 V from 1.520 (60u/0.3u) to 1.443.

The common mode is set as a client fed from a fixed reference would see it. At each corner the bench finds
the windows at 1.08 V for -40 C and for 105 C, sets VCM at the centre of their overlap (which lies inside
the cold window), and holds it over the corner's other supply and temperature points. The window's lower
edge is where the tail loses more than 1% of its current for each 10 mV lower, and its upper edge is where
the first of the diode-side input device and the output PMOS reaches VDS = VDSAT. cm_margin_mv is the
distance from VCM to the nearer edge at each run's own point. The whole-circuit bench biases its follower
by the same rule.

Two UGFs are printed. ugf_mhz is the open-loop figure, with the loop broken at INN (DC closed through a
large L, AC driven through a large C), so OUT carries the 1 pF and its own parasitics but not the
follower's input. loop_ugf_mhz is the follower's loop-gain crossover with INN's gate load left on OUT,
from voltage and current injection at INN. It reads 6.4 to 8.7% lower in the CI run.

The process term of the spread comes from M1 running in moderate inversion, where gm1*R lies between the
square-law 1 and the weak-inversion ln 4 and moves with process, and from the OTA's load as above. The
spread of the passives alone is 1.49 (rppd 1.222 and cap_cmim 1.221 between the kit's corners).

## Layout

One KLayout script (layout/draw.py, with the rows of each block in layout/blocks.py) draws krill_core,
krill_startup, krill_bank and krill_ota from the kit's PCells into build/gds, and `make pictures` draws the
PNGs in doc/. Every block is a stack of rows between rails. A PMOS row hangs below a VDD rail over an ntap, and
an NMOS row stands on a VSS rail over a ptap. Each MOS gets a gate bar contacted left of its active, a
Metal2 strap across its drain strips and a Metal1 bar under its source strips. Every net runs on its own
Metal3 track in the channel beside the row, with a Metal2 drop from each pin. Nets that leave a channel
join on a Metal2 spine at the block's left edge, where every port is labelled. A source on the rail next
to its channel runs straight to the rail in Metal1. No router is used.

| block | placement |
|---|---|
| krill_core | MP1 and MP2 interleaved finger by finger; dummy, M2A, M2B, M1, M2C, M2D, dummy in one row; R's fixed part and trim sections side by side in one row, every other section turned over, with a dummy at each end, below their own VSS rail, at a 2.6 um pitch; the six trim switches and the NMOS halves of their gate NORs in a row below, sharing the ladder's lower channel, on a further VSS rail |
| krill_bank | the pull-up MPU, a dummy and the feeder MF as one sixteen-finger device, then the four sources and the PMOS reference's two halves as two-finger units in eight rounds (every other round reversed, so each device's units share one centroid), a dummy and MFC; MKPC and MKP's upper half, then the upper halves in one row between dummies; the lower halves as single fingers placed at mirrored positions about the row's centre, with the reference's two halves in the middle and MKP's two fingers beside them, then the footer and RN's two segments; CN and CP over the rows |
| krill_startup | plain rows, the 50 um pull-down MD2 in a row of its own |
| krill_ota | the load's 48 fingers of 5u/1u in pairs, M3 and M4 alternating, with a dummy at each end; the pair as M1 M2 M2 M1 units of 7.4u/2.9u between dummies; C1 beside the rows, its top plate on OUT through a via stack to TopMetal1 and its bottom plate on VSS |

The bank's decoupling lies over its rows, since the bank and the macro wire on Metal1 to Metal3 only. Each
line's MIMs stand side by side on one Metal5 bottom plate, which via stacks drop onto the rails of its
supply (VSS for CN, VDD for CP), under one TopMetal1 top plate, which a single-via stack takes down to the
line's Metal3 track in a 4 um gap between the two groups. The kit allows at most 5625 um2 per MIM, hence
six of them. The plates run on past the rows' east end, still within the core's width below them in the
macro, and the macro connects the bank's rails where they end. The bank's channels use a 0.53 um track
pitch (0.23 um between tracks) instead of 0.7 um, which keeps the bank within its former height despite
its new nets. The track order follows the devices' order in the rows. PREF's long track therefore lies
beside EN, and the feeder stands at the row's start, so that PBIAS and NF run short beside the outputs'
tracks, because coupling from a line that follows the supply into an output, or from an output into PBIAS
or PREF, adds to the ripple (the design notes, Bank gate lines decoupled).

Substrate ties run the full width under every NMOS row, and the tall NMOS rows of the bank have a tie rail
on both sides. The rows were sized so that every N+ area lies within about 15 um of a tie. That distance
follows from the row heights and was not measured. The kit's LU.b rule (20 um) passes in DRC. Fingers are at most 13 um wide for the same
reason, which is why MC2 has forty 10 um fingers. SRC is labelled in the core's top cell, so benches
read the core current across R on the extracted core.

The macro krill_bias (layout/macro.py) places the three drawn blocks as subcells of one top cell, with
every wire between them written out. The start-up is placed mirrored left of the core, so that its PBIAS
and NBIAS ports face the core's across a 2 um junction (links of 6.7 and 10.2 um). PBIAS continues to the
bank along the tier between the VDD rails, clear of every output. The bank sits above the core, flipped,
1.6 um away, because both blocks carry nBuLay to their VDD edge and the kit's NBL.b asks 1.5 um. The core's
and bank's rails run east to one 3 um Metal2 strap for each supply. Every port is a Metal2 rectangle of its
own at the north (outputs, ALIVE) or south edge (EN, PBIAS, NBIAS, VDD, VSS), fed from inside by a narrower
column, so that the pins that Magic writes into the LEF are exactly the drawn rectangles. SRC stays inside
the core's subcell and is no pin of the macro. Magic writes the LEF from the GDS (layout/lef.tcl), and
`make layout` fails when Magic reports an error or writes no pin, because Magic exits 0 either way.

Every pin of the abstract carries a direction and a use, which Magic sets before it writes the LEF. The
directions come from the Verilog port view `model/krill_bias_blackbox.v`, the module that a chip's netlist
instantiates, so the LEF and the netlist read the same declarations. The port view has one port to a line
in the order of the schematic's `.subckt` line. Every inout other than the supplies is a bias line and is
written as USE ANALOG, which keeps a chip's router and checks from treating it as logic. Magic leaves the
DIRECTION out of the LEF for a pin without a class, and OpenROAD then reads that pin as an input, so `make
layout` also fails on any pin that the written LEF gives no DIRECTION or USE.

| pin | direction | use | edge |
|---|---|---|---|
| VDD | inout | power | south |
| VSS | inout | ground | south |
| EN | input | signal | south |
| TRIM0 to TRIM5 | input | signal | south |
| ALIVE | output | signal | north |
| ISRC0 to ISRC3, ISNK0 to ISNK2, ITAIL | inout | analog | north |
| PBIAS, NBIAS | inout | analog | south |

## Benches

Every analog bench is a plain ngspice deck in `bench/`, except top and model, which are scripts that run
their own decks on the header and cells that signoff supplies. Each ramps the supply from all nodes at zero in a
transient, takes the operating point at the final supply, and prints its figures only when both agree within
1%, so no figure comes from the zero-current state. No bench uses .nodeset or an initial condition. Signals
go through a real source impedance with real edges (EN through 1 kOhm with 100 ps edges), and every output
is loaded by its next stage (`bench/loads.inc`). Every bench instantiates the one top,
`spice/krill_bias.spice`, or a single block. Currents are read where extraction keeps them: the core
current as V(SRC) over R at tt (8.81 kOhm), and the M2 branch by a bench copy of the mirror unit whose drain
is held at PBIAS, which carries MP2's own current.

| configuration | bench | figures | rows |
|---|---|---|---|
| krill | ota_ac | ugf_mhz, pm_deg, cm_margin_mv, loop_ugf_mhz | ugf, ugf_top, phase_margin, ota_window, loop_ugf, loop_ugf_top, ugf_mismatch, ugf_mismatch_top |
| krill | startup_ramp | settle_us (ramp_us 1 and 1000) | startup_ramp |
| krill | startup_enable | settle_us | startup_enable |
| krill | brownout | settle_us (vdip 0.7, 0.4, 0) | brownout |
| krill | supply | change_pct | supply |
| krill | bank | sigma_pct, bank_error_pct | mismatch, bank_error |
| krill | compliance | change_pct | compliance |
| krill | psrr | ripple of each group at 1 kHz, 100 kHz, 1 MHz and 10 MHz, ripple_1mhz_pct, ripple_100khz_pct, tail_noise_na, source_noise_na, tail_spot_pa, source_spot_pa | psrr_1mhz, psrr_100khz, noise_tail, noise_source, noise_tail_spot, noise_source_spot |
| krill | top | idd_ua, client_ugf_mhz, client_bw_mhz, idd_off_ua, ready_us, ready_error_pct, trim_settle_us, trim_ready_error_pct, output_error_pct | supply_current, function_typical, function, power_down, ready_settled, trim_settle, trim_ready, outputs_settled |
| krill | model | temp_error_pct, gm_error_pct, ugf_error_pct, supply_error_pct (fresh fit and drifts beside them) | model, model_corners, model_gm, model_ugf, model_supply |
| krill | trim | trim_bracketed, trim_code, trim_step_pct, trimmed_ugf_min_mhz, trimmed_ugf_max_mhz, trimmed_cm_margin_mv, trimmed_tail_min_ua, trimmed_tail_max_ua | trim_bracketed, trim_step, trimmed_ugf, trimmed_ugf_top, trimmed_window (goal trimmed_spread) |
| krill | logic | failures, reset_unknowns | logic_bench, logic_reset |
| krill | flow | setup_slack_ns, hold_slack_ns, violations | logic_setup_slack, logic_hold_slack, logic_route |
| krill_headroom | headroom | core_margin_mv | core_headroom, core_headroom_trimmed_slow (code 6), core_headroom_trimmed_fast (code 55) |
| krill_headroom | trim_switch | switch_share_pct, the share at code 0, the leakage across TRIM5's section | trim_switch_share |
| krill_core | core_supply | change_pct | core_supply |
| krill_startup | startup_release | kick_na, alive_rise_ua, alive_fall_ua | startup_release, alive_trip, alive_trip_fall |
| krill_bank | bank_match | sigma_pct | bank_mismatch |
| krill_bias | macro_startup | settle_us (1 us ramp) | macro_startup |
| krill_ota | ota_ac | ugf_mhz | ota_ugf |

The shared measurements are product code with their own tests in `tests/cases/` (`make test-measure`):
settling (`settle.inc`, also used by brownout), the ALIVE trips (`trip.inc`), the bank's spread and
systematic error (`bank_figures.inc`), the common-mode window and its held VCM (`window.inc`,
`window_overlap.inc`), the loop-gain crossover (`loop.inc`) and the output ripple (`ripple.inc`). The benches startup_ramp,
startup_enable and core_supply also write a 200-point waveform into their run folder for the datasheet's
plots (`waveform.inc`, with its own tests), which no row reads.

The abstract has a check of its own (`make test-abstract`, `tests/run_abstract_test`), which `make test`
runs after `make layout`. signoff's LEF check judges the pins' shapes and nets, not their directions.
OpenROAD reads the kit's technology and standard-cell LEF with build/lef/krill_bias.lef, and every pin's
direction and use is compared with the schematic's ports and the port view. A missing or extra pin, a
pin written without DIRECTION or USE, and a wrong direction or use all fail. OpenROAD then links a small
chip top (`tests/cases/abstract_top.v`) of krill_ctrl, synthesised by Yosys against the kit's slow
Liberty, and krill_bias as its LEF master. The net of ALIVE must have the macro's ALIVE as its one
driver, and the nets of EN and TRIM0 to TRIM5 one output of the controller each. Yosys, Verilator and
Icarus read the port view with the same top. Any tool that is missing or fails, and any line of
OpenROAD's that cannot be read, fails the check. Two planted faults in krill_bias.toml cover it: ALIVE
left without a class, which `make layout` refuses, and ALIVE declared an input in the port view, which
leaves its net in the chip without a driver.

The top bench (`bench/top.sh`) runs two ngspice sessions, because Icarus runs only once in a session and
the held common mode needs DC sweeps before any transient. The first (`top_window.inc`) holds EN high
through 1 kOhm and the untrimmed code, finds the held VCM, takes the operating point, applies the
follower's 10 mV step from that point (client_bw_mhz) and reads the client's open-loop UGF through the loop
break. The second (`top_cosim.inc`) starts from rest at the held VCM with EN and TRIM0..TRIM5 driven by
krill_ctrl, compiled by Icarus and run in d_cosim. The chip's side is stated as stimuli: the supply
monitor as a comparator at 1.0 V on VDD, the power-on reset at 0.8 V, EN_REQ, and the fuse strobe and
word. The 20 MHz clock runs inside the co-simulation shell (`bench/logic/krill_ctrl_cosim.sv`), because its edges
in the deck set most of ngspice's time steps. ALIVE reaches the controller through an inverter load and a
bridge at half the supply. EN and TRIM leave it 25 ns after the clock edge, through bridges with 200 ps
edges and 1 kOhm. The delay exceeds the 20 ns step limit, so an output never lands inside a step that
ngspice has already taken.

| time | stimulus | figures |
|---|---|---|
| 0 to 12 us | 1 us supply ramp, the controller holding the untrimmed code 27 from reset | ready_us, ready_error_pct, output_error_pct, idd_ua |
| 12 to 36 us | a strobe every 4 us loading codes 0, 63, 0, 20, 34 and 27 (words 27, 36, 27, 15, 57 and 0) | trim_settle_us, trim_ready_error_pct, output_error_pct |
| 36 to 86 us | EN_REQ low | idd_off_ua |

R changes with the code, so the core current is read as V(SRC) against its final value at the same code,
where R cancels. A code's final value is the mean over the 0.5 us before the next strobe, or over 10 to
11.9 us for the start from rest. ready_us runs from the supply crossing 1.0 V (SUPPLY_OK) to READY.
ready_error_pct and trim_ready_error_pct are the largest deviation from the final value while READY stands.
The outputs are held to the same rule. Each is read through a 0 V ammeter between the bank and its load
(ITAIL through the one into the client's tail), and output_error_pct is the largest deviation of any
output from its own final value at the same code while READY stands, over the same stretches.
Each code is judged from its arrival on TRIM to 100 ns after the next strobe, or after EN_REQ falls,
because the synchroniser passes neither on sooner. trim_settle_us is the longest time from a code's
arrival to its last exit from 2% of the final value. The run checks that TRIM holds 27 before the first
load and the expected code after every load, checks its supply current against the first session's
operating point, and gives no figure if FAULT rises. idd_off_ua is the mean supply current from 45 to 50 us
after EN_REQ falls. By then the leakage has settled where it is largest, at the hot end, and cold it
still falls slowly at a few nA (the design notes, Power-down read while the core discharged).

The supply-rejection bench (`bench/psrr.sp`) holds every output at half the supply against VSS with a
voltage source of its own, ramped with the supply, and reads the output current as that source's current.
Because the holding node does not move with the supply, a sink or the tail sees the ripple only through its
gate line, as under a client whose node is fixed. The deck ramps the supply from rest, takes the operating
point, and gives figures only when every output carries more than 1 uA and agrees with its transient within
1%. An AC analysis then puts 1 V on the supply, which EN and the trim code follow through their 1 kOhm.

- An output's ripple is its AC current over its own DC current, in percent per volt of supply ripple.
- A group's ripple (the four sources, the three sinks, the tail) is its largest member's at each frequency.
- The bench prints every group at 1 kHz, 100 kHz, 1 MHz and 10 MHz, and the largest group at 1 MHz
  (row psrr_1mhz, at most 50 %/V) and at 100 kHz (row psrr_100khz, printed with no bound).

The same deck carries the noise analysis, so that one ramp confirms both. It integrates the output noise
of ITAIL and ISRC0 from 1 Hz to 10 MHz and reads their densities at 1 kHz (rows noise_tail, noise_source,
noise_tail_spot and noise_source_spot, printed with no bound). `.noise` needs a voltage, so each of the two
currents is read by a current-controlled voltage source of 1 V per A on its holding source. Every save is
lifted before the noise runs, because `.noise` after a restricting save writes nothing. The deck selects the
Sparse solver (`.options sparse`), and the log shows "Using SPARSE 1.3" for every analysis. Under KLU,
ngspice 45 refuses `.noise` with an error on stderr and leaves the current plot as it was, and a later
`let` on the missing noise vectors fails without stopping the deck. The deck therefore prints no noise
figure when KLU is set or when a noise run opened no plot of its own.

Resistor noise is shown by a witness, one unit of R (rppd, 1 by 8.365 um) with 0.1 V across it and an
ammeter of its own. Extraction renumbers the core's devices, so R's segments have no fixed name in
ngspice's noise summary, while the witness has the same model, corner and temperature. Nothing else reaches
its ammeter, so its noise run's total is its own noise, which the log prints beside 4kT/R from its measured
resistance. Below half of that, the deck prints no noise figure. At tt, 27 C the witness reads 8.67 nA rms
against 8.64 nA from 4kT/R over 1 Hz to 10 MHz, and 0.3 to 0.5% above 4kT/R at every corner and temperature
(`signoff sim signoff/krill.toml psrr --corner tt,ss_cold,ff_hot --samples 0 --out build/psrr_before -j 2` on commit 411bcab).

The deck writes each group's ripple from 100 Hz to 100 MHz (`psrr_ripple.txt`) and the two noise spectra
(`psrr_noise.txt`) into its run folder. `doc/datasheet_plots.py` draws from them the supply-rejection plot
(each group at 27 C at the three corners, with dashed curves from an earlier run given by `--before`,
`--before-commit` and `--before-label`) and the noise spectra of ITAIL and ISRC0. The bench runs at every
corner at -40, 27 and 105 C. A run takes 7 to 13 s on one thread and 65 MB, nearly all of it the ramp
(the decks of the run above, timed by hand at tt, 27 C, ss_cold, -40 C and ff_hot, 105 C).

The model bench (`bench/model/model.py`, with the fit in `bench/model/model_fit.py`) is described under Model.

The trim bench (`bench/trim.py`, with the search's arithmetic in `bench/trim_search.py`) trims the die as
a tester would. It runs ota_ac's deck at the run's corner, 27 C and 1.2 V, with the code written into
`trim.inc`, starting at the untrimmed code. From that UGF it predicts the code nearest 33.5 MHz with the
UGF taken as R^-0.87, and then fits each next code from the two runs nearest the target, at most four runs
in all, until two neighbouring codes lie on either side of 33.5 MHz. It keeps the nearer of the two and
prints trim_step_pct, the UGF step between them as a share of the lower code's UGF. The chosen code is then
run at 1.08 and 1.32 V, -40 and 105 C, with the VCM held by ota_ac's own rule, and the bench prints the
smallest and largest trimmed UGF, the smallest cm_margin_mv and the tail current's range there. A search
that does not bracket the target prints trim_bracketed = 0 and no trimmed figure. The runs at the eight
crossings are in `make crossings`, every code at tt and at ss, 105 C in `make trim-sweep`, and 30 trimmed
mismatch samples at each end of the spread in `make mismatch` (bench/trim_mismatch, a configuration of
its own whose rows carry samples).

The configuration krill_headroom keeps every block as schematic, because device operating points exist
only there. Every other row runs on the drawn blocks' extracted netlists, the client's too. The window
needs the VDSAT of the client's M1 and M4, which an extracted client has under no name, so ota_ac and the
top bench read them from bench copies of one finger of each, whose terminals are voltage copies of the
client's own nodes (`client_probe.inc`), and the model bench reads the pair's gm the same way. The copies
carry none of the client's current or charge. macro_startup runs the extracted macro krill_bias, whose
wiring between the blocks the leaves' own benches do not hold, and reads the core current across R at the
net that extraction keeps from the core's SRC label.

## Model

The real-number model `krill_bias_model` (`model/krill_bias.sv`, run in Verilator) follows the core's
equations. The square law with a mobility falling as T^-n gives I = 2 (1 - 1/sqrt K)^2 / (mu Cox W/L R^2).
The core runs in moderate inversion, where its current goes as about R^-1.6 instead of R^-2 and the
exponents of both T and R rise with temperature, so the model's core current is

    I(T, VDD, code) = I_ref (T / T0)^(n + c ln(T / T0)) (R_ref / R(T, code))^(m + m_T (T - 27 C)) (1 + s (VDD - 1.2 V))

with T0 = 300.15 K and R(T, code) = Rsh (8.365 / 32) (100 + code) (1 + tc1 dT + tc2 dT^2) squares from the
kit's rppd (tc1 = 170e-6, tc2 = 0.4e-6, Rsh of 234, 260 and 286 ohm/sq at bcs, typ and wcs). R_ref is R at
typical Rsh, 27 C and the untrimmed code 27. The trim switches are left out of R (they add 0.1 to 0.6% of
it, see Trim of R). The client's gm is

    gm(T, VDD, code) = k (1 + k_T (T - 27 C)) (1 + k_V (VDD - 1.2 V)) (R_ref / R(T, code))^p / R_ref

because the pair's inversion level is set as a ratio to M1's, which makes gm*R rise with temperature
(Client OTA and the inversion ratio), and p is about 0.93. Its UGF is gm / (2 pi C_out) with

    C_out = C_load + C_par + c_T (T - 27 C) + c_V (VDD - 1.2 V)

and the cap_cmim C_load scaled by 0.9 or 1.1 at the corners. C_out is what the transistors give as
gm / (2 pi UGF), and it falls by 4 to 5% per volt of supply and by 1.5 to 2% from -40 to 105 C.

| port | direction | meaning |
|---|---|---|
| vdd, temp_c | in, real | supply (V) and temperature (C) |
| en | in | EN |
| trim[5:0] | in | TRIM5..TRIM0, the code of R |
| alive | out | ALIVE |
| i_core, i_src, i_snk, i_tail | out, real | M2 branch, each source, each sink and the tail (A) |
| gm_client, ugf_hz | out, real | client gm (S) and open-loop UGF (Hz) |

The sources and sinks carry the core current and the tail six times it. The currents follow TRIM at once,
and the transistors' settling after a new code is not modelled. EN low, or a supply below 1.08 V, holds
every current at zero, and ALIVE rises 1.67 us after EN with the supply up (the slowest startup_enable in
the CI run of 01b4725; the run of c486123 read 1.63 us, so the model's ALIVE comes 45 ns late) and falls
170 ns after either goes away (a scratch run of the extracted blocks at tt, 105 C; no bench prints it).
The value was kept at 1.67 us, because at 1.625 us the logic bench reported "an output is not low in
reset" twice in its case reset_in_count, at instants that fall on a clock edge. That points at the order
of events within one time step in the bench, which was not analysed further. ALIVE in the model is
therefore an idealisation: the transistors raise it at 0.1 to 0.5 V on a slow ramp.

The model carries one fitted set for each corner that is signed off (tt, ss_cold and ff_hot, each MOS
corner with its R and C) and takes it by name, from the parameter CORNER or else the plusarg
`+krill_corner=NAME`. A missing or unknown name stops the simulation with $fatal, so that no record runs
on typical values by default. The sets live in `model/krill_bias_params.svh`, which is generated and
committed. `make model-params` runs the model bench at the three corners, one after another, and
`bench/model/model_params.py` copies each corner's fresh fit into the include exactly as the run printed it.
The same script writes the planted fault model_stale_parameter.patch against the include as generated, so
the patch keeps applying. The target must be rerun after any change to the core, the bank or the client,
and its include committed.

The bench `model` (`bench/model/model.py`) runs krill_bias and the client on transistors at the run's corner,
33 to 35 runs depending on how many points coincide, on the extracted core, start-up, bank and client.
Each run ramps the supply from zero over 6 us and must agree with its operating point within 1%, and its
TRIM pins must read the run's code (bench/trim.inc, with the code set after it). The core current is read
by a bench copy of the mirror unit, whose drain is held at PBIAS, and the pair's gm by copies of M1 and M2.
The fit takes:
- s, k_V and c_V from five supplies (1.08 to 1.32 V) at the corner's temperature, untrimmed;
- m at -35, 27 and 100 C from codes 0, 27 and 63 at the corner's supply, and m and m_T from a line
  through those three, while p is the mean of the three temperatures' exponents of gm;
- I_ref, n and c from the untrimmed currents at the three temperatures, and k, k_T, C_par and c_T from the
  client's gm and open-loop UGF there.

The fit is printed first. The Verilator build then runs at the run's corner with no parameter handed in,
and the bench compares it with the transistors at these points:
- untrimmed, at the corner's supply, from -40 to 95 C in 15 C steps;
- at 1.08 and 1.32 V at -40 and 105 C, at the untrimmed code 27 and at codes 6 and 55, the codes that the
  trim bench chose for ss_cold and ff_hot on the extracted blocks.

| figure | what it takes | rows |
|---|---|---|
| temp_error_pct | core current, every compared point | model (tt), model_corners (ss_cold, ff_hot) |
| gm_error_pct | client gm, every compared point | model_gm |
| ugf_error_pct | client UGF, every compared point | model_ugf |
| supply_error_pct | core current, the five supplies and the four untrimmed ends | model_supply |

Each figure is the largest difference from the transistors in %, and the bench names the point where it
falls (temp_error_at and so on). The grid and the trimmed codes are points that the fit never used, and
so are the ends away from the corner's temperature. Beside them the bench prints the fresh fit's own
errors (fit_temp_error_pct, fit_ugf_error_pct) and each shipped parameter's distance from the fit in %
(i_ref_drift_pct and so on), so a stale set fails its row instead of being refitted away, and the drifts
show which parameter moved. The bench also stops with an error if the model runs with a missing or
unknown corner, if the shipped set carries other R and C than the run's corner, or if the bench's copy of
the model's laws differs from the model's own figures by more than 1e-6. It writes every compared point to
model_points.csv. The fit, the comparison and the generator have their own tests
(`tests/cases/model_fit_test.py`, `tests/cases/model_params_test.py`).

| corner | I_ref | n | c | m | m_T | s | k | k_T | p | k_V | C_par | c_T | c_V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.958 uA | 1.703 | 0.585 | 1.602 | 657 ppm/K | 0.0086 /V | 2.529 | 272 ppm/K | 0.930 | 0.040 /V | 410.8 fF | -0.176 fF/K | -55.4 fF/V |
| ss_cold | 10.056 uA | 1.712 | 0.552 | 1.590 | 682 ppm/K | 0.0113 /V | 2.478 | 336 ppm/K | 0.923 | 0.057 /V | 400.6 fF | -0.162 fF/K | -71.3 fF/V |
| ff_hot | 9.816 uA | 1.712 | 0.655 | 1.612 | 550 ppm/K | 0.0051 /V | 2.576 | 243 ppm/K | 0.928 | 0.034 /V | 421.9 fF | -0.193 fF/K | -49.3 fF/V |

| corner | temp_error_pct | gm_error_pct | ugf_error_pct | supply_error_pct |
|---|---|---|---|---|
| tt | 0.54% at 105 C, 1.32 V, code 6 | 0.69% at 105 C, 1.08 V, code 6 | 1.32% at 105 C, 1.08 V, code 6 | 0.023% |
| ss_cold | 0.54% at -40 C, 1.32 V, code 6 | 0.87% at 105 C, 1.32 V, code 55 | 1.42% at 105 C, 1.32 V, code 6 | 0.030% |
| ff_hot | 0.69% at 105 C, 1.08 V, code 55 | 0.70% at 105 C, 1.08 V, code 6 | 1.42% at 105 C, 1.08 V, code 6 | 0.073% |

The sets are from `make model-params` on commit daae610 (`signoff sim signoff/krill.toml model --corner
tt,ss_cold,ff_hot -j 1 --out build/model_params`), after the trim switches' redraw and the bank's
decoupling, and the errors are those of the model bench in the CI run of e9659e0, whose drifts all read 0.
Before the refit, the sets of the earlier circuit read 2.71% in UGF at ff_hot on the decoupled bank, close
to the row's 3%. Within 1.08 to 1.32 V the core current moves by at most 0.3%, so supply_error_pct
mostly shows how well s describes that small change.

Before the code and supply terms, one fitted n read high in the middle of the temperature range and low at
its ends (2.01 to 2.24% at 20 C), because the transistors' local exponent of T rises from about 1.5 cold to
about 1.8 hot. With k constant, the same bench on commit 5faa93f read ugf_error_pct 2.97% at tt, 3.57% at
ss_cold and 2.57% at ff_hot, because the transistors' UGF rises with temperature while the model's fell.
The design notes (Model with the trimmed R and the supply) give the rest of this history.

Two planted faults aim at the row model, each checked by `signoff sim signoff/krill.toml model --corner tt
--samples 0` on a patched copy of commit 0838779. With the core's R drawn in rhigh (tc1 = -2300e-6, at
about the same R at 27 C) the shipped model reads temp_error_pct 29.67% at 105 C, 1.32 V, code 5 and
ugf_error_pct 16.58%. The fresh fit reaches 0.75% there, with n and c risen to 2.91 and 1.55, so the wrong
resistor shows only against the shipped set. With tt's I_REF left 5% high in the include, temp_error_pct
reads 5.03% against the fresh fit's 0.60%, and i_ref_drift_pct reads +5.000.

## Controller

krill_ctrl (`rtl/krill_ctrl.sv`) sequences the IP's power-up on a 20 MHz clock and holds its trim code.
The chip's power-on reset clears it asynchronously. EN_REQ, ALIVE, SUPPLY_OK and the fuse strobe TRIM_LOAD
each pass two synchroniser flops, and EN, TRIM, READY and FAULT come straight from flops. The reset's
release needs no synchroniser of its own, because the request comes through a synchroniser that the reset
cleared, so every flop holds its reset value for two more clocks.

| port | direction | function |
|---|---|---|
| clk | in | 20 MHz |
| rst_n | in | power-on reset, asynchronous, active low |
| en_req, alive, supply_ok | in | request, krill_bias's ALIVE, supply monitor, each synchronised in two flops |
| trim_load | in | fuse strobe, synchronised in two flops, acted on at its rising edge |
| trim_code[5:0] | in | fuse word, the offset from the untrimmed code, taken at the strobe's synchronised edge |
| en | out | krill_bias's EN |
| trim[5:0] | out | krill_bias's TRIM5..TRIM0, 27 from reset |
| ready | out | the outputs have settled after EN or a load; they still follow a supply that is rising |
| fault | out | three attempts without ALIVE |

| state | EN | what it waits for |
|---|---|---|
| IDLE | low | EN_REQ, then EN rises on the next clock |
| WAIT | high | ALIVE, for at most 4 us from the EN rise or from the loss of ALIVE |
| OFF | low | the end of the attempt's period after a miss, then EN rises again |
| RUN | high | 6 us of ALIVE and SUPPLY_OK together, then READY rises |

| timing | clocks of 50 ns | us |
|---|---|---|
| ALIVE and SUPPLY_OK before READY | 120 | 6.0 |
| ALIVE after EN rises, before a miss | 80 | 4.0 |
| attempt period before FAULT (EN low after a miss) | 100 (20) | 5.0 (1.0) |
| attempt period once FAULT is up (EN low after a miss) | 1280 (1200) | 64 (60) |
| misses that raise FAULT | 3 | |
| input latency of the synchronisers | 2 to 3 | 0.10 to 0.15 |

The third miss raises FAULT, and the attempts then go on every 64 us, because a 1 ms supply ramp reaches
the core's working voltage hundreds of microseconds after the logic works. The first ALIVE clears FAULT and
the miss count. While READY is up, losing SUPPLY_OK clears the count and READY, and losing ALIVE does the
same and goes back to WAIT with a fresh 4 us timeout, so a brownout restarts the count.

We settled the cases that the requirements leave open as follows.

- EN_REQ low returns to IDLE at once, with EN, READY and FAULT low and the miss count cleared. A fault
  report about a withdrawn request would be stale.
- A miss while SUPPLY_OK is low is retried at the 5 us period but not counted towards FAULT, because the
  core is not expected to run below the supply's good level. The transistors raise ALIVE at 0.1 to 0.5 V,
  well before SUPPLY_OK, so a slow ramp never raises FAULT.
- The 64 us is a period from one EN rise to the next, like the 5 us before FAULT.
- ALIVE seen in OFF is ignored, since EN is low there and the core is powered down.

### Trim register

The chip senses its fuses after the power-on reset, so the trim code is not valid at power-up (the design
review, finding 31). trim holds the untrimmed code 27 (6'b011011) from reset, and a load sets it to the
fuse word xor 27. A blank die, whose fuses read zero, therefore keeps the untrimmed code instead of an end
of the range (finding 38).

- A load is the synchronised rising edge of TRIM_LOAD, 100 to 150 ns after the strobe rises. The strobe
  must stay high for at least two clocks (100 ns) so that the synchroniser sees it.
- The fuse word has no synchroniser of its own. It must stand still from before the strobe rises until
  at least 150 ns after, which a fuse block's sensed word does. It is taken straight into trim at the
  synchronised edge.
- Every load drops READY on the same clock as trim changes and restarts the 6 us count, in whatever state
  the controller is. READY therefore rises 120 clocks after trim changes, 6.10 to 6.15 us after the
  strobe, with ALIVE and SUPPLY_OK high throughout. A load outside RUN changes trim alone, and the count
  starts from scratch when RUN is entered.
- trim keeps its value when EN_REQ falls and while EN is low. Only the power-on reset restores 27.

In the top bench the controller's TRIM drives krill_bias's TRIM0..TRIM5, and six loads run on the extracted
blocks (Benches). Over 13 points (tt, ss_cold and ff_hot at 1.08 and 1.32 V, -40 and 105 C, and tt's own
point), the core current came within 2% of its new final value at most 0.52 to 0.61 us after each code
arrived, the slowest at ss_cold, 105 C, 1.08 V. READY returned 6.00 us after the code, and while it stood
the core current was never more than 0.0001% and every output never more than 0.013% from its final value
(top in the CI run of e9659e0, the loads 8 us apart). Run
outside the bench with the planted fault `trim_load_keeps_ready.patch` on commit 3cf0b8f, the same bench read 67% for
trim_ready_error_pct at tt, so it catches a load that leaves READY standing as well.

### Logic bench

`bench/logic/logic.sh` (bench `logic`) builds two tests in the run's own folder. The first is a Verilator
testbench (`bench/logic/logic_tb.sv`) that puts the controller around the real-number model, `krill_bias_model`
in `model/krill_bias.sv`. It drives VDD as a real, derives SUPPLY_OK from it at 1.00 V rising and 0.97 V
falling and the power-on reset at 0.60 V rising and 0.50 V falling, and feeds the model's EN from the
controller and the controller's ALIVE from the model through a gate that can hold it low. The model raises
ALIVE only at the core's working voltage (1.08 V), after SUPPLY_OK. A second copy of the model with its
ALIVE from 0.5 V stands for the transistors, which raise ALIVE long before the supply is good and hold it
through short dips.

The bench checks every output against the rules above with its own timed checks, in nanoseconds rather
than clocks, with 250 ns allowed for the synchronisers. It also checks each case's end state and counts
READY rises and slow retries. Each broken rule prints one line and adds one to `failures`.

| case | what it shows |
|---|---|
| ramp_1us | READY 6 us after ALIVE and SUPPLY_OK on a 1 us ramp |
| ramp_1ms | fast retries below SUPPLY_OK, and with the model's late ALIVE, FAULT and the 64 us retries until ALIVE clears it |
| ramp_1ms_early_alive | ALIVE from 0.5 V: READY waits for SUPPLY_OK, and FAULT never rises |
| alive_held_low | ALIVE held low for 1 ms: three misses, FAULT, retries every 64 us, FAULT cleared by the first ALIVE, and EN_REQ withdrawn with FAULT up |
| brownout | dips to 0.7 and 0 V: READY drops and the count restarts |
| brownout_early_alive | dips to 0.95 and 0.7 V with ALIVE held: SUPPLY_OK alone drops READY |
| en_req_toggle | EN_REQ low for 1 us and for 300 ns in the middle of a count |
| reset_in_count | a 500 ns reset in the middle of a count |
| trim_load_ready | loads with READY up giving trim 63, 0 and 26: READY low within 300 ns, back 6 us after the strobe and not before |
| trim_load_in_count | a load 1.5 us into the first count: READY only 6 us after the load, not at the first count's end |
| trim_blank | a blank fuse word: trim stays 27, READY still drops and returns |
| trim_kept | trim kept with EN_REQ low and loaded there, and 27 again after a reset |

The second is a reset test in Icarus (`bench/logic/logic_reset_tb.sv`). It holds the reset with the inputs unknown,
high and low, releases it with the inputs driven, and resets again with the inputs lost, and counts each
output that is X or Z at eleven sampled points (`reset_unknowns`). A failed build, a test that stops early
or a missing count fails the bench. Two planted faults aim at the bench.

| fault | slip | failures |
|---|---|---|
| `tests/faults/ready_ignores_supply_ok.patch` | READY counts on ALIVE alone | 8 |
| `tests/faults/trim_load_keeps_ready.patch` | a load leaves READY standing and the count running | 23 |

`signoff sim signoff/krill.toml logic` printed failures = 0 and reset_unknowns = 0 in 8 s, and
`bench/logic/logic.sh` on a patched copy printed the failures above (commit ab9207d).

### Place and route

`flow/run.sh` (bench `flow`, `make flow`) runs the kit's stock OpenROAD flow from `flow/config.mk` with
`flow/krill_ctrl.sdc`. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
with a hold margin of 0.3 ns. The SDC sets the 50 ns clock, 0.25 ns of uncertainty, a 5% derate and 10 ns
budgets on every port. The core is held at 5% utilisation so that the power straps fit. The script then
reads 6_final.odb, the SDC and the SPEF into OpenSTA with the clock propagated. The flow extracts one
SPEF, which both corners read. Violations add up the detailed router's DRC errors, its antenna nets, the
filler step's violations and the final slew, capacitance and fanout checks.

| figure | value |
|---|---|
| setup slack, slow corner | 38.30 ns |
| hold slack, fast corner | 0.310 ns |
| violations | 0 |
| cells after synthesis | 154 (35 flip-flops), 2796 um2 |
| cells placed, besides fill | 285, with 118 repair buffers (92 of them for hold) and 9 clock buffers |
| die | 73699 um2 |
| wall time on 2 cores | 74 to 75 s in the flow, 75 to 76 s for the whole bench, over two runs |

These figures come from `signoff sim signoff/krill.toml flow --out build/ctrl/flow` on commit ab9207d. The
kit's KLayout DRC is not run on the routed block.
