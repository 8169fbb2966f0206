// Co-simulation shell of krill_ctrl with one input and one output vector.
`timescale 1ns/1ps

module krill_ctrl_cosim (
    input  logic [4:0] inputs,   // clk, rst_n, en_req, alive, supply_ok
    output logic [2:0] outputs   // en, ready, fault
);
    krill_ctrl ctrl (
        .clk       (inputs[4]),
        .rst_n     (inputs[3]),
        .en_req    (inputs[2]),
        .alive     (inputs[1]),
        .supply_ok (inputs[0]),
        .en        (outputs[2]),
        .ready     (outputs[1]),
        .fault     (outputs[0])
    );
endmodule
