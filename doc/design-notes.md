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
as a list index, so device margins are written one line a device.

## Core current followed the supply

The first core (M1 3u/2u, PMOS mirror 10u/2u, no cascode) moved 7.6 to 11.7% from 1.08 to 1.32 V in the
supply bench at every corner, against the 4% row and the 2% band that the 1 ms start-up ramp needs. The
kit's lv NMOS has an Early voltage of only 2 to 4 V at any length from 0.35 to 8 um at gm/ID 11 to 15, and
M2's drain follows PBIAS, which follows the supply. Longer devices reached 7.9%, and split-length composites
gain about 2x. A cascode diode stacked on M1 reached 1.8 to 3.1% but left no headroom at ss and 105 C,
because two NMOS gate-source voltages do not fit in one branch at 1.08 V. The cascode over M2 therefore takes
its gate from a low-voltage bias branch.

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
temperatures (signoff sim of the top bench).

## Bank sinks follow their drain voltage

At gm/ID 16 the lv NMOS current rises 20 to 30% per volt of drain voltage at any length up to 10 um, so the
simple sinks miss the 5% compliance stretch row (worst 27.4% at ff_hot, -40 C). A cascode does not fit the
0.25 V floor or the tail's 0.15 V budget, so the row stays unmet and L = 4 um is kept for matching. The NMOS
reference diode sits at 0.26 V at tt (0.29 V at ss, 105 C), not the 0.5 V that the plan assumed, which
leaves the diode and the tail only about 0.04 V apart. The tail's slope also moves the client's UGF with the
input common mode, which follows the supply through the window's centre.

## OTA common-mode window

A fixed 0.25 V tail floor left only about 40 mV of half-width at ss, 105 C, 1.08 V. The window's lower edge
is now found from the tail's own current (where its d ln I/dV reaches twice its smallest value), which gives
64 mV there. In a follower the output PMOS limits the top of the window at about VDD - 0.18 V, ahead of the
diode-side input device at about VDD - 0.10 V, so the bench checks both.

## Loop break in the AC bench

A large L and C in the feedback path hold INN near zero for seconds of simulated time during the supply
ramp. The bench keeps them at 1 nH and 1 fF for the transient and raises them with `alter` before the AC run.

## Schematic symbols keep their pins

Once a symbol exists, xschem takes the subcircuit's ports from the symbol and exits with code 10 when the
schematic has pins that the symbol lacks, so a new EN pin on the bank went missing from its netlist. The
old symbol is removed before `make symbols` makes a new one, and the Makefile fails on xschem's exit code.
