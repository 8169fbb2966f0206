// Port view of the Krill-Bias macro for a chip's netlist, without behaviour.

// layout/lef.tcl takes each pin's LEF class from these lines, so every port keeps a line and a direction
// of its own.
(* blackbox *)
module krill_bias (
    inout  VDD,
    inout  VSS,
    input  EN,
    input  TRIM0,
    input  TRIM1,
    input  TRIM2,
    input  TRIM3,
    input  TRIM4,
    input  TRIM5,
    output ALIVE,
    inout  ISRC0,
    inout  ISRC1,
    inout  ISRC2,
    inout  ISRC3,
    inout  ISNK0,
    inout  ISNK1,
    inout  ISNK2,
    inout  ITAIL,
    inout  PBIAS,
    inout  NBIAS
);
endmodule
