// Self-checking bench of the krill_bias model, and its currents at the points of a file.
module krill_bias_tb;

    real vdd = 0.0;
    real temp_c = 27.0;
    logic en = 1'b0;
    logic [5:0] trim = 6'(dut.UNTRIMMED);
    logic alive;
    real i_core, i_src, i_snk, i_tail, gm_client, ugf_hz;
    int failures = 0;

    krill_bias_model dut (
        .vdd(vdd), .temp_c(temp_c), .en(en), .trim(trim), .alive(alive),
        .i_core(i_core), .i_src(i_src), .i_snk(i_snk), .i_tail(i_tail),
        .gm_client(gm_client), .ugf_hz(ugf_hz)
    );

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("model_tb: FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic check_off(input string what);
        check(!alive && i_core == 0.0 && i_src == 0.0 && i_snk == 0.0 && i_tail == 0.0
            && gm_client == 0.0 && ugf_hz == 0.0, what);
    endtask

    string points;
    int file;
    real point_temp, point_vdd;
    int point_code;
    real untrimmed_core, untrimmed_gm, untrimmed_ugf;

    initial begin
        // EN AND SUPPLY
        vdd = 1.2;
        #100;
        check_off("EN low leaves everything off");

        en = 1'b1;
        #(dut.ALIVE_RISE_NS - 10.0);
        check_off("ALIVE waits for the core to settle");
        #20;
        check(alive, "ALIVE high after the start-up delay");
        check(i_core > 0.0 && i_tail == dut.TAIL_RATIO * i_core && i_src == dut.SOURCE_RATIO * i_core
            && i_snk == dut.SINK_RATIO * i_core, "outputs in their ratios");
        check(ugf_hz > 0.0 && gm_client > 0.0, "client gm and UGF");

        // TRIM
        check(int'(trim) == dut.UNTRIMMED, "bench starts at the untrimmed code");
        untrimmed_core = i_core;
        untrimmed_gm = gm_client;
        untrimmed_ugf = ugf_hz;
        trim = 6'd63;
        #10;
        check(alive && i_core < untrimmed_core && gm_client < untrimmed_gm && ugf_hz < untrimmed_ugf,
            "highest code lowers the currents");
        trim = 6'd0;
        #10;
        check(alive && i_core > untrimmed_core && gm_client > untrimmed_gm && ugf_hz > untrimmed_ugf,
            "lowest code raises the currents");
        trim = 6'(dut.UNTRIMMED);
        #10;
        check(i_core == untrimmed_core && gm_client == untrimmed_gm, "untrimmed code restores the currents");

        vdd = 1.0;
        #(dut.ALIVE_FALL_NS + 10.0);
        check_off("supply below the working voltage");

        // A supply that returns before the delay ends must still wait the whole delay.
        vdd = 1.2;
        #(dut.ALIVE_RISE_NS / 2.0);
        vdd = 1.0;
        #(dut.ALIVE_FALL_NS + 10.0);
        vdd = 1.2;
        #(dut.ALIVE_RISE_NS - 10.0);
        check_off("ALIVE restarts its delay after a dip");
        #20;
        check(alive, "ALIVE high after a dip");

        en = 1'b0;
        #(dut.ALIVE_FALL_NS + 10.0);
        check_off("EN low after running");
        en = 1'b1;
        #(dut.ALIVE_RISE_NS + 10.0);

        // POINTS
        if ($value$plusargs("points=%s", points)) begin
            file = $fopen(points, "r");
            if (file == 0) begin
                failures++;
                $display("model_tb: FAIL cannot open %s", points);
            end else begin
                while ($fscanf(file, "%f %f %d\n", point_temp, point_vdd, point_code) == 3) begin
                    temp_c = point_temp;
                    vdd = point_vdd;
                    trim = point_code[5:0];
                    #10;
                    $display("point %g %g %0d %.9e %.9e %.9e %.9e %.9e %.9e", temp_c, vdd, trim, i_core,
                        i_src, i_snk, i_tail, gm_client, ugf_hz);
                end
                $fclose(file);
            end
        end

        // FITTED SET
        $display("set %s %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", dut.corner,
            dut.i_ref, dut.n_temp, dut.n_curve, dut.r_exponent, dut.r_exponent_temp, dut.supply_slope, dut.k_gm,
            dut.k_temp, dut.gm_exponent, dut.k_supply, dut.c_parasitic, dut.c_temp, dut.c_supply, dut.rsh,
            dut.cap_scale);

        $display("model_failures = %0d", failures);
        $finish;
    end

endmodule
