// Co-simulation shell of krill_ctrl with one input and one output vector.
`timescale 1ns/1ps

module krill_ctrl_cosim (
    input  logic [11:0] inputs,   // clk, rst_n, en_req, alive, supply_ok, trim_load, trim_code[5:0]
    output logic [8:0]  outputs   // en, ready, fault, trim[5:0]
);
    krill_ctrl ctrl (
        .clk       (inputs[11]),
        .rst_n     (inputs[10]),
        .en_req    (inputs[9]),
        .alive     (inputs[8]),
        .supply_ok (inputs[7]),
        .trim_load (inputs[6]),
        .trim_code (inputs[5:0]),
        .en        (outputs[8]),
        .ready     (outputs[7]),
        .fault     (outputs[6]),
        .trim      (outputs[5:0])
    );
endmodule
