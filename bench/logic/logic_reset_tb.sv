// Reset test of krill_ctrl: every output known once reset is asserted, whatever the inputs.
`timescale 1ns / 1ps

module logic_reset_tb;

    logic clk, rst_n, en_req, alive, supply_ok, trim_load;
    logic [5:0] trim_code;
    logic en, ready, fault;
    logic [5:0] trim;
    int unknowns = 0;
    int samples = 0;

    krill_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en_req(en_req), .alive(alive), .supply_ok(supply_ok),
        .trim_load(trim_load), .trim_code(trim_code), .en(en), .trim(trim), .ready(ready), .fault(fault));

    task automatic sample(string point);
        logic [8:0] outputs;
        string name;
        outputs = {en, ready, fault, trim};
        samples++;
        for (int i = 0; i < 9; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknowns++;
                if (i >= 6)
                    name = i == 8 ? "en" : i == 7 ? "ready" : "fault";
                else
                    name = $sformatf("trim[%0d]", i);
                $display("UNKNOWN %s is %b %s", name, outputs[i], point);
            end
    endtask

    task automatic clocks(int count);
        repeat (count) begin
            #25 clk = 1'b1;
            #25 clk = 1'b0;
        end
    endtask

    task automatic drive(logic level);
        en_req = level;
        alive = level;
        supply_ok = level;
        trim_load = level;
        trim_code = {6{level}};
    endtask

    initial begin
        // Everything unknown, then reset without a clock
        #10 rst_n = 1'b0;
        #5 sample("in reset, no clock, inputs unknown");

        clk = 1'b0;
        clocks(5);
        sample("in reset, clocked, inputs unknown");

        drive(1'b1);
        clocks(3);
        sample("in reset, inputs high");

        drive(1'b0);
        clocks(3);
        sample("in reset, inputs low");

        // Released with the inputs driven
        drive(1'b1);
        #7 rst_n = 1'b1;
        clocks(1);
        sample("1 clock after reset, inputs high");
        clocks(2);
        sample("3 clocks after reset, inputs high");
        clocks(100);
        sample("103 clocks after reset, inputs high");
        supply_ok = 1'b0;
        clocks(10);
        sample("10 clocks after SUPPLY_OK fell");
        alive = 1'b0;
        clocks(200);
        sample("200 clocks after ALIVE fell");

        // Reset again mid-sequence with the inputs lost
        en_req = 1'bx;
        alive = 1'bz;
        supply_ok = 1'bx;
        trim_load = 1'bx;
        trim_code = 'x;
        #7 rst_n = 1'b0;
        #5 sample("reset again, inputs unknown");
        clocks(3);
        sample("reset again, clocked, inputs unknown");

        if (samples != 11) begin
            $display("reset test stopped after %0d of 11 samples", samples);
            $finish;
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
