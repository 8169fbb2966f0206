# Design notes

Each design failure met while building, with its cause and its fix.

## Operating point of a ramped supply

A supply source written as `pwl(0 0 ...)` alone makes `.op` and `dc` solve at the PWL's value at t = 0,
which is zero, so an operating point taken that way agrees with a core that never started. Every bench gives
its supply `dc {vdd}` beside the PWL (or takes the point from a one-point `dc` sweep of the supply). The
transient still starts from the PWL's zero.

## Vectors across analyses in ngspice

Vectors made with `let` belong to the plot of the analysis that was current, and vanish from view once a
later analysis makes a new plot. Benches carry flags and figures from one analysis to the next in `set`
variables. A one-point `dc` sweep returns scalars, so `v#branch[0]` is an error there and the benches use
the vector without an index (or `mean()`). `let x = a > b` is read as an output redirect, so comparisons use
`gt` and `le`. A `.param` named `ln` hides ngspice's `ln()` function. Inside `foreach`, `$device[vds]` is read
as a list index, so device margins are written one line a device. A vector name can be built as
`v{$n}#branch` in `let`, and a vector of an earlier analysis is read as `tran1.NAME`. A missing vector in
`print` gives only a warning, so the measurements test their inputs first. `option temp=` between
analyses changes the temperature, and `$temp` holds the run's own.

## Core current followed the supply

The first core (M1 3u/2u, PMOS mirror 10u/2u, no cascode) moved 7.6 to 11.7% from 1.08 to 1.32 V in the
supply bench at every corner, against the 4% row and the 2% band that the 1 ms start-up ramp needs. The
kit's lv NMOS has an Early voltage of only 2 to 4 V at any length from 0.35 to 8 um at gm/ID 11 to 15, and
M2's drain follows PBIAS, which follows the supply. Longer devices reached 7.9%, and split-length composites
gain about 2x. A cascode diode stacked on M1 reached 1.8 to 3.1% but left no headroom at ss and 105 C,
because two NMOS gate-source voltages do not fit in one branch at 1.08 V. The fix is a cascode MC2 over the
four M2 units whose gate VCN comes from a small bias branch (a PMOS copy at I/8 into the diode MNB, whose
source sits on SRC so that VCN follows I*R), and a PMOS cascode MPC1 over MP1 with its gate VCP from MPD and
MNP. The core then moves 0.28 to 0.43% over the supply range at every corner and temperature. The benches
read the core current across R at SRC, which extraction keeps, or the M2 branch by a bench copy of the
mirror unit with its drain held at PBIAS.

## Cascoded core did not start

With a cascode over M2, NBIAS injection alone could not start the core, because the cascode's gate node has
no path up at rest and the cascode stays off. An NMOS diode from NBIAS to that node lifts it during start-up
and is reverse-biased once the core runs.

## Power-down leakage of the bank

With EN low and PBIAS at VDD the bank's NMOS units still passed 0.17 to 0.22 uA each at tt and 105 C with
their gates at 0.25 mV, so the whole IP drew 1.9 uA against the 1 uA power-down row. Weak-inversion units at
gm/ID 16 leak a fixed share of their on current when hot, so resizing cannot help. An EN footer under the
common source of every bank NMOS unit lets the sources float up, which puts the units at negative VGS. A
pull-down on the reference gate was tried as well and made things worse, because the reference diode then
conducts backwards from the floating source node to the held gate. The footer leaks least at minimum length
(40u/0.13u), because the lv NMOS has a reverse short-channel effect and long devices have the lower
threshold. The whole IP then drew at most 0.61 uA with EN low over the three corners, both supplies and both
temperatures (signoff sim of the top bench, with the first core).

## Bank sinks follow their drain voltage

At gm/ID 16 the lv NMOS current rises 20 to 30% per volt of drain voltage at any length up to 10 um, so the
simple sinks miss the 5% compliance stretch row (worst 27.4% at ff_hot, -40 C). A cascode does not fit the
0.25 V floor or the tail's 0.15 V budget, so the row stays unmet and L = 4 um is kept for matching. The NMOS
reference diode sat at 0.26 V at tt, not the 0.5 V that the plan assumed. Split-length units brought the
worst compliance to 8.9%, and the bank of the next note to 5.84%.

## OTA common-mode window

A fixed 0.25 V tail floor left only about 40 mV of half-width at ss, 105 C, 1.08 V, so the window's edges
are found from the circuit's own sweep (see the measurement note below). In a follower the output PMOS
limits the top of the window at about VDD - 0.18 V, ahead of the diode-side input device at about
VDD - 0.10 V, so the bench checks both.

## Loop break in the AC bench

A large L and C in the feedback path hold INN near zero for seconds of simulated time during the supply
ramp. The bench keeps them at 1 nH and 1 fF for the transient and raises them with `alter` before the AC run.

## Schematic symbols keep their pins

Once a symbol exists, xschem takes the subcircuit's ports from the symbol and exits with code 10 when the
schematic has pins that the symbol lacks, so a new EN pin on the bank went missing from its netlist. The
old symbol is removed before `make symbols` makes a new one, and the Makefile fails on xschem's exit code.

## Core headroom at ss

With the cascodes in, the smallest VDS - VDSAT at 1.08 V was 41 mV (M2 units at ss, -40 C) and 45 mV (MC2 at
ss, 105 C). At 10 uA the M2 branch (VSG of MP2, I*R and two saturation voltages) left about 130 mV for both
margins when hot, and a 1u/7u VCN diode rose 91 mV from -40 to 105 C where about 32 mV was needed. The PMOS
mirror unit went from 80u/4u to 160u/2u (sixteen 10 um fingers, the same 320 um2 of gate), which lowers
MP2's VSG by about 30 mV. MC2 doubled to 80u/1u, and MNB went to 0.6u/4.5u at the same I/8, so VCN now
follows M2's saturation voltage over temperature. The smallest margin is 71 mV at every corner and
temperature. Fingers stay near 10 um because the kit's PMOS threshold rises with finger width (one 80 um
finger gave a VSG of 0.65 V against 0.47 V).

## Start-up settling and the PBIAS load

A 16 x 10u/4u mirror unit fixed the headroom but took startup_enable to 2.43 us at ss_cold, because the bank's
five copies of the unit dominate the PBIAS load. A stronger injector or a wider start-up diode MCS did not
recover it (best 1.80 us at ss, 105 C). The same W/L on the old gate area (10u/2u fingers) brings the worst
settling back to 1.50 us.

## Cascoded core did not start at ss, -40 C

A 0.15u/2u MCS with a 6 uA injector left VCN at 0.2 V, and the core had not started after 8 us. MCS went to
2u/0.5u and the injector to 2u/0.5u (about 40 uA while it runs).

## UGF spread

The spread is the largest UGF over the smallest across corners, supplies and temperatures, against 1.6. The
runs below were made with `signoff sim ... ota_ac` at the three corners, and with the same decks in scratch
copies where only device sizes changed.

- First cut (core without cascodes, pair 1.3u/0.3u): 1.77. The core moved 11% with the supply.
- Cascoded core, same pair: 1.85. The new long-channel core (M1 10u/7u) made the UGF rise 13% from -40 to
  105 C, and the tail still followed the common mode.
