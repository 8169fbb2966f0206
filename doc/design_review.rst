Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding was worked as a concrete case at its worst corner and checked
against the kit's model files. No requirement was eased. The table keeps the failing case, its severity,
the fix and the row, bench and corner that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - UGF centred at 31 MHz reads 24.9 to 25.2 MHz at ss, wcs R and C, 1.08 V, 105 C.
     - high
     - Centre at 33 MHz at tt with output and follower capacitance included.
     - Rows ugf and function at ss_cold, 1.08 V, 105 C (benches ota_ac and top).
   * - 2
     - Spread budget took a 1.20 capacitor ratio; the kit's cap_cmim corners give 1.221, and R times C
       alone 1.493.
     - medium
     - Non-passive terms get 1.04 together. The pair's inversion ratio is tuned at tt, ss_cold and ff_hot.
       Tail and bank reference are long, and the bank's PMOS feeder has the core's length.
     - Goal ugf_spread (bench ota_ac, all corners), and the UGF drift table in the README.
   * - 3
     - OTA common-mode window closed at ss, 1.08 V, 105 C with a pair copied from M1 (width +0.01 to
       -0.15 V).
     - high
     - Pair at its own short length, load near weak inversion, ITAIL at gm/ID of at least 16. Every ota_ac
       run finds the window at its own corner and prints its half-width.
     - Row ota_window (cm_margin_mv at least 50) and row ugf, bench ota_ac at ss_cold, 1.08 V, 105 C.
   * - 4
     - ALIVE and the start-up release tripped at 5 uA, the slowest healthy core current (ss, wcs R,
       -40 C), and at 7.5 to 10 uA at ff, 1.32 V, -40 C, so the start-up never released.
     - high
     - Trip near 1.5 uA from a sense copy against a pull-down sized at its strongest corner, with
       hysteresis. settle_us is printed only above 1 uA.
     - Rows startup_ramp and startup_enable at ss_cold and ff_hot, both temperatures.
   * - 5
     - A start-up that never releases passes every bench, because the operating point holds the same
       injection as the transient.
     - high
     - Both start-up benches print the injector's residual current (kick_na).
     - Rows startup_kick and startup_kick_ramp, and the planted start-up fault.
   * - 6
     - settle_us negative or void on 1 ms ramps (the core is in band 100 to 200 us before the supply
       crosses 1.08 V).
     - high
     - Crossing time taken from the source (ramp_us x 1.08/vdd); the figure is max(0, last band crossing
       - crossing time). The measurement has its own tests.
     - Row startup_ramp at ramp_us = 1000; the cases settle_* in tests/cases, run by ``make test``.
   * - 7
     - The sequencer latches FAULT on a 1 ms ramp or a brownout, giving up 19 us after reset while the
       core needs about 230 us more.
     - high
     - Retries go on every 64 us after FAULT, and the first ALIVE clears it. The top bench releases the
       reset from VDD through a bridge; the logic bench holds ALIVE low for 1 ms.
     - Row logic_bench (a 1 ms ALIVE hold and brownouts around the model) and row ready_settled
       (top bench under krill_ctrl, every corner).
   * - 8
     - Core headroom is worse at 105 C than at -40 C (VGS(M1) + VSD(p) grows from 0.85 to 0.91-0.99 V).
     - medium
     - Both temperatures budgeted, wide PMOS mirror, M1's inversion level chosen with the margin in view.
     - Row core_headroom (core_margin_mv at least 50) at -40, 27 and 105 C on every corner; row
       startup_ramp at 1 ms, 1.32 V.
   * - 9
     - Supply-current budget left out the bank's reference branch.
     - low
     - Budget updated to 165 uA.
     - Row supply_current, bench top at tt.
   * - 10
     - 1 ms ramps run about a million steps with a step fixed for the 1 us ramp.
     - medium
     - The deck sets its largest step from ramp_us.
     - Bench startup_ramp at ramp_us = 1000, and CI's wall time in the README.

The 40 MHz stretch row (ugf_top) is missed by design after finding 1. It gates nothing, and the goal
ugf_spread stays the binding figure.

