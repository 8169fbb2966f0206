// Chip-side top of the controller and the macro, linked by the abstract check.
module abstract_top (
    input  clk,
    input  rst_n,
    input  en_req,
    input  supply_ok,
    input  trim_load,
    input  [5:0] trim_code,
    output ready,
    output fault,
    inout  VDD,
    inout  VSS,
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

    wire alive;
    wire en;
    wire [5:0] trim;

    krill_ctrl controller (
        .clk(clk),
        .rst_n(rst_n),
        .en_req(en_req),
        .alive(alive),
        .supply_ok(supply_ok),
        .trim_load(trim_load),
        .trim_code(trim_code),
        .en(en),
        .trim(trim),
        .ready(ready),
        .fault(fault)
    );

    krill_bias bias (
        .VDD(VDD),
        .VSS(VSS),
        .EN(en),
        .TRIM0(trim[0]),
        .TRIM1(trim[1]),
        .TRIM2(trim[2]),
        .TRIM3(trim[3]),
        .TRIM4(trim[4]),
        .TRIM5(trim[5]),
        .ALIVE(alive),
        .ISRC0(ISRC0),
        .ISRC1(ISRC1),
        .ISRC2(ISRC2),
        .ISRC3(ISRC3),
        .ISNK0(ISNK0),
        .ISNK1(ISNK1),
        .ISNK2(ISNK2),
        .ITAIL(ITAIL),
        .PBIAS(PBIAS),
        .NBIAS(NBIAS)
    );

endmodule