- Pair 5.2u/1.2u: 1.676, flat over temperature within 3%. What was left is a supply term of 5% (the tail
  follows the window's centre, which moves up with the supply) and a process term of 1.57 to 1.59 at -40 C.
- Split-length bank units (26u/4u under 104u/1u): 1.583 to 1.611 for the variants tried, with the supply
  term down to 2.3 to 3.4%.
- Pair 7u/2.4u with the headroom-fixed core: 1.583 in the scratch sweep. A PMOS cascode on the bank's feeder
  was also tried and gained only 0.3% of supply term, so it was left out.

The same spread with mismatch (the project's goal ugf_spread_mismatch, mean + 3 sigma at ff_hot over mean
- 3 sigma at ss_cold, 10 samples at -40 and 105 C) was tried three times.

- First cut (core M1 3u/2u, PMOS 10u/2u): 49.72 / 24.34 = 2.04 (signoff sim of ota_ac with 10 samples).
  Core mismatch gave a UGF sigma near 2.6%.
- Cascoded core with M1 and M2 units at 10u/7u and a 320 um2 PMOS unit: 48.5 / 24.97 = 1.94 (signoff sim
  at ff_hot and a scratch rerun of the ss_cold samples). Sigma fell to 0.8%, and the floor was then set by
  the nominal UGF.
- Split-length bank, pair 7u/2.4u: 44.58 / 26.33 = 1.69 (signoff run of this configuration). Sigma is 1.1 to
  1.2% at -40 C and 0.6% at 105 C.

- OTA load 120u/1u, pair 9u/2.4u, on the bank before its systematic error was fixed: 40.99 / 26.47 =
  1.548 (signoff sim of ota_ac with 10 samples at ss_cold and ff_hot).
- The same OTA with the fixed bank, whose tail is 4 to 5% lower, and the pair at 10.5u/2.4u to restore the
  floor, with the drawn blocks extracted: 41.75 / 25.80 = 1.618 (signoff sim of ota_ac with 10 samples at
  ss_cold and ff_hot). The nominal spread of this design is 1.519, so mismatch at both ends adds about 6.5%.
- The same design with MC2 at sixteen 10 um fingers (see below): 41.44 / 26.34 = 1.573, met, in the CI run
  of `signoff run signoff/krill.toml` on a clean clone. The nominal spread there is 41.12 / 27.125 = 1.516.

The ten samples at each end give a noisy 3 sigma, so the two last runs differ by 3% with a small change in
the core. The untrimmed rppd and cap_cmim alone spread 1.49, so the margin left is small.

## UGF spread once VCM was held

With VCM held over a corner's points instead of re-centred at each, the spread of the first build rose from
1.584 to 1.600. With the follower's output at a fixed VCM, the output PMOS's VSD follows the supply while the
diode side stays at its VSG, and the 0.3 um load's mirror error unbalanced the pair and scaled the OTA's gm
by about half that error. Process moved the same term through the load's VSG, so the ff/ss ratio at -40 C,
1.08 V was 1.520. The load went to 120u/1u (ratio 1.443) and the pair to 9u/2.4u to hold the floor. The
attempts (signoff sim of ota_ac at ss_cold and ff_hot, no mismatch) are below, with the floor in MHz.

| load | pair | spread | floor |
|---|---|---|---|
| 60u/0.3u | 7u/2.4u | 1.600 | 27.21 |
| 120u/0.6u | 7u/2.4u | 1.530 | 25.93 |
| 60u/0.6u | 7u/2.4u | 1.552 | 27.31 |
| 120u/1u | 7u/2.4u | 1.483 | 24.86 |
| 120u/1u | 9u/2.4u | 1.489 | 27.32 |
| 120u/1.5u | 10u/2.4u | 1.471 | 25.82 |

## UGF floor after the bank was fixed

Once the bank's sinks no longer sat 7 to 9% above the core branch, the tail fell by about that much and the
floor with it (d ln UGF / d ln I_tail is about 0.57), to 25.57 MHz at ss_cold, -40 C, 1.08 V with the drawn
blocks extracted. The pair went from 9u to 10.5u (d ln UGF / d ln W is about 0.37), which gives 26.98 MHz
and a spread of 1.519 (signoff sim of ota_ac at ss_cold and ff_hot, no mismatch).

## Core bias branches out of saturation when hot

At ss, 105 C, 1.08 V the VCP line fell to 0.17 V, and VDS - VDSAT was -100 mV on MNP and -136 mV on MPBC,
because the VCP diode MPD (0.3u/0.6u) ran in strong inversion and its VSG rose about 0.22 V from -40 to
105 C. MPD went to 0.55u/0.25u, whose short channel keeps its VSG between 0.55 and 0.68 V, MPC1 to 64u/1u
in weak inversion, and MNB to 0.6u/3.5u so that VCN rises less when hot. MPBC was removed and MPB drains
straight into VCN, since VCN only sets MC2's gate and a 2% move of I/8 shifts D2 by about 1 mV. A first
sizing held 73 mV at the three corners but left MNP at -13 mV at the crossing of ss MOS with bcs passives,
105 C, so the final sizing trades a few mV at the corners for that crossing. core_margin_mv now covers
every conducting core device.

## Bank outputs above the core branch

The sinks read +6.9% at tt and +9.5% at ff_hot, -40 C against the core's M2 branch, and the sources +2.1%.
The feeder sat at about 0.9 V of VSD against 0.36 V on the core's diode, and the reference's drain at
0.27 V while the sinks sit near 0.63 V, so the upper half's DIBL lifted the outputs' middle node. A PMOS
diode MFC in series under the feeder brings its VSD to about 0.42 V, the reference is split into two half
units with drains at about 0.75 and 0.27 V, and the upper halves went to 208u/1u, which lifts the middle
node to about 0.1 V where it follows DIBL less. bank_error_pct reads 1.99% at tt.

## MC2 in narrower fingers

MC2 had four 20 um fingers, which the layout cannot tie within 15 um from one side. Eight 10 um fingers at
the same 80 um took core_headroom from 68.4 to 52.8 mV at ss_cold, -40 C, on the M2 units: the kit's
threshold depends on finger width, so MC2 needed more VGS and pulled D2 down. Sixteen 10 um fingers
(160u/1u) restore 68.4 mV (signoff sim of the headroom bench in a scratch copy that prints each device's
margin).

## ALIVE during the supply ramp

In the start-up's own bench, at tt, -40 C, 1.08 V, ALIVE followed the rail part way while the supply passed
about 0.4 V and crossed mid-supply with no sense current, so a trip measurement that took every crossing
read a fall trip of 5 nA. The trip measurement takes a start time, and the bench starts it once the supply
is up. The first run also read the diode's ammeter with the wrong sign, which the measurement refused.

## Injector residual at picoamperes

At tt, -40 C the injector's residual read 1.015 pA in the transient against 0.862 pA in the operating
point, because the bench diode on NBIAS settles over milliseconds at that current. The bench confirms its
operating point on ALIVE and PBIAS and prints the larger of the two residuals.

## Metal2 notch between drops of one net

Two drops of one net that ended on one track 0.17 um apart left a Metal2 notch (M2.b), because the
placement's clearance ignored drops of the same net. Drops in a channel now either share an x or keep a
full pitch.

## Common-mode window measurement

The lower window edge was first taken where the tail's d ln I/dV reached twice its smallest value in the
sweep. That rule is relative, so a tail with a better output resistance was declared out of saturation
earlier, and the split-length tail lost about 20 mV of window for being better. The edge is now taken where
the tail loses more than 1% of its current for each 10 mV lower (d ln I/dV above 1 /V), which lies between
the old threshold for the plain tail (0.66 /V) and the weak-inversion triode edge at 3 UT (about 2 /V). The
sweep also failed to converge at its first point at ff, -40 C, because with the input at 0 V the pair is off
and OUT, MIRROR and TAIL float. It now runs down from the supply, where every device conducts. The row ota_window was rerun with the old relative rule on
the design of that time (a scratch copy of the tree, `signoff sim signoff/krill.toml ota_ac --corner
tt,ss_cold,ff_hot --samples 0`), and reads 59.3 mV at ss_cold, 105 C, 1.08 V, so
the row is met under either rule. A 1 TOhm shunt
on every node (ngspice's rshunt, 1 pA per volt) lets the remaining -40 C operating points converge. It is far
below the leakage of this circuit.

## Icarus runs once in an ngspice session

The top bench first ran the window sweeps, the operating point and the transient in one deck with the
controller in d_cosim. The first `dc` sweep started the Icarus simulation, and every later analysis
printed "This VVP simulation has already run and can not be reused", so the transient ran with EN, READY
and FAULT stuck at zero. ngspice's `reset` does not restart it. The bench is now a script that runs two
ngspice sessions: the window, the operating point, the follower's step and the open-loop gain with EN held
high, then the transient from rest under the controller at the held common mode. The second session
checks its supply current against the first one's operating point.

## Top run under the controller was slow

With the 10 mV step inside the run from rest, the transient needed its 0.5 ns step limit for 25 us and
took about six minutes a point on the extracted blocks. The step now starts from the operating point in the
first session (1.2 us at 0.5 ns), and the run from rest takes 15.5 us at a 5 ns limit, so a point takes
about a minute. The supply current with EN low is read 2 us after EN falls, while nodes still discharge,
so it reads above the settled value (30 nA against 10 nA at tt, -40 C, 1.08 V, in a scratch run of the
schematic with the transient 10 us longer).

## Schematic wires joined the wrong nets

Redrawing the schematics with wires, a label stub put NBIAS on MND's ENB drain wire, because xschem joins
any wire end or pin that lands on another wire's interior, and wires that ended short of a gate line left
SENSE, ENB and ALIVE on unnamed nets. A comparison of the sorted netlists before and after caught both. MND
and MNDC moved down and the wires were closed, and LVS against the drawn blocks matched afterwards.

## Waveforms for the datasheet

`wrdata` writes the time column of the plot that holds a vector, so a decimated vector left in the
transient plot was written against the wrong times. waveform.inc copies the picked points into a plot of
its own with its own time scale. core_supply ends in its `dc` plot, so it selects `tran1` first.

## Controller bench

- Verilator stops on the model's computed delay (ZERODLY is fatal by default). The builds pass
  `--no-sched-zero-delay`.
- The brownout cases all dipped to 0 V, because an edit dropped the assignment of the dip array and an
  unassigned real array reads 0.0. A controller that kept its count through a SUPPLY_OK loss passed.
  The assignment was restored and every hand-made RTL slip was run again.
- A controller that ignores EN_REQ hung the bench on `@(posedge alive)` while the clock kept time running.
  A stop at 10 ms of simulated time now counts as a failure.
- The model raised ALIVE only at 1.08 V, after SUPPLY_OK at 1.0 V, so no case reached a state where ALIVE
  stands and SUPPLY_OK does not, and a READY that ignored SUPPLY_OK passed. The bench now also runs a copy
  of the model whose ALIVE comes at 0.5 V, as the transistors' does on a slow ramp.

## Fault patch after the schematics were rewired

The resistor-type fault's patch was written against the core schematic as it stood with labels. Once the
schematics were redrawn with wires, its schematic hunk no longer applied, and the CI run of commit 385610f
ended FAIL with the fault check in error. The patch was made again on the wired schematic (the rhigh
symbol has the rppd symbol's pin positions, so the wires still meet), LVS of the patched core matched, and
the next CI run caught the fault at 5.20%.

## Core headroom at the ss MOS and bcs passives crossing

At ss MOS with R and C at bcs, 1.08 V, 105 C the core held only 36.0 mV on MC2 and 46.5 mV on MNP, where
the locked corners held at least 68 mV. Low R raises the current by about 23%, and with it every overdrive.
Two branches ran out.

- MC2 sits between PBIAS and D2, and D2 follows VCN. MNB (0.6u/3.5u at I/8) was deep in strong inversion,
  so its VGS rose 106 mV from -40 to 105 C while MC2's VGS in weak inversion fell 62 mV. M2 then held
  153 mV of margin when hot and MC2 too little. MNB went to 0.7u/2.5u, nearer moderate inversion, so VCN
  rises less when hot. That alone lowered VCN at -40 C too, so MC2 went to 400u/1u (forty 10 um fingers),
  whose lower VGS gives D2 back to M2 when cold.
- MNP's drain VCP sits one VSG of MPD below VDD, and MPD's VSG rose with the current. MPD went from
  0.55u to 0.7u wide. MP1's VSD is VSG(MPD) - VSG(MPC1), so MPC1 went from 64u to 128u (32 fingers of
  4u/1u) to keep MP1's margin at -40 C.

The core current and the branch ratio are unchanged, because MPB still feeds I/8 into SRC. MPB was tried
at I/4 and 3/8 as well, but its current flows through R and moved the core current. The sizes came from
sweeps of a scratch copy of the headroom bench that prints every device's margin, at ss_cold, ss_bcs and
ff_wcs, -40 and 105 C. A first pass with MC2 in 20 um fingers read 66 mV everywhere and lost 15 mV on M2
once the fingers went to 10 um, the finger-width effect of the earlier note. After the mend the headroom
configuration, with ss_bcs and ff_wcs as corners of its own, reads at least 62.6 mV (M2 at ff_wcs,
-40 C) and 68 mV on MC2 at ss_bcs, 105 C (`signoff run signoff/krill_headroom.toml`).

## UGF spread under mismatch on 30 samples

With the core mended for headroom, 30 fixed-seed samples read mean - 3 sigma 26.08 MHz at ss_cold, -40 C
and mean + 3 sigma 41.52 MHz at ff_hot, 105 C, a spread of 1.592 against the goal's 1.6 (signoff sim of
ota_ac with `--samples 30` at each end, the core, start-up and bank extracted, the client a schematic).
UGF sigma was 1.17% at the slow end and 0.55% at the fast end. A sensitivity run found where the slow end's
sigma comes from. It ran the schematics at ss_cold, -40 C with 10 samples each, where every device's
mismatch was switched off (the kit's mm_ok = 0) except in one group:

| group | devices | UGF sigma (MHz) |
|---|---|---|
| core pair | M1, M2A to M2D | 0.215 |
| core mirror | MP1, MP2 | 0.122 |
| bank reference, lower halves | MRAB, MRBB | 0.103 |
| core R | R1 to R4 | 0.077 |
| bank feeder | MF | 0.076 |
| other core devices | cascodes, bias branches, switches | 0.058 |
| bank tail | MT0 to MT5 | 0.053 |
| client load | M3, M4 | 0.050 |
| client cap and pair | C1, M1, M2 | 0.010 |

The groups add up to 0.313 MHz, so the core pair carries half the variance. At a constant W/L, twice its
area took start-up from the enable edge at ss_cold, -40 C, 1.08 V from 1.54 to 2.03 us (schematic), and
four times the area to 2.70 us. The waveforms showed why. While the injector runs, NBIAS sits high but
VCN only reaches NBIAS less one VGS of the start-up diode MCS, so MC2 passes about 4 uA and PBIAS (some
6.5 pF of mirror gates) slews down slowly. A heavier NBIAS slowed that phase further and overshot 20% at
release. MCS went from 2u to 16u (two fingers), which lifts VCN during start-up and lets MC2 slew PBIAS
faster, and the pair units went to 14.3u/10u (twice the area, the same W/L). Start-up from EN at ss_cold,
-40 C, 1.08 V then read 1.51 us on the schematics. The longer units have a lower threshold, which starved
MNP and took MP1's margin to 52 mV at -40 C, so MNP was scaled with the unit to 5.7u/7.1u. MCS stays
reverse-biased in operation, with VCN about 0.1 V above NBIAS.

The 30-sample figures did not show the gain. A new layout renumbers the extracted devices, so the fixed
seeds fall on other devices and each drawing gets a fresh draw, and the sigma of 30 samples is itself
uncertain by about 13%. The enlarged pair read 26.19 and 42.06 MHz (1.606) with the first client pair,
and 26.16 and 41.78 MHz (1.597) with the pair of the next note. The slow end still reads a sigma of 1.2%.
The spread stays at the goal's edge, because the kit's R and C corners alone spread 1.49. The trimmed mode
takes those out.

## Client pair length against the spread

The drawn client read a nominal spread of 1.519 (27.23 MHz at ss_cold, -40 C, 1.08 V against 41.37 MHz at
ff_hot, 105 C, 1.32 V). A sweep of the pair on the schematics at a fixed floor near 29.1 MHz (no wiring)
gave a spread of 1.529 at 2.4 um, 1.522 at 3.0 um and 1.519 at 3.6 and 4.5 um, while the phase margin fell
from 74 to 62 deg. A smaller PMOS load (60 um instead of 120 um) raised both ends and widened the spread
to 1.546, so the load stays. The drawing fixed the length. The pair's gate and drain drops land between
the load's drops, which repeat every 3.18 um, and a single 9 um finger at 3.6 um never fits. The pair is
14.8u/2.9u in two fingers, and the drawn client reads 27.19 and 41.13 MHz, a spread of 1.513, with 73.9 deg
of phase margin (`signoff sim signoff/krill.toml ota_ac --corner tt,ss_cold,ff_hot --samples 0`). The
follower's loaded loop gain, a stretch row, fell to 24.40 MHz at ss_cold, -40 C, because the larger gate
of INN loads OUT.

## Macro: buried layers across the tier

The first macro placed the bank 1.0 um above the core. Both blocks' VDD taps carry nBuLay to their outer
edge, and the kit's deck flagged NBL.b (1.5 um between nBuLay shapes of one net) along the whole tier.
The gap is now 1.6 um, and the core's and bank's VDD rails are joined across it in Metal1.

## Macro: LEF pins from Magic

Magic gives a GDS text the box of the tile under it, and its tiles are horizontal strips. In a scratch
test a pin fed from the side on its own layer came out as the strip through the feed, and a pin with a
via inside came out as the via's square. Every macro pin is therefore a rectangle of its own at a north
or south edge, fed from inside by a narrower column, and the LEF pins match the drawn rectangles.

Magic also exits 0 when it cannot read the GDS, and still writes a LEF with an empty macro of that name,
so `make layout` fails on an error in Magic's log or on a LEF without pins.

## Model refitted in its own comparison

The model bench fitted I_ref, n, s, k and C_par at the run's corner and handed them to the model as
plusargs, so the values written in the model were never compared. With those typical values and the
corner's R and C, the model read -5.8% at ss_cold and +7.5% at ff_hot where the refit read under 2.1%
(Design review, Review of the drawn build, finding 22).
The model now carries a generated set for each corner, the bench hands it only the corner's name and
prints the fresh fit beside it, and a 5% stale I_REF fails the row model at 7.01%.

## Model's client UGF with a constant k

gm = k/R(T) with one k left the model's UGF 2.6 to 3.6% off the transistors', because the pair's
inversion ratio makes gm*R rise with temperature, by 176 to 322 ppm/K across the corners. k is now
linear in temperature and fitted at the same three temperatures, which brings ugf_error_pct to 1.24 to
1.30%.

## Client OTA drawn

The window and the model bench read VDSAT and gm of the client's M1, M2 and M4 by device name, and the
extraction renumbers devices, so on the extracted client every ota_ac run printed no window and no UGF.
Both benches now read bench copies instead: one finger of M1 and of M4 (bench/client_probe.inc), and M1
and M2 in the model bench, each with its terminals driven by voltage copies of the client's nodes, so
that the client and the supply carry none of their current. On the schematic client a copy reads the same
VDSAT and gm as the device it copies.

The first drawing (pair units of 5.25 um, tracks at 0.7 um) read 25.22 MHz at ss_cold, -40 C, 1.08 V
against 26.99 MHz on the schematic (`signoff sim signoff/krill.toml ota_ac --corner tt,ss_cold,ff_hot
--samples 0`). Magic found 62 fF of wiring on OUT where the schematic estimated 10 fF. OUT and MIRROR run
side by side over the whole interleaved load, about 160 um, which put 28 fF between them. The load's drain
strips over the well added 14 fF to VDD, and the capacitor's via stack and plate edge about 6 fF. A wider
track pitch in the client's channel (1.4 um) took OUT to 53 fF and the floor to 25.54 MHz, but
ugf_mismatch then read 24.62 MHz at ss_cold, -40 C (mean - 3 sigma of 10 samples).

Splitting the pair also moved it. The kit's model takes its narrow-width shift from the finger width, and
a 5.25 um finger has a threshold 17 mV above a 10.5 um one (tt, 27 C), with 1% less gm at 30 uA at ss,
-40 C. The schematic now gives the pair as two fingers (ng = 2), as drawn, and the pair was widened from
10.5 to 12.5 um (two 6.25 um units) to bring the floor back to 27.09 MHz on the extracted client.

## Macro: PBIAS and NBIAS around the start-up

The first macro placed the start-up west of the core as drawn, so its ports sat on the edge away from
the core and both links ran round it. PBIAS took about 164 um of macro wiring and NBIAS about 122 um,
some 70 um of each only to pass the start-up. The start-up is now mirrored left to right as an instance,
which puts its port columns opposite the core's across the 2 um junction, and it is lifted until its VDD
rail is in line with the core's. Each link leaves its track on Metal3, changes height on one Metal2
column in the junction and enters the core's track, 6.7 um for PBIAS and 10.2 um for NBIAS.

The rest of the wiring moved with it:
- PBIAS reaches the bank's column along the tier on Metal3, about 100 um between the two VDD rails and
  away from every output. A riser into the bank's PBIAS track above the junction would be shorter, but
  it would run beside an output's drop.
- ALIVE leaves the start-up down its own column and runs under the start-up to a column west of the
  bank, because its track would cross the injector's NBIAS drop. EN comes up the west side as well and
  enters the start-up's own column from below.
- The outputs fan out above the bank to a 1.44 um pitch (three Metal2 tracks). Each output steps east
  on a level of its own, the last one lowest, so no step crosses another output's column. This adds
  4.5 um to the height.
- The supply straps are 3 um of Metal2 and their pins 4 um. The kit rates Metal2 at 2 mA per um, against
  at most 320 uA for the IP.

After the move macro_startup read 1.289 us at ss_cold (-40 C, 1.08 V) in `signoff run
signoff/krill_bias.toml`, against 1.288 us before it.

## Trim ladder

R is a ladder of one rppd unit (1u x 8.365u, about 2.22 kOhm at tt, 27 C). With LSB = R0/127, the
fixed part is 100 LSB (three units in series and eight in parallel) and the section of TRIMi is 2^i LSB
(one unit for TRIM5 down to 32 in parallel for TRIM0). So code 27 (011011) is 127 LSB, the R of the four
8.3u segments before the trim, and the range runs from 0.787 to 1.283 of it. The unit is 8.365u instead of
8.3u so that four of today's segments equal 128/127 of four units at tt.

Five bits could not meet the range and the step together (design review, finding 33), and with six the
window is narrow. Any 6-bit ladder with a step of at most 1% of R at code 0 needs a fixed part of at
least 100 LSB, and a range of -21% to +27% then allows only codes 27 or 28 as the untrimmed code and a
fixed part of 100 or 101 LSB. We took 100 LSB, whose nominal step at code 0 is exactly 1.0% of R, because
101 LSB needs 32 more units in parallel for one LSB of the fixed part. A closed switch subtracts its own
resistance from the step at code 0, so no real step there reaches 1%.

Each switch is an lv NMOS of 140u/0.13u in 28 fingers, with its gate from a minimum inverter on its TRIM
bit, so that a low bit closes it. At code 27 the switches of TRIM2 and TRIM5 are closed. On the schematic
(`signoff sim signoff/krill_headroom.toml trim_switch --corner ss_cold,ss_bcs,ff_hot --samples 0 --at
temp=-40,105`, commit 7e417c9) they take 0.107 to 0.160% of R at 1.08 V, the most at ss MOS with bcs R at
105 C, and all six closed at code 0 take 0.40 to 0.58%. A lone 100u switch read 9.8 Ohm at ss, 105 C
with 1.08 V on its gate, which for two is 0.22% of R. With
every switch open (code 63), the one across TRIM5's section leaks 0.85% of the M2 branch current at ff_hot,
105 C, which lowers R by about a fifth of that share, since the section is a fifth of R there. At
-40 C it is 0.002%.

The ladder's pads sit every 2.4 um on both sides of its row. In a channel shared with the switches the
layout script found no place for a switch whose gate and drain drops both cleared them ("no clear
position for MSW0"), so the switches have a row of their own under a VSS rail below the ladder. Every
other section group is turned over, so that the nodes between groups keep their pads on one side of the
row and only RT0, RT2 and RT4 need a spine to reach the switches.

## Controller: hold repair ran out of buffers

The trim register's first version passed each bit of the fuse word through two synchroniser flops, like
the other inputs. Every direct flop-to-flop path needs hold buffers at the fast corner to reach the 0.3 ns
hold margin, and with twelve more of them the stock flow stopped in clock-tree synthesis with "Max buffer
count reached" (RSZ-0060) after inserting 102 hold buffers. The fuse word stands still around its strobe,
so it now goes straight into the trim register at the strobe's synchronised edge, and only the strobe is
synchronised. The flow then inserted 92 hold buffers and closed hold at 0.310 ns.

## Top bench: READY error read at its own falling edge

ready_error_pct read 0.43% at tt and at most 0.73% in CI, but the core current never moved while READY
stood. The largest deviation lay at 12.114 us at tt, the sample at which READY and EN fell together after
EN_REQ fell: both leave the controller on the same clock edge, and EN had already begun to turn the core
off while READY was still above half the supply. Each stretch of the run is now judged from its start to
100 ns after the next strobe or the fall of EN_REQ, before the synchroniser can pass either on. The figure
from rest then reads 0.0001 to 0.0029% over the 13 points.

## Top bench: the clock set the time steps

The code changes and a settled power-down reading needed about 70 us more transient than the 15.5 us that
the run from rest took, and that run already cost 80 to 88 s a point at tt. About 26 time points fell in
each 50 ns clock period, most of them around the 1 ns edges of the clock source, although the clock reaches
no analog node. The clock now runs inside the co-simulation shell, and the step limit went from 5 to
20 ns. The 86 us run takes 46 to 73 s a point, and the five points at tt took 4 min 28 s on two jobs
against 6 min 18 s before (`time signoff sim signoff/krill.toml top --corner tt --samples 0 -j 2`).

## Controller outputs inside a step already taken

With a 50 ns step limit, EN rose at 825 ns inside a step that ngspice had taken to a later time. d_cosim
cut the step back to the edge, the shortened step failed in turn, and ngspice went on from 817.8 ns while
Icarus stood at 825 ns ("Error: time reversal ... in Icarus Shim VPI", then "XSPICE time is behind
vtime"). The controller's outputs now leave d_cosim 25 ns after the clock edge, longer than the 20 ns step
limit, so every output lies ahead of the step in which Icarus made it and no step is cut. READY, EN and
TRIM come 25 ns later than before, which with the clock's new phase moved ready_us by 37 to 88 ns at tt.

## Power-down read while the core discharged

power_down was read 2 us after EN_REQ fell (design review, finding 43). Cold, the nodes were still
discharging then, and at tt, -40 C, 1.08 V the reading fell from 0.044 uA to 0.009 uA when read 45 to
50 us after the fall (`signoff sim signoff/krill.toml top --corner tt --samples 0` on commits bb46168
and 3cf0b8f). At the hot end the leakage has settled within microseconds. A scratch run at ff_hot, 105 C,
1.32 V, outside the bench, read 0.895 uA at 2 us, 0.894 uA at 40 us and 0.898 uA at 100 us, and an
operating point with EN low 0.902 uA. The bench now reads the mean over 45 to 50 us with EN_REQ low, which
gave 0.895 uA there.

## Model with the trimmed R and the supply

The model's client gm was k(T)/R(T) with no supply term, and its rows compared temperature at the
corner's own supply only (Design review, finding 42). Against the crossing table's transistor figures it
read the client's UGF 3.3% high at ff_hot, -40 C, 1.08 V. The trimmed R then asked for a law in the code,
and a scratch run showed that one exponent of R would not do. It took the bench's own deck on the
extracted blocks of commit f11b2ca at -40, 27 and 105 C, 1.08, 1.2 and 1.32 V and codes 0, 27 and 63 of
every corner (87 runs, not committed). At tt the core current went as R^-1.56 at -40 C and R^-1.65 at
105 C, and a law with one exponent of R and one of T, fitted on those runs, missed the core current by up
to 3.1% at tt, 4.1% at ss_cold and 3.8% at ff_hot, each at an end of the code range. Most of that is the
exponent of T, which rises from about 1.5 cold to 1.8 hot and already cost 2% at 20 C untrimmed.

The fix gives the exponents of T and R each a term in temperature, the client's gm a supply term, and its
output capacitance gm / (2 pi UGF) terms in supply and temperature. The fit takes the exponent of R from
codes 0, 27 and 63 at its three temperatures, and the rows compare both supplies at -40 and 105 C at
codes 27, 5 and 57 as well as the grid. On the committed sets the core current is within 0.69% and the
UGF within 1.28% at every corner, and finding 42's point at ff_hot reads +0.53% (Design of Krill-Bias,
Model, with its runs).

The bench's runs grew from 17 or 18 to 33 to 35 a corner. Its ramp from rest was cut from 20 to 6 us,
which takes a single run from 18.9 to 8.7 s at tt (by hand, one ngspice alone), so each corner still
takes under three minutes on two ngspice.

## Trim switch gates in power-down

With EN low the macro's supply current followed the trim code. On the extracted macro of commit 6825eac
at ff_hot, 105 C, 1.32 V, an operating point with EN low read 1.124 uA at code 0, 0.918 uA at code 27 and
0.813 uA at code 63, about 52 nA more for every closed switch. A fast die with wcs R trims to a low code
(about 5), so a trimmed die could miss the power_down row (at most 1 uA), although the bench, which holds
code 27, passed.

The inverter of each switch held its gate at VDD whenever its bit was low, EN or not, and the gate of a
140u/0.13u switch (18.2 um2) leaks. A schematic operating point at the same point printed 55.4 nA into the
gate of every closed switch and about 20 fA into an open one.

Each gate is now a NOR of its TRIM bit and ENB (two minimum PMOS in series, two minimum NMOS in parallel),
so that EN low holds every switch off whatever the code. With EN high the gate is as before, and the
trim_switch figures on commits 6825eac and 8067415 agree to four digits (`signoff sim
signoff/krill_headroom.toml trim_switch --corner ss_cold,ss_bcs,ff_hot --samples 0 --at temp=-40,105`).
The NMOS halves sit in the switch row, which had
room, so the core went from 305.7 x 85.0 um to 284.8 x 94.1 um and the macro from 388.8 x 181.1 um to
378.0 x 190.2 um.

| EN low, ff_hot, 105 C, 1.32 V | code 0 | code 27 | code 63 |
|---|---|---|---|
| extracted macro, operating point, before (uA) | 1.124 | 0.918 | 0.813 |
| extracted macro, operating point, NOR gates (uA) | 0.810 | 0.799 | 0.794 |
| extracted macro, mean over 15 to 20 us after a 1 us ramp, before (uA) | 1.092 | 0.885 | 0.781 |
| extracted macro, mean over 15 to 20 us after a 1 us ramp, NOR gates (uA) | 0.778 | 0.767 | 0.762 |

These come from a scratch deck (not committed) that loads every output as the benches do and drives the
code through bench/trim.inc, on `signoff extract signoff/krill_bias.toml krill_bias` of commits 6825eac
and 8067415. The 16 nA left between codes 0 and 63 is the NORs' PMOS stacks. With its bit low a stack
has only MTPE off across the supply and leaks 4.0 nA, and with its bit high both devices are off and it
leaks 1.4 nA (schematic operating point at the same point).

The top bench's power_down at ff_hot, 105 C, 1.32 V, at code 27, fell from 0.895 uA (see "Power-down read
while the core discharged") to 0.777 uA (`signoff sim signoff/krill.toml top --corner ff_hot --samples 0` on
commit 8067415). On commits 6825eac and 8067415, the start-up from enable at ss_cold read 1.626 and 1.628 us
at worst (`signoff sim signoff/krill.toml startup_enable --corner ss_cold --samples 0`), and core_margin_mv at
ss_cold read 67.2 mV at -40 C on both (`signoff sim signoff/krill_headroom.toml headroom --corner ss_cold
--samples 0`).

## Trim search at the fast corners

The trim bench predicts the code from the untrimmed UGF with UGF ~ R^-0.87 and confirms it in at most
three more runs. At ff with bcs passives the prediction came out two codes high: the untrimmed
40.217 MHz gave code 57, which read 33.150 MHz, and the bracket of codes 55 and 56 took the third and
fourth runs. Every crossing with bcs passives used all four runs and every one with wcs passives three
(Crossings, trim table, from `make crossings` on 8285504). Against the ladder's nominal R the UGF at
27 C and 1.2 V falls as R^-0.916 from code 27 to 56 at ff_hot and from code 27 to 6 at ss_cold. The
exponent of 0.87 was read over the crossings, where C moves with R.

The search does not rely on the exponent beyond its first run, since it fits the next code from its
two points nearest the target. The search test over laws from R^-0.80 to R^-0.97, with 0.1% of R for
each closed switch, finds the nearest code within four runs at every untrimmed UGF that the range can
trim. We kept 0.87. On the points measured at ff_hot, an exponent of 0.92 would have run code 55
and then 56, one ota_ac run fewer.

## Macro: LEF pins without a direction

`port makeall` leaves every pin at Magic's default class and use, and `lef write` then writes no DIRECTION
and no USE. Only VDD and VSS came out with USE POWER and USE GROUND, which Magic takes from their names.
OpenROAD read every other pin as an input signal, so nothing drove ALIVE's net in a chip's netlist and
the bias outputs were taken as logic inputs. signoff's LEF check does not look at directions. Each pin
now gets its class and use in layout/lef.tcl from the port view model/krill_bias_blackbox.v, `make layout`
reads the written LEF back, and `make test-abstract` links the macro with the controller's gates.

Two things in the tools shaped the fix:
- Magic answers a class or use set on a name that is no port with "No port found with name", which holds
  no "error", and writes the LEF anyway. lef.tcl therefore checks that the port view and the cell name the
  same pins, and exits with an error otherwise.
- Icarus on this machine stops with a syntax error at an attribute on a port declaration, so the port view
  carries no use. lef.tcl gives VDD power, VSS ground and every other inout analog.

## Layout runs at the same time

Two `make layout` runs at once failed now and then with FileNotFoundError inside the kit's PCell library
(`/tmp/bondpad_code_pre.py`), as in signoff's planted faults, which build copies side by side. The library
writes each preprocessed module under a fixed name in the temporary folder and deletes it once loaded,
so one run removed the file that the other was reading. In four rounds of two runs at once on two copies,
one run failed. Each run of the layout scripts now has a temporary folder of its own (TMPDIR), and six
such runs, with three `signoff run signoff/krill_bias.toml -j 2 --only faults`, passed.

## CI over its 30-minute aim

CI took 2768 s on a clean clone of 52b99bb. Most of the simulated time went into time steps that no
figure needed. The 1 ms ramps of startup_ramp ran at the same 20 ns largest step as the 1 us ones scaled
up, so each took 430 to 453 s for a waveform that holds still for most of a millisecond. The brownout and
enable benches ran at 2 ns, and ota_ac's ramp from rest, which only confirms the operating point, at 5 ns.
The largest steps are now 200 ns on the 1 ms ramp (2 ns on the 1 us ramp, as before), 5 ns on the brownout
and enable benches and 20 ns on ota_ac's ramp. We ran each old and new step side by side on the same
netlists (`signoff sim signoff/krill.toml BENCH --corner ss_cold --samples 0`, and the decks by hand):

| bench, point | old step, run time, figure | new step, run time, figure |
|---|---|---|
| startup_ramp 1 ms, ss_cold, 1.08 V, -40 C | 20 ns, 312 s, exit 605.4167 us | 200 ns, 34 s, exit 605.4119 us |
| brownout, ss_cold, dip to 0 V, -40 C | 2 ns, 97 s, 1.0799 us | 5 ns, 38 s, 1.0802 us |
| startup_enable, ff_hot, 1.32 V, 105 C | 2 ns, 38 s, 0.5761 us | 5 ns, 18 s, 0.5745 us |
| startup_enable, ss_cold, 1.08 V, -40 C | 2 ns, 1.6275 us (CI) | 5 ns, 1.6271 us |
| ota_ac, tt, 1.08 V, -40 C | 5 ns, 15.1 s of 36.6 s in the ramp | 20 ns, 6.3 s of 29.1 s, every figure equal |

The 1 ms ramp's settling figure is 0 at every point, because the core is within 2% of its final current
long before the supply crosses 1.08 V, and the exit time moved by 5 ns in 605 us.
Over all 54 points of startup_ramp, startup_enable and brownout at the three corners (`signoff sim
signoff/krill.toml startup_ramp brownout startup_enable --samples 0 -j 2` on 67ad364), no figure moved by
more than 8.4 ns from CI's run of 52b99bb (brownout at ss_cold, 105 C, dip to 0 V: 0.0979 to 0.1063 us).

The smaller configurations ran beside krill.toml from the start on two jobs of their own, so ten jobs
shared eight cores through krill.toml's spec check, and seven cores then stood idle while its planted
faults ran one job each (the trim fault for 610 s). They now start when krill.toml prints its spec line and
run side by side in the cores that the faults leave idle.

With the trim switches in 96 fingers (design notes, Trim switches in fewer fingers) as well, CI took 2207 s
on a clean clone of e9659e0, still over the aim. krill.toml's rows took 1357 s, with the new supply-rejection
bench and the longer top bench in them, and its faults check 718 s, nearly all of it the planted
trim_bits_swapped fault: it redraws the blocks and runs the trim bench at three corners one after another
on one job, about eight ota_ac runs a corner. The smaller configurations all finished inside that time.

## Supply ripple at the outputs

The supply-rejection bench misses its row on today's bank. With every output held at half the supply
against VSS, the worst group's ripple at 1 MHz reads 41.1 %/V at best (ff_hot, 105 C) and 109.8 %/V at
worst (ss_cold, -40 C) against at most 50 %/V, and only ff_hot and tt at 105 C meet it
(`signoff sim signoff/krill.toml psrr --corner tt,ss_cold,ff_hot --samples 0 --out build/psrr_before -j 2` on commit 411bcab).

| corner | temp (C) | 1 kHz, worst group (%/V) | 100 kHz (%/V) | 1 MHz (%/V) | 10 MHz, sources (%/V) |
|---|---|---|---|---|---|
| tt | -40 | 6.93 | 17.75 | 97.00 | 214.7 |
| tt | 27 | 5.61 | 12.60 | 68.08 | 152.5 |
| tt | 105 | 4.75 | 9.07 | 47.29 | 107.5 |
| ss_cold | -40 | 11.21 | 22.47 | 109.80 | 245.3 |
| ss_cold | 27 | 9.02 | 16.21 | 77.05 | 173.6 |
| ss_cold | 105 | 7.69 | 12.11 | 53.74 | 122.4 |
| ff_hot | -40 | 5.04 | 14.54 | 84.84 | 186.6 |
| ff_hot | 27 | 4.07 | 10.19 | 59.55 | 133.0 |
| ff_hot | 105 | 3.47 | 7.21 | 41.09 | 93.3 |

The sources are the worst group at 1 MHz at every point, and the sinks and the tail, which share one gate
line, follow within 6%. At 1 kHz the core's loop still holds its lines (3.2 to 11.2 %/V, the sinks and the
tail worst). Above the loop's bandwidth PBIAS and the bank's NMOS reference line are held only by their
diodes, and neither line is decoupled, so the ripple rises through 100 kHz to its peak near 1 MHz, and
the sources keep rising to 93 to 245 %/V at 10 MHz. The cure is the bank's own decoupling (series
resistors into bank-local gate lines with cap_cmim to their rails), with the core's lines left light for
start-up. Until it lands, psrr_1mhz stands on the pending list with these figures.

