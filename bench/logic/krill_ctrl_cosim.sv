// Co-simulation shell of krill_ctrl with one input and one output vector, and the chip's 20 MHz clock.
`timescale 1ns/1ps

module krill_ctrl_cosim (
    input  logic [10:0] inputs,   // rst_n, en_req, alive, supply_ok, trim_load, trim_code[5:0]
    output logic [8:0]  outputs   // en, ready, fault, trim[5:0]
);

    // CLOCK
    // The clock runs here and not in the deck, because ngspice would take several time steps at each of
    // its edges, which cost more than half of the run, while no analog node sees the clock.
    logic clk = 1'b0;

    always #25 clk = ~clk;

    krill_ctrl ctrl (
        .clk       (clk),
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
