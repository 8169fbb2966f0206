// Self-checking bench of krill_ctrl around the real-number model of the IP.
module logic_tb;

    // TIMING RULES IN NS
    localparam real READY_NS = 6000.0;
    localparam real TIMEOUT_NS = 4000.0;
    localparam real RETRY_GAP_NS = 1000.0;     // EN low after a miss before FAULT
    localparam real SLOW_GAP_NS = 60000.0;     // EN low after a miss once FAULT is up: 64 us period
    localparam real LATENCY_NS = 250.0;        // two synchroniser flops, the output flop and a clock of phase
    localparam real EDGE_NS = 30.0;            // timer edges land on clock edges
    localparam logic [5:0] UNTRIMMED = 6'd27;

    // BENCH STIMULI
    // Supply-good at 1.00 V rising and 0.97 V falling, power-on reset released at 0.60 V and
    // asserted below 0.50 V: stand-ins for the chip's supply monitor and power-on reset.
    localparam real SUPPLY_OK_RISE = 1.00;
    localparam real SUPPLY_OK_FALL = 0.97;
    localparam real POR_RISE = 0.60;
    localparam real POR_FALL = 0.50;

    // The model raises ALIVE at the core's working voltage. The transistors raise it far earlier, at
    // 0.1 to 0.5 V on a 1 ms ramp, and hold it through short dips, so a second copy of the model
    // with its ALIVE from 0.5 V stands for them in the cases that need ALIVE ahead of SUPPLY_OK.
    localparam real EARLY_ALIVE_V = 0.5;

    real vdd = 0.0;
    real temp_c = 27.0;
    logic clk = 1'b0;
    logic por_n = 1'b0;
    logic forced_reset = 1'b0;
    logic supply_ok = 1'b0;
    logic en_req = 1'b0;
    logic hold_alive_low = 1'b0;
    logic early_alive = 1'b0;
    logic trim_load = 1'b0;
    logic [5:0] trim_code = '0;

    logic rst_n, model_alive, early_model_alive, alive, en, ready, fault;
    logic [5:0] trim;

    always #25ns clk = ~clk;

    assign rst_n = por_n && !forced_reset;
    assign alive = (early_alive ? early_model_alive : model_alive) && !hold_alive_low;

    krill_bias_model #(.CORNER("tt")) model (
        .vdd(vdd), .temp_c(temp_c), .en(en), .trim(trim), .alive(model_alive), .i_core(), .i_src(),
        .i_snk(), .i_tail(), .gm_client(), .ugf_hz());

    krill_bias_model #(.CORNER("tt"), .VDD_WORK(EARLY_ALIVE_V)) early_model (
        .vdd(vdd), .temp_c(temp_c), .en(en), .trim(trim), .alive(early_model_alive), .i_core(), .i_src(),
        .i_snk(), .i_tail(), .gm_client(), .ugf_hz());

    krill_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en_req(en_req), .alive(alive), .supply_ok(supply_ok),
        .trim_load(trim_load), .trim_code(trim_code), .en(en), .trim(trim), .ready(ready), .fault(fault));

    // FAILURES
    int failures = 0;
    string case_name = "start";

    function automatic void fail(string message);
        failures++;
        $display("FAIL %0.3f us [%s] %s", $realtime / 1000.0, case_name, message);
    endfunction

    function automatic void expect_true(logic condition, string message);
        if (condition !== 1'b1)
            fail(message);
    endfunction

    // SUPPLY
    task automatic set_vdd(real volts);
        vdd = volts;
        if (vdd >= SUPPLY_OK_RISE)
            supply_ok = 1'b1;
        else if (vdd < SUPPLY_OK_FALL)
            supply_ok = 1'b0;
        if (vdd >= POR_RISE)
            por_n = 1'b1;
        else if (vdd < POR_FALL)
            por_n = 1'b0;
    endtask

    task automatic ramp(real volts, real duration_ns);
        int steps = int'(duration_ns / 10.0);
        real start = vdd;
        for (int i = 1; i <= steps; i++) begin
            #10ns;
            set_vdd(start + (volts - start) * i / steps);
        end
    endtask

    // Every case starts from a dead supply, off a clock edge.
    task automatic power_off(string name);
        case_name = name;
        en_req = 1'b0;
        hold_alive_low = 1'b0;
        early_alive = 1'b0;
        trim_load = 1'b0;
        set_vdd(0.0);
        #5000ns;
        @(posedge clk);
        #13ns;
    endtask

    // MONITOR
    logic all_high;
    assign all_high = rst_n && en_req && alive && supply_ok;

    real t_all_high = 0.0, t_drop = 0.0;
    real t_en_rise = 0.0, t_en_fall = 0.0, t_alive_rise = -1.0e9, t_alive_fall = -1.0e9;
    real t_req_rise = 0.0, t_req_fall = 0.0, t_reset_end = 0.0, t_fault_event = 0.0;
    real t_load = -1.0e9;
    logic [5:0] trim_expected = UNTRIMMED;
    int misses = 0;            // consecutive misses with SUPPLY_OK high, as the bench counts them
    logic last_fall_missed = 1'b0;
    int ready_rises = 0, fault_rises = 0, slow_retries = 0;
    logic ready_flagged = 1'b0, en_flagged = 1'b0, fault_flagged = 1'b0, reset_flagged = 1'b0;
    logic trim_flagged = 1'b0;

    always @(posedge all_high) t_all_high = $realtime;
    always @(negedge all_high) t_drop = $realtime;
    always @(posedge en_req) t_req_rise = $realtime;
    always @(posedge rst_n) t_reset_end = $realtime;
    always @(posedge ready) ready_rises++;
    always @(posedge fault) fault_rises++;

    always @(negedge en_req) begin
        t_req_fall = $realtime;
        set_misses(0);
    end

    always @(negedge rst_n) begin
        set_misses(0);
        trim_expected = UNTRIMMED;
    end

    // A load takes the fuse word as the offset from the untrimmed code.
    always @(posedge trim_load) begin
        t_load = $realtime;
        trim_expected = trim_code ^ UNTRIMMED;
    end

    always @(posedge alive) begin
        t_alive_rise = $realtime;
        set_misses(0);
    end

    always @(negedge alive)
        if (en) t_alive_fall = $realtime;

    function automatic void set_misses(int count);
        if ((count >= 3) != (misses >= 3))
            t_fault_event = $realtime;
        misses = count;
    endfunction

    // EN rises only on request, at once or after the gap of its last miss.
    always @(posedge en) begin
        real gap, expected;
        gap = $realtime - t_en_fall;
        t_en_rise = $realtime;
        if (!en_req || !rst_n)
            fail("EN rose without EN_REQ");
        else if (last_fall_missed && t_req_rise < t_en_fall && t_reset_end < t_en_fall) begin
            expected = misses >= 3 ? SLOW_GAP_NS : RETRY_GAP_NS;
            if (gap < expected - EDGE_NS || gap > expected + EDGE_NS)
                fail($sformatf("EN low for %0.3f us after a miss, %0.3f us expected", gap / 1000.0,
                               expected / 1000.0));
            if (misses >= 3)
                slow_retries++;
        end else if ($realtime - t_req_rise > LATENCY_NS && $realtime - t_reset_end > LATENCY_NS
                     && $realtime - t_en_fall > LATENCY_NS)
            fail("EN rose late after EN_REQ");
        last_fall_missed = 1'b0;
    end

    // EN falls with the request withdrawn, or on a miss 4 us after it rose or ALIVE was lost.
    always @(negedge en) begin
        real waited;
        waited = $realtime - (t_alive_fall > t_en_rise ? t_alive_fall : t_en_rise);
        t_en_fall = $realtime;
        if (!rst_n || $realtime - t_req_fall < LATENCY_NS)
            last_fall_missed = 1'b0;
        else begin
            last_fall_missed = 1'b1;
            if (alive || (t_alive_rise > $realtime - waited && t_alive_rise < $realtime - LATENCY_NS))
                fail("EN fell while ALIVE was present");
            else if (waited < TIMEOUT_NS - EDGE_NS || waited > TIMEOUT_NS + LATENCY_NS)
                fail($sformatf("miss after %0.3f us without ALIVE, 4 us expected", waited / 1000.0));
            if (supply_ok)
                set_misses(misses < 3 ? misses + 1 : 3);
        end
    end

    always @(negedge clk) begin
        real now, count_start;
        now = $realtime;

        if (!rst_n) begin
            if (((en || ready || fault) !== 1'b0 || trim !== UNTRIMMED) && !reset_flagged) begin
                fail($sformatf("EN, READY, FAULT read %b%b%b and trim %0d in reset, 000 and 27 expected", en,
                               ready, fault, trim));
                reset_flagged = 1'b1;
            end
        end else
            reset_flagged = 1'b0;

        // trim holds the last load, or the untrimmed code since reset.
        if (rst_n && trim !== trim_expected && now - t_load > LATENCY_NS) begin
            if (!trim_flagged) fail($sformatf("trim reads %0d, %0d expected", trim, trim_expected));
            trim_flagged = 1'b1;
        end else
            trim_flagged = 1'b0;

        // READY follows 6 us of ALIVE and SUPPLY_OK since the last load, and drops with either or on a load.
        count_start = t_load > t_all_high ? t_load : t_all_high;
        if (ready && !all_high && now - t_drop > LATENCY_NS) begin
            if (!ready_flagged) fail("READY still high after ALIVE, SUPPLY_OK, EN_REQ or reset fell");
            ready_flagged = 1'b1;
        end else if (ready && now - t_load > LATENCY_NS && now - t_load < READY_NS) begin
            if (!ready_flagged) fail($sformatf("READY high %0.3f us after a load", (now - t_load) / 1000.0));
            ready_flagged = 1'b1;
        end else if (ready && all_high && now - t_all_high < READY_NS) begin
            if (!ready_flagged)
                fail($sformatf("READY after %0.3f us of ALIVE and SUPPLY_OK", (now - t_all_high) / 1000.0));
            ready_flagged = 1'b1;
        end else if (!ready && all_high && now - count_start > READY_NS + LATENCY_NS) begin
            if (!ready_flagged) fail("READY missing after 6 us of ALIVE and SUPPLY_OK since the last load");
            ready_flagged = 1'b1;
        end else
            ready_flagged = 1'b0;

        // EN stays with the request, and no attempt outlasts its timeout.
        if (en && !en_req && now - t_req_fall > LATENCY_NS) begin
            if (!en_flagged) fail("EN still high after EN_REQ fell");
            en_flagged = 1'b1;
        end else if (en && !alive && rst_n
                     && now - (t_alive_fall > t_en_rise ? t_alive_fall : t_en_rise) > TIMEOUT_NS + LATENCY_NS) begin
            if (!en_flagged) fail("EN still high 4 us without ALIVE");
            en_flagged = 1'b1;
        end else if (!en && en_req && rst_n && now - t_req_rise > LATENCY_NS && now - t_reset_end > LATENCY_NS
                     && now - t_en_fall > (last_fall_missed ? (misses >= 3 ? SLOW_GAP_NS : RETRY_GAP_NS) : 0.0)
                                          + LATENCY_NS) begin
            if (!en_flagged) fail("EN not raised again");
            en_flagged = 1'b1;
        end else
            en_flagged = 1'b0;

        // FAULT from the third miss with SUPPLY_OK high to the first ALIVE.
        if (rst_n && fault !== (misses >= 3) && now - t_fault_event > LATENCY_NS) begin
            if (!fault_flagged) fail($sformatf("FAULT is %b after %0d misses", fault, misses));
            fault_flagged = 1'b1;
        end else
            fault_flagged = 1'b0;
    end

    // CASES
    // A bench that waits for an edge that never comes stops here, as a failure.
    initial begin
        #10ms;
        fail("the cases did not finish within 10 ms");
        $display("failures = %0d", failures);
        $finish;
    end

    task automatic expect_running(string when);
        expect_true(en && ready && !fault, $sformatf("EN, READY, FAULT read %b%b%b %s, 110 expected", en, ready,
                                                     fault, when));
    endtask

    task automatic expect_trim(logic [5:0] expected, string when);
        expect_true(trim === expected, $sformatf("trim reads %0d %s, %0d expected", trim, when, expected));
    endtask

    // The strobe rises 100 ns after the word and lasts 200 ns, and the word stays until the next load.
    task automatic load_trim(logic [5:0] word);
        trim_code = word;
        #100ns;
        trim_load = 1'b1;
        #200ns;
        trim_load = 1'b0;
    endtask

    // READY drops within 300 ns of the strobe and returns 6 us after it, with the new code.
    // The synchronisers put its return 6.1 to 6.15 us after the strobe.
    task automatic expect_reload(logic [5:0] expected, string word);
        int ready_before;
        ready_before = ready_rises;
        #100ns;
        expect_true(!ready, $sformatf("READY still high 300 ns after loading %s", word));
        expect_trim(expected, $sformatf("after loading %s", word));
        #5650ns;
        expect_true(!ready && ready_rises == ready_before,
                    $sformatf("READY high 5.95 us after loading %s", word));
        #400ns;
        expect_true(ready && ready_rises == ready_before + 1,
                    $sformatf("READY did not rise again by 6.35 us after loading %s", word));
    endtask

    initial begin
        int ready_before, fault_before, slow_before;
        real dips[4];

        // 1 us supply ramp
        power_off("ramp_1us");
        en_req = 1'b1;
        ramp(1.2, 1000.0);
        #10us;
        expect_running("10 us after a 1 us ramp");

        // 1 ms supply ramp, with ALIVE from the model and from 0.5 V
        power_off("ramp_1ms");
        en_req = 1'b1;
        ramp(1.2, 1.0e6);
        #20us;
        expect_running("20 us after a 1 ms ramp");

        power_off("ramp_1ms_early_alive");
        early_alive = 1'b1;
        en_req = 1'b1;
        fault_before = fault_rises;
        ramp(1.2, 1.0e6);
        #20us;
        expect_running("20 us after a 1 ms ramp");
        expect_true(fault_rises == fault_before, "FAULT rose on a 1 ms ramp with ALIVE from 0.5 V");

        // ALIVE held low for 1 ms
        power_off("alive_held_low");
        ramp(1.2, 1000.0);
        #5us;
        hold_alive_low = 1'b1;
        fault_before = fault_rises;
        slow_before = slow_retries;
        en_req = 1'b1;
        #1ms;
        expect_true(fault_rises == fault_before + 1 && fault, "FAULT not raised once and held with ALIVE held low");
        expect_true(slow_retries - slow_before >= 14, $sformatf("%0d retries at the 64 us period in 1 ms, 14 expected",
                                                                slow_retries - slow_before));
        hold_alive_low = 1'b0;
        #75us;
        expect_running("75 us after ALIVE was let through");

        // EN_REQ withdrawn with FAULT up
        hold_alive_low = 1'b1;
        en_req = 1'b0;
        #2us;
        en_req = 1'b1;
        #20us;
        expect_true(fault, "FAULT not raised after three misses");
        en_req = 1'b0;
        #2us;
        expect_true(!en && !ready && !fault, "outputs not low with EN_REQ low");
        hold_alive_low = 1'b0;
        en_req = 1'b1;
        #10us;
        expect_running("10 us after EN_REQ returned");

        // Brownouts to 0.7 and 0 V, then to 0.95 and 0.7 V with ALIVE from 0.5 V riding through
        dips = '{0.7, 0.0, 0.95, 0.7};
        foreach (dips[i]) begin
            if (i == 0 || i == 2) begin
                power_off(i == 0 ? "brownout" : "brownout_early_alive");
                early_alive = i == 2;
                en_req = 1'b1;
                ramp(1.2, 1000.0);
                #10us;
            end
            ready_before = ready_rises;
            ramp(dips[i], 1000.0);
            #5us;
            expect_true(!ready, $sformatf("READY high in a dip to %0.2f V", dips[i]));
            ramp(1.2, 1000.0);
            #15us;
            expect_running($sformatf("15 us after a dip to %0.2f V", dips[i]));
            expect_true(ready_rises == ready_before + 1,
                        $sformatf("READY did not restart after a dip to %0.2f V", dips[i]));
        end

        // EN_REQ toggled while counting
        power_off("en_req_toggle");
        ramp(1.2, 1000.0);
        #5us;
        en_req = 1'b1;
        @(posedge alive);
        #1000ns;
        en_req = 1'b0;
        #1000ns;
        expect_true(!en && !ready && !fault, "outputs not low with EN_REQ low");
        en_req = 1'b1;
        @(posedge alive);
        #1200ns;
        en_req = 1'b0;
        #300ns;
        en_req = 1'b1;
        #10us;
        expect_running("10 us after EN_REQ returned");

        // Reset in the middle of a count
        power_off("reset_in_count");
        ramp(1.2, 1000.0);
        #5us;
        en_req = 1'b1;
        @(posedge alive);
        #1200ns;
        forced_reset = 1'b1;
        #500ns;
        expect_true(!en && !ready && !fault, "outputs not low in reset");
        forced_reset = 1'b0;
        #10us;
        expect_running("10 us after the reset");

        // Loads while READY stands: to the top of the range, to the bottom, and below the untrimmed code
        power_off("trim_load_ready");
        en_req = 1'b1;
        ramp(1.2, 1000.0);
        #10us;
        expect_running("10 us after a 1 us ramp");
        expect_trim(6'd27, "after reset");
        load_trim(6'd36);
        expect_reload(6'd63, "36");
        load_trim(6'd27);
        expect_reload(6'd0, "27");
        load_trim(6'd1);
        expect_reload(6'd26, "1");
        #5us;
        expect_running("5 us after the last load");

        // A load in the middle of the first count
        power_off("trim_load_in_count");
        ramp(1.2, 1000.0);
        #5us;
        en_req = 1'b1;
        @(posedge alive);
        #1200ns;
        load_trim(6'd63);
        expect_reload(6'd36, "63 1.5 us after ALIVE");

        // A blank fuse word keeps the untrimmed code
        power_off("trim_blank");
        en_req = 1'b1;
        ramp(1.2, 1000.0);
        #10us;
        load_trim(6'd0);
        expect_reload(6'd27, "a blank word");

        // trim kept with EN_REQ low and loaded there, restored only by reset
        power_off("trim_kept");
        en_req = 1'b1;
        ramp(1.2, 1000.0);
        #10us;
        load_trim(6'd3);
        expect_reload(6'd24, "3");
        en_req = 1'b0;
        #2us;
        expect_true(!en && !ready && !fault, "outputs not low with EN_REQ low");
        expect_trim(6'd24, "2 us after EN_REQ fell");
        load_trim(6'd2);
        #1us;
        expect_trim(6'd25, "after loading 2 with EN_REQ low");
        en_req = 1'b1;
        #10us;
        expect_running("10 us after EN_REQ returned");
        expect_trim(6'd25, "10 us after EN_REQ returned");
        forced_reset = 1'b1;
        #500ns;
        expect_trim(6'd27, "in reset");
        forced_reset = 1'b0;
        #10us;
        expect_running("10 us after the reset");
        expect_trim(6'd27, "10 us after the reset");

        case_name = "end";
        expect_true(ready_rises == 24, $sformatf("READY rose %0d times, 24 expected", ready_rises));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