## Noise bench: resistor noise and the summary's cost

A first version of the deck, run by hand at tt, 27 C on commit 69b9b12, printed the core's R by its
device name in ngspice's noise summary (the last argument of `noise`), where the extracted core's segment
at SRC is `x5`. The summary held that segment's body thermal noise (5.3 nA rms of ITAIL's 51.6 nA), but
the name is Magic's numbering and moves with any redraw of the core. The summary over every device also
took the run from 65 MB to 354 MB and about 1 s longer. The deck now reads a witness resistor of its own, one unit of R with the same
model, corner and temperature, whose noise run has no summary. A first sweep that ended at exactly 10 MHz
also failed its 10 MHz measure ("out of interval") on rounding, so the ripple sweep runs to 100 MHz.

## Trim switches in fewer fingers

Each trim switch was drawn in 28 fingers of 5 um, so the six switches made 168 of the 323 transistors of
the extracted core, and every bench on the extracted core paid for each finger. CI ran 2768 s against its
aim of 30 minutes. Each switch is now 16 fingers of 8.75 um, still 140u/0.13u, and the extracted core has
251 transistors.

Wider fingers make the switch row taller, from 6.6 to 10.35 um. To keep the core's outline we removed the
VSS rail between the ladder and the switches, so that both share one channel. By the row heights, the rail
below the switches keeps every finger within about 13 um of a tie. The first try failed in the layout script with "no clear
position for MSW0", as the first ladder did (Trim ladder). A switch's gate and drain drops stand 1.2 um
apart, each must clear the ladder's drops by 0.6 um, and with a pad every 2.4 um no place clears both. The
ladder's units now stand 0.8 um apart instead of 0.6 um (a 2.6 um pitch), which leaves room for both drops.
The ladder row now ends at 216 um instead of 203 um, inside the core's width, and RT1, RT3 and RT5 need
no spine any more, so the core is 2.1 um narrower.