Review of the first build
-------------------------

The first build was run outside CI on cases that its benches did not hold: the MOS corners ss, ff, sf and
fs each with both passive corners, a second UGF method, supply ramps of 10 us to 10 ms, brownouts, 30
mismatch samples at both ends of the spread and a common mode held over temperature. Each finding below
was run, and the design or its benches changed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The rows function and function_typical read the follower's closed-loop bandwidth (0.35 over the
       rise time), 15 to 19% above the open-loop UGF, because the OTA's A0 is only 9 to 18.
     - high
     - The top bench measures the client's open-loop UGF by the loop break of ota_ac once the whole
       circuit has run from rest.
     - Rows function_typical (tt) and function (every corner), bench top.
   * - 12
     - The UGF spread passed by 1% (1.584), and read 1.622 with the follower's own input load.
     - high
     - Margin designed toward 1.55, and ota_ac also prints the loaded loop-gain crossover.
     - Goal ugf_spread (bench ota_ac, every corner); both spreads in the README.
   * - 13
     - VCM was re-centred at every run, so the tail's drain followed the supply, against a VCM set inside
       the window at 1.08 V and -40 C.
     - medium
     - VCM at the centre of the overlap of the 1.08 V windows at -40 and 105 C, held over the corner's
       other points. cm_margin_mv is the distance to the nearer edge at each point.
     - Rows ota_window and ugf (bench ota_ac), and the top bench.
   * - 14
     - The crossing of ss MOS with bcs passives narrows the window most (60 mV at 1.08 V, 105 C).
     - medium
     - The crossing run records every figure at the eight MOS and passive crossings.
     - ``make crossings`` and its table in doc/crossings.md.
   * - 15
     - The cascode bias line VCP fell to 0.17 V at ss, 105 C, 1.08 V, leaving MNP and MPBC out of
       saturation, and core_margin_mv covered only the main path.
     - medium
     - MPD and MNP resized. core_margin_mv covers every core device in operation, bias branches included.
     - Row core_headroom at -40, 27 and 105 C on every corner (configuration krill_headroom).
   * - 16
     - Device operating points cannot be read on an extracted core, which voids the supply row once the
       core is drawn.
     - high
     - Device margins move to a configuration that keeps every block as schematic. Benches read the core
       current across R at the labelled net SRC or by ammeters outside the IP, and instantiate the one top.
     - Rows supply and core_headroom.
   * - 17
     - ALIVE rises before the core is valid and stays up through brownouts, so it cannot gate READY.
     - high
     - The trip currents are measured on the start-up alone. A brownout bench holds the recovery. READY
       also waits for the chip's SUPPLY_OK.
     - Rows startup_release, alive_trip, alive_trip_fall and brownout; rows logic_bench and ready_settled
       for READY.
   * - 18
     - The bank's outputs sat 2 to 9.5% above the core branch, hidden by a sigma taken about the group
       means.
     - medium
     - The bank prints its systematic error against the core's M2 branch.
     - Row bank_error (bench bank, tt).
   * - 19
     - The core alone cannot be confirmed by a ramp, because without its start-up it stays at zero.
     - medium
     - The core's own bench carries the start-up beside it and takes change_pct from a slow ramp.
     - Row core_supply (configuration krill_core).

Further cases
-------------

