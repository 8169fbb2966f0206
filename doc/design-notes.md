# Design notes

Each design failure met while building, with its cause and its fix.

## Operating point of a ramped supply

A supply source written as `pwl(0 0 ...)` alone makes `.op` and `dc` solve at the PWL's value at t = 0,
which is zero, so an operating point taken that way agrees with a core that never started. Every bench gives
its supply `dc {vdd}` beside the PWL (or takes the point from a one-point `dc` sweep of the supply). The
transient still starts from the PWL's zero.