Fourteen fingers of 10 um need a row of 11.6 um, and with the same rows the core grows to 94.9 um in height
and the macro to 191.0 um. They save 12 transistors more than sixteen, and the first ota_ac point ran as
fast as with sixteen within the scatter of the timings below (35.1 s median of 5 runs), so we kept sixteen.

| | 28 fingers of 5u | 16 fingers of 8.75u |
|---|---|---|
| transistors of the extracted core | 323 | 251 |
| krill_core | 284.8 x 94.1 um, 26807 um2 | 282.7 x 93.7 um, 26482 um2 |
| krill_bias | 378.0 x 190.2 um, 71901 um2 | 378.0 x 189.8 um, 71731 um2 |
| first ota_ac point at tt (-40 C, 1.08 V), user time, median | 42.7 s of 9 runs | 36.7 s of 7 runs |
| `signoff sim signoff/krill.toml ota_ac --corner tt --samples 0 -j 1`, wall time | 167 s | 138 s |
| closed switches' share of R at code 27, worst | 0.160% | 0.154% |
| all six closed (code 0) | 0.40 to 0.58% | 0.38 to 0.56% |
| leakage across TRIM5's section at code 63, ff_hot, 105 C | 0.85% | 1.07% |

The point timings ran the deck of the first ota_ac point alone in one ngspice, old and new in turn, on a
machine shared with other jobs, so single runs scattered from 38 to 52 s (old) and 34 to 39 s (new). The
switch rows come from `signoff sim signoff/krill_headroom.toml trim_switch --corner ss_cold,ss_bcs,ff_hot
--samples 0` on commits 018b990 and 85d4b4f. The wider fingers take 4% less of R when closed and leak 26%
more when open, as if the kit's model gave them a slightly lower threshold. The leakage shows only hot at
the fast corner, where the trimmed UGF at code 55 reads 34.48 MHz against 34.47 MHz in CI.

