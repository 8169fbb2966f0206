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
     - krill_ctrl gets a synchronised SUPPLY_OK input, true only from 1.08 V. The 2.4 us count runs only
       while ALIVE and SUPPLY_OK are both high, and either falling clears the count and READY.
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
trimmed mode, which is not built yet.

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
     - Range at least -18 to +24% in five bits, steps of at most 1.6%.
     - Not built yet: the trimmed mode.
   * - 30
     - Trim switches have about 0.45 V of overdrive at ss, 1.08 V, -40 C, so switches sized for 1 V reach
       1% of R and move the current with the supply.
     - medium
     - Switches sized at ss, 1.08 V, both temperatures, for under 0.2% of R, leakage checked at ff, 105 C.
     - Not built yet: the trimmed mode.
   * - 31
     - The trim code is not valid at power-up, and a later load moves the currents with READY high.
     - medium
     - krill_ctrl holds the untrimmed code from reset, loads on a strobe and drops READY on every load.
     - Not built yet: the trimmed mode.
   * - 32
     - CI would overrun its 30-minute aim with the macro, the client and the model at three corners.
     - medium
     - No run twice. The smaller configurations run beside krill.toml, and the crossings, the 30-sample
       record and the model's fit are make targets with recorded results.
     - CI's wall time in the README.