A second reading of the plan and the specification gave two more cases. Each was entered only where it held
for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - READY rises on a 1 ms ramp at ss, 105 C within 2.4 us of ALIVE, while the supply is far below
       1.08 V and the core carries a fraction of its current. A brownout that leaves 2 to 3 uA keeps
       READY high.
     - high
     - krill_ctrl gets a synchronised SUPPLY_OK input, true only from 1.08 V. The count (2.4 us then, 6 us
       since the bank's decoupling) runs only while ALIVE and SUPPLY_OK are both high, and either falling
       clears the count and READY.
     - Row logic_bench (SUPPLY_OK low and falling while ALIVE stands) and row ready_settled, where the
       top bench drives SUPPLY_OK from a comparator on VDD.
   * - 21
     - Core mismatch sits in no budget or bench. The only mismatch figure is taken about group means, so
       a core current error cancels, although the loop triples the 1:1 pair's ratio error and moves every
       output and the client's UGF.
     - high
     - A project row takes ota_ac with core, bank and OTA mismatch sampled at ss_cold and ff_hot and holds
       the UGF to 25 MHz at mean - 3 sigma, and the spread at 3 sigma to 1.6. The core's matched devices
       grew to 70 um2 (NMOS units) and 320 um2 (PMOS unit).
     - Row ugf_mismatch at ss_cold, -40 C and row ugf_mismatch_top at ff_hot, 105 C, 30 samples each, and
       the goal ugf_spread_mismatch (bench ota_ac). See finding 24.

Review of the drawn build
-------------------------

The drawn build (every row met with the core, start-up and bank drawn) was run from a clean clone and
outside CI on cases that its benches did not hold. The plan's new part (the macro, the client drawn, the
model as shipped and the trimmed mode) was then read by hand calculation. Findings 29 to 31 concern the
trimmed mode, which was built after the macro build's review (finding 33).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The model bench fitted the model's parameters in the run and handed them over, so the values
       written in the model were never compared. With its typical values at ss_cold and ff_hot the model
       was -5.8 to +7.5% off the transistors.
     - high
     - A fitted set for each corner in a generated include (``make model-params``). The bench runs the
       model with only the corner's name and prints the fresh fit and each parameter's drift beside it.
     - Rows model (tt) and model_corners (ss_cold, ff_hot), and the planted fault
       model_stale_parameter (tt's I_REF 5% stale).
   * - 23
     - The model's client gm was k/R(T) with a constant k, 2.7 to 3.7% off, because the inversion-ratio
       technique makes gm*R rise with temperature. No row read it.
     - medium
     - gm = k(T)/R(T), with k linear in temperature from the fit.
     - Row model_ugf at every corner.
   * - 24
     - The mismatch spread was judged on 10 samples (1.573), where 30 samples read 1.590.
     - medium
     - One row at each end of the spread, 30 samples each, and ``make mismatch``. A sensitivity run put
       half the slow end's variance on the core pair, which went to twice its area, with a wider start-up
       diode so that start-up keeps its time. The client pair went to 2.9 um for a narrower spread.
     - Rows ugf_mismatch (ss_cold, -40 C) and ugf_mismatch_top (ff_hot, 105 C), the goal
       ugf_spread_mismatch, and doc/mismatch.md.
   * - 25
     - The routed controller's hold slack was 0.096 ns at the fast corner.
     - low
     - The flow repairs hold to a 0.3 ns margin.
     - Row logic_hold_slack (flow bench).
   * - 26
     - The IP was three separate GDS files with no top cell, wiring, edge pins or abstract, and no LVS
       covered the wiring between the blocks.
     - high
     - krill_bias drawn as one macro from the three blocks, its LEF written by Magic, and a
       configuration of its own with DRC, LVS, the LEF check and extraction of the whole macro.
     - Row macro_startup (configuration krill_bias, extracted macro), the LEF check, and the planted
       fault macro_nbias_open (LVS).
   * - 27
     - The review table read older than the design (entries 20 and 21).
     - low
     - Every entry says what covers it now.
     - This table.
   * - 28
     - Core headroom at ss MOS with bcs R and C, 1.08 V, 105 C was 36.0 mV on MC2 and 46.5 mV on MNP.
     - high
     - MNB nearer moderate inversion and MC2 wider, so that VCN rises less when hot. MPD wider for VCP,
       MPC1 wider to keep MP1's VSD when cold (design notes).
     - Row core_headroom at the corners ss_bcs and ff_wcs of krill_headroom, and the headroom bench at
       every crossing in ``make crossings``.
   * - 29
     - A trim range of -22 to +20% would leave a fast die 3.2% above the target, and a fixed 2.8% step is
       3.6% of R at the low end.
     - medium
     - Range at least -18 to +24% in five bits, steps of at most 1.6%. Replaced by finding 33: six bits.
     - Rows trim_bracketed and trim_step at every corner (bench trim), and ``make trim-sweep``.
   * - 30
     - Trim switches have about 0.45 V of overdrive at ss, 1.08 V, -40 C, so switches sized for 1 V reach
       1% of R and move the current with the supply.
     - medium
     - Switches sized at ss, 1.08 V, both temperatures, for under 0.2% of R, leakage checked at ff, 105 C.
     - Row trim_switch_share at ss_cold and ss_bcs, -40 and 105 C (configuration krill_headroom), whose
       bench also prints the share at code 0 and the leakage across TRIM5's section at ff_hot, 105 C.
       The rows supply and core_headroom run with the switches in place.
   * - 31
     - The trim code is not valid at power-up, and a later load moves the currents with READY high.
     - medium
     - krill_ctrl holds the untrimmed code from reset, loads on a strobe and drops READY on every load.
     - Rows logic_bench (a load while READY stands, a load during the count, a blank word) and
       logic_reset (trim[5:0] from reset), the planted fault trim_load_keeps_ready (logic_bench), and the
       top bench's code changes under krill_ctrl (rows trim_settle and trim_ready).
   * - 32
     - CI would overrun its 30-minute aim with the macro, the client and the model at three corners.
     - medium
     - No run twice. The smaller configurations run beside krill.toml, and the crossings, the 30-sample
       record and the model's fit are make targets with recorded results.
     - CI's wall time in the README.

Review of the macro build
-------------------------

The macro build (krill_bias drawn as one macro with its LEF, the client drawn, the model judged as it
ships) was run from a clean clone and outside CI on cases that its benches did not hold: the client on the
extracted macro, an ideal continuous trim of R at all eleven corners, the headroom bench at the trimmed R
and at the eight crossings, supply rejection and noise, and OpenROAD reading the LEF. The revised plan was
then read by hand calculation (findings 36 to 40).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Trimmed at 27 C and 1.2 V to the untrimmed tt UGF, an ideal trim scales R by 0.8235 at ss_cold and
       1.2334 at ff_hot, and three sigma of die mismatch widens that to 0.79 and 1.26. Five linear bits
       over -18 to +24% step 1.65% of R at the low end, and the fast corner cannot bracket.
     - high
     - Six binary sections of one rppd unit, -21.3 to +28.3% of R in steps of 1/127 of the untrimmed R
       (1.0% of R at code 0), and a target of 33.5 MHz, so that tt keeps the untrimmed code 27.
     - Rows trim_bracketed, trimmed_ugf, trimmed_ugf_top, trimmed_window and trim_step at every corner
       (bench trim), the goal trimmed_spread, rows core_headroom_trimmed_slow and _fast
       (krill_headroom), the planted fault trim_bits_swapped, ``make trim-sweep``, and the trimmed runs in
       ``make crossings`` and ``make mismatch``.
   * - 34
     - OpenROAD reads the macro's LEF with every signal pin as an input, so ALIVE has no driver in a
       chip's netlist and the analog outputs are treated as digital inputs.
     - medium
     - Each port's class and use set in Magic before the LEF is written, a Verilog blackbox view, and a
       check that OpenROAD reads the directions and links krill_ctrl with the macro.
     - ``make test-abstract`` (in ``make test``): OpenROAD reads the LEF with the kit's technology LEF,
       compares every pin's direction and use with the port view model/krill_bias_blackbox.v and the
       subcircuit's ports, and links krill_ctrl's gates with the macro; ``make layout`` fails on a pin
       without DIRECTION or USE. Planted faults lef_alive_unclassed and port_view_alive_input
       (krill_bias.toml).
   * - 35
     - Supply ripple reaches the outputs unfiltered: ITAIL moves 130%/V and ISRC0 113%/V at 1 MHz
       (ss_cold, -40 C, extracted macro), and no figure of supply rejection or noise is given.
     - medium
     - Supply-rejection and noise benches at every corner, and the bank's gate lines decoupled.
     - Row psrr_1mhz (worst output group at 1 MHz, at most 50 %/V) with psrr_100khz, noise_tail,
       noise_source and their 1 kHz spot figures printed beside it, at every corner at -40, 27 and
       105 C (bench psrr, one deck for the ripple and the noise, with a witness resistor whose noise
       must read 4kT/R); the datasheet's supply-rejection and noise plots.
   * - 36
     - A capacitor on the core's own PBIAS large enough to filter at 1 MHz (about 150 pF) would take
       13 us to charge at ss_cold, -40 C, 1.08 V and break startup_enable.
     - high
     - The core's lines stay light. Series resistors feed bank-local lines decoupled with cap_cmim, and a
       row holds every output within 2% of its final value from READY on.
     - The core's lines carry no capacitor. The sinks and the tail sit on a bank-local line behind a
       series rppd with cap_cmim to VSS, and the sources on a bank-local PMOS reference fed from that
       line with cap_cmim to VDD, so that no filter capacitor charges from the core. Rows startup_ramp,
       startup_enable, brownout, macro_startup, ready_settled, trim_settle and trim_ready, and row
       outputs_settled (every output within 2% of its final value while READY stands, from rest and
       after each load, under krill_ctrl, whose count grew to 6 us for it).
   * - 37
     - At a carry several switches change and the largest section's mismatch adds, so a nominal step of
       0.96% reads 1.4 to 1.6% of R.
     - medium
     - A nominal step of at most 1% of R, binary sections of one identical unit in parallel, and every real
       step held within 1.5% with switches and mismatch included.
     - ``make trim-sweep`` (every code at tt and at ss, 105 C, each step as a share of R), row trim_step
       at every corner's bracketing codes, and the trimmed mismatch samples in ``make mismatch``.
   * - 38
     - Fuses read zero before trim, and code 0 leaves the core about 23 mV of margin at ss with bcs R and
       C, 105 C, 1.08 V.
     - medium
     - The fuse word is the offset from the untrimmed code (trim = word xor 27), so that a blank word keeps
       the untrimmed code.
     - Row logic_bench (the blank word's case).
   * - 39
     - A sequential search of eight ota_ac runs a corner would push CI past its 30-minute aim.
     - medium
     - The search predicts the code from the untrimmed run (UGF as R^-0.87) and confirms it in at most
       three more runs.
     - The trim bench's own tests of the search, and CI's wall time in the README, which is over its aim
       (pending row ci_wall_time).
   * - 40
     - The abstract's plan left out TRIM0..TRIM5 and named only ALIVE and EN.
     - low
     - Every pin's class and use, TRIM as inputs, compared with the schematic's ports.
     - ``make test-abstract``, which checks all 20 pins and that krill_ctrl drives EN and TRIM0..TRIM5
       and the macro drives ALIVE.
   * - 41
     - ``make``, the README's first command, stopped on a fresh clone because ``all`` built the netlists
       but not the layouts that krill.toml names.
     - medium
     - ``all`` builds the netlists and the layouts, and CI runs ``make`` on its clean checkout before
       ``make test``.
     - .ci/run.
   * - 42
     - The model's client gm had no supply term, and its rows compared temperature at the corner's own
       supply only: +3.3% at ff_hot, -40 C, 1.08 V against the crossing table's transistor figures.
     - medium
     - A supply term in gm, and the model's rows at both supplies and both ends of the temperature range
       at every corner, the core current over supply included.
     - Rows model, model_corners, model_gm, model_ugf and model_supply, each at 1.08 and 1.32 V, -40 and
       105 C, at codes 6, 27 and 55.
   * - 43
     - The README said that power_down reads above the settled value, while at the worst point (ff_hot,
       105 C, 1.32 V) it is the settled leakage itself.
     - low
     - The bench reads the supply current where the leakage has settled, and the documents say so. The
       trim switches' gates are held low with EN low, since a closed switch's gate leaked 55 nA at
       ff_hot, 105 C, 1.32 V and took the leakage to 1.1 uA at code 0.
     - Row power_down (bench top), at the code that the controller last loaded (27).
   * - 44
     - On a 1 ms ramp READY comes near SUPPLY_OK's threshold, while the outputs still follow the supply.
     - low
     - READY's meaning narrowed to settling after EN or a load.
     - None: no bench ramps slowly under krill_ctrl.