On 85d4b4f we also ran the following, each against CI's figure on 52b99bb:
- `signoff run signoff/krill_core.toml -j 2`: SIGNOFF PASS, core_supply 0.374% at ss_cold, -40 C (0.38%).
- `signoff run signoff/krill_bias.toml -j 2 --only drc,lvs,pex,lef`: every check passed.
- `signoff run signoff/krill_headroom.toml -j 2`: SIGNOFF PASS. core_headroom reads 62.8 mV (62.8), the
  trimmed slow row 71.7 mV (71.7), the trimmed fast row 62.7 mV (62.7) and trim_switch_share 0.154% at
  ss_bcs, 105 C (0.160%).
- `signoff sim signoff/krill.toml trim --corner ss_cold --samples 0`: code 6, trimmed UGF 32.01 to
  34.02 MHz, window 104.4 mV, step 0.87% (32.01 MHz, 104.5 mV, 0.87%). At ff_hot it chose code 55 with
  32.54 to 34.48 MHz and a step of 0.78%, so the trimmed spread reads 1.077 (1.077).
- `signoff sim signoff/krill.toml supply --corner ss_cold --samples 0`: 0.355% at -40 C (0.36%).
- `signoff sim signoff/krill.toml model --corner tt --samples 0`: the shipped model is within 0.55% of
  the core current (0.54%). Its sets were not refitted, and the fresh fit now drifts from them by up to
  1.8% (the supply slope).

The two planted faults that change the ladder were written again from the new schematic script and
layout rows. Each applies to a clean copy, passes the core's DRC and LVS there, and still fails its row:
trim_bits_swapped finds no bracket at ss_cold and a step of 2.14% at tt, and model_resistor_type reads
29.59% at tt in the model row.

## Bank gate lines decoupled

The bank's outputs took the supply's ripple unfiltered above the core's loop bandwidth (Supply ripple at
the outputs). We first tried the cure as planned, with PBIAS and NREF each taken through a series resistor
into a bank-local line decoupled to its rail. The trials ran outside the project on the schematic bank
with the extracted core and start-up, in scratch decks by the method of the supply-rejection bench: every
output held at 0.6 V by its own source, 1 V of AC on the supply, EN on the supply through 1 kOhm, the
operating point set from the ramp's end and checked against it, ss_cold at -40 C. A second deck timed each
output from the EN edge to its last exit from 2% of its final value.

The resistor from PBIAS broke the start-up rows. The sources' capacitor charges through it out of PBIAS,
and that current enters the core's PBIAS node beside its diode MP2, which starves the core's mirror until
the capacitor is charged. Any capacitor behind PBIAS does this, because its whole charge passes through
PBIAS.

| sources' line | core within 2% after EN | sources at 1 MHz |
|---|---|---|
| PBIAS itself, no filter (schematic bank) | 1.63 us (drawn bank) | 89 %/V |
| 10 pF through 10 kOhm from PBIAS | 2.85 us | |
| 20 pF through 30 kOhm from PBIAS | 7.34 us | 44 %/V |

The sources now hang on a PMOS reference of the bank's own (MPRA and MPRB on PREF), fed by the sink unit
MKP from the filtered NMOS line, and MF is the only bank device left on PBIAS. Both capacitors then charge
from the bank's currents, and the core reached 2% after EN in 1.17 us in the same trial. Three details
came out of the trials:
- MKP on the unfiltered NREF left the sources at 79 %/V with 20 pF on PREF, because NREF's ripple went
  straight to PREF. On NGATE it gave 40 %/V, but MKP's gate-drain capacitance carried PREF's ripple back
  onto NGATE. With 30 kOhm and 10 pF on NGATE the sinks read 24.4 %/V, and 18.2 %/V once the cascode MKPC
  (gate on NF) was in. The cascode also took MKP's drain voltage out of the sources' low-frequency figure
  (24.7 down to 18.9 %/V at 1 kHz).
- With a wide cascode (104u/0.5u) and MPR as one diode the sources read +2.88% against the core at tt,
  close to bank_error's 3%. A narrower cascode (10u/1u) lowers MKP's drain, and the split reference (MPRB
  at PCAS) raises the reference's mean drain voltage. Together they brought the sources to +1.69%.
- A resistor of 10 or 20 kOhm between MPRA and the sources, with the same 30 pF, read 25.8 and 26.3 %/V
  against 25.4 %/V without it, while the sources settled 1.9 and 4.1 us later. Above 100 kHz the sources'
  ripple is set by their own gate-drain capacitance against CP and by their drains' capacitance to the
  supply (the well, and the gate line that follows the supply), so PREF has no series resistor.

The drawn bank then rippled more than its schematic. With MF among the sources' rounds, the same scratch
deck on the extracted bank read 47.2 %/V for the sources and 40.3 %/V for the tail at 1 MHz, against 25.4
and 25.3 %/V on the schematic. The extraction showed 60 to 75 fF between the long Metal3 tracks of PREF
and PBIAS and their neighbours ISRC0 and ISRC1, at the new 0.53 um pitch. A track that follows the supply
couples its ripple into an output beside it, and an output's track holds PREF or PBIAS away from the supply.
We put MPU first in the PMOS row, so that PREF's track lies beside EN, and drew MF as one device at the
row's start, so that the PBIAS and NF tracks end after 40 um.

| drawn bank, scratch deck at ss_cold, -40 C | sources | sinks | tail |
|---|---|---|---|
| first drawing | 47.2 %/V | 40.8 %/V | 40.3 %/V |
| PREF's track beside EN | 35.2 %/V | 38.7 %/V | 38.5 %/V |
| MF at the row's start (built) | 33.2 %/V | 30.5 %/V | 30.3 %/V |

A larger RN would help the sinks and the tail but not the sources, which set the worst group. With RN as
one rhigh segment of 0.5u/8u (about 28 kOhm cold) the tail read 19.8 %/V, the sources 32.9 %/V, and the
outputs settled 1.8 us later, so RN stays at 13.6 kOhm.

The supply-rejection bench now meets its row at every corner and temperature. Each cell gives 1 kHz,
100 kHz, 1 MHz and 10 MHz, in %/V.

| corner | temp (C) | sources | sinks | tail |
|---|---|---|---|---|
| tt | -40 | 11.3 / 18.1 / 32.3 / 111.2 | 6.9 / 11.8 / 27.6 / 21.2 | 6.9 / 11.7 / 27.5 / 16.6 |
| tt | 27 | 9.2 / 13.6 / 24.1 / 76.8 | 5.6 / 8.8 / 19.9 / 15.4 | 5.6 / 8.8 / 19.9 / 12.4 |
| tt | 105 | 7.8 / 10.6 / 18.1 / 52.3 | 4.7 / 6.8 / 14.4 / 11.3 | 4.7 / 6.8 / 14.4 / 9.3 |
| ss_cold | -40 | 16.2 / 23.1 / 32.4 / 131.2 | 11.2 / 16.1 / 30.5 / 24.4 | 11.2 / 16.1 / 30.3 / 18.9 |
| ss_cold | 27 | 13.1 / 17.6 / 24.4 / 89.8 | 9.0 / 12.3 / 22.5 / 18.0 | 9.0 / 12.3 / 22.4 / 14.4 |
| ss_cold | 105 | 11.2 / 14.1 / 18.7 / 61.0 | 7.7 / 9.9 / 16.9 / 13.6 | 7.7 / 9.9 / 16.8 / 11.4 |
| ff_hot | -40 | 8.7 / 14.7 / 32.2 / 94.5 | 4.8 / 9.2 / 25.6 / 18.8 | 4.8 / 9.1 / 25.6 / 15.2 |
| ff_hot | 27 | 7.0 / 10.9 / 23.8 / 65.6 | 3.8 / 6.7 / 18.2 / 13.5 | 3.8 / 6.7 / 18.1 / 11.1 |
| ff_hot | 105 | 6.0 / 8.4 / 17.5 / 44.6 | 3.2 / 5.0 / 12.8 / 9.7 | 3.2 / 5.0 / 12.8 / 8.1 |

psrr_1mhz reads 32.38 %/V at worst (ss_cold, -40 C, the sources), against 109.8 %/V before and at most
50 %/V, so it misses the aim of 30 %/V by 2.4 %/V there. At 1 kHz the sources are now the worst group (16.2 %/V
at ss_cold, -40 C, against the sinks' 11.2 %/V before), because they inherit the feeder's drain-voltage
error as the sinks always did. Integrated noise fell to 27.1 to 52.4 nA rms on ITAIL and 7.1 to 13.1 nA
rms on ISRC0 (37 to 70 and 8 to 14 nA rms before, in a run outside the project). These figures come
from `signoff sim signoff/krill.toml psrr --corner tt,ss_cold,ff_hot --samples 0 -j 2` on commit b34175c.

The outputs settle after the core, and READY after a count of 2.4 us came too early. In the scratch
decks on the extracted core, start-up and bank at ss_cold, -40 C, 1.08 V, where every line is slowest:

| event | core within 2% | sources | sinks and tail | READY after a count of 2.4 us |
|---|---|---|---|---|
| EN edge (ALIVE after 0.51 us) | 1.17 us | 5.36 us | 3.65 us | about 3.0 us |
| 1 us ramp, from SUPPLY_OK | 0.98 us | 5.10 us | 3.45 us | 3.03 us (top bench) |
| trim code 0 to 63 | 0.62 us | 2.95 us | 2.55 us | 2.40 us after the code |
| trim code 63 to 0 | 0.61 us | 2.42 us | 2.20 us | 2.40 us after the code |

Most of the sources' time is CP's slew, 29.7 pF over the VSG of PREF charged by MKP's 5.8 uA. With
the count of 2.4 us the top bench's outputs_settled row missed at every point it ran: 91.7% at tt and 100% at ss_cold
(-40 C, the sources still off when READY rises), and 4.2% at ff_hot (-40 C, 1.08 V). After the load from
code 0 to 63 the outputs stood 3.76% from their final values while READY was up at ss_cold, -40 C,
1.08 V. READY must wait at least 4.75 us after ALIVE from the EN edge (95 clocks of 50 ns) and 2.95 us
after a code (59 clocks). The controller's count was raised to 6 us for this (Outputs not settled at
READY), which leaves 1.25 us at the slowest point of these decks.

The other start-up rows hold with more margin than before, since the core's PBIAS carries two gates
instead of five. Each ran on commit b34175c at the corner where CI found it worst (`signoff sim
signoff/krill.toml BENCH --corner CORNER --samples 0 -j 2`), or in its configuration's own run:

| row | corner | now | before (CI, 52b99bb) |
|---|---|---|---|
| startup_enable | ss_cold | 1.17 us | 1.63 us |
| startup_ramp | ff_hot | 0.90 us | 1.51 us |
| brownout | ff_hot | 0.86 us | 1.47 us |
| macro_startup | every corner (`signoff run signoff/krill_bias.toml -j 2`) | 1.46 us at tt, 105 C, 1.08 V | 1.49 us |
| supply | ss_cold | 0.354% | 0.36% |
| ready_settled | tt, ss_cold, ff_hot | 0.081% | 0.003% |
| trim_settle | tt, ss_cold, ff_hot | 0.61 us | 0.92 us |
| trim_ready | tt, ss_cold, ff_hot | 0.00088% | 0.010% |
| power_down | tt, ss_cold, ff_hot | 0.774 uA at ff_hot, 105 C, 1.32 V | 0.78 uA |
| bank_error | tt | 1.69% (sinks 1.09%) | 1.99% |
| bank_mismatch | tt, 30 samples (`signoff run signoff/krill_bank.toml -j 2`) | 0.515% | 0.52% |
| compliance (stretch) | ss_cold | 5.83%, missed | 5.83% |
| supply_current | tt | 177.5 uA | 167.6 uA |

The ff_hot top bench ran on the working tree of b34175c before its schematic drawing was tidied, with the
same netlist. The mismatch row of krill.toml (30 samples of the bank bench) was not run here. The
client's UGF in the top bench fell from 33.56 to 33.15 MHz at tt and to 26.86 MHz at ss_cold, -40 C,
1.08 V (27.17 MHz in CI). This was not traced, and the ugf, trim and model rows were not rerun. A likely
cause is that NGATE is now held by CN at the client's frequencies, which ties the tail's gate-drain
capacitance to ground at the client's tail node.

The drawn bank is 353.2 by 80.7 um (367.5 by 81.2 um before), and its capacitors reach past its rows,
within the core's width below them. The macro is 365.7 by 189.3 um (378.0 by 189.8 um with the current
core). `signoff run signoff/krill_bank.toml -j 2` passed in 79 s and `signoff run signoff/krill_bias.toml
-j 2`, planted faults included, in 219 s. The ladder's planted faults and the macro's still apply to the
layout script (`patch -p1 --dry-run`). The layout script takes resistor segments in a MOS row and a
block's own finishing step, which draws the bank's MIMs.
## Outputs not settled at READY

The cause is in the section above: on the decoupled lines the sources take CP's slew, and a count of 2.4
us raised READY before they had settled. The count's size came from the top bench itself. Its cosimulation
decks from `signoff sim signoff/krill.toml top --samples 0` at `--corner ss_cold` and `--corner ff_hot` on
b34175c were rerun by hand with one addition, the last exit of each output from 2% of its final value,
counted from the start of the count (READY less 2.4 us) or from the code's arrival:

| point | sources from rest | sinks and tail from rest | slowest code change |
|---|---|---|---|
| ss_cold, -40 C, 1.08 V | 4.65 us | 2.94 us | 2.72 us (0 to 63) |
| ss_cold, -40 C, 1.32 V | 4.48 us | 2.84 us | 2.70 us (0 to 63) |
| ff_hot, -40 C, 1.08 V | 2.54 us | 1.95 us | 2.18 us (0 to 63) |

krill_ctrl now counts 6 us (120 clocks) of ALIVE and SUPPLY_OK before READY, and again after every load,
which leaves 1.35 us over the slowest source here (1.25 us in the scratch decks above). The top bench
spaces its loads 8 us apart to match.

## Client UGF lower on the decoupled bank

After the bank's gate lines were decoupled, the client's open-loop UGF at tt, 27 C, 1.2 V and the
untrimmed code read 33.15 MHz against 33.56 MHz before, with the tail current unchanged at 59.4 uA (trim
bench in the CI run of e9659e0), and the floor at ss_cold, -40 C, 1.08 V read 26.86 against 27.17 MHz.
Every row still holds, but the trim search now takes code 25 at tt, 4 at ss_cold and 53 at ff_hot instead
of 27, 6 and 55, because its target of 33.5 MHz was the untrimmed UGF at tt before. The cause of the shift
is not traced. The tail's gate now sits behind RN on a line held by CN, which changes the tail device's
impedance at the client's frequencies, and that is the first place to look. The rows
core_headroom_trimmed_slow and _fast still run at codes 6 and 55. Run by hand at the new codes (`signoff
sim signoff/krill_headroom.toml headroom --corner ss_cold --at trim_code=4` and `--corner ff_hot --at
trim_code=53`, at -40, 27 and 105 C, on 8a5fb5c), the core's margin read at least 65.9 mV (code 4, 105 C)
and 63.0 mV (code 53, -40 C). The fix is open: trace the shift, then set the trim target and the
headroom rows' codes from the circuit as it is.


## Bank capacitors and the kit's rules

Two DRC failures came up while the cmim plates were drawn over the bank. The cmim PCell insets its
TopMetal1 by 0.06 to 0.35 um depending on the capacitor's size, so two plates placed side by side failed
TopMetal1 spacing between their top plates. The plates of one line now have their top plates joined. A
Metal3 to TopMetal1 stack of one via left its Metal4 below the minimum area, so the stack gets a wider
Metal4 pad.
