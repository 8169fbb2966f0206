// Power-up sequencer and trim register that drive EN, TRIM, READY and FAULT of the Krill-Bias core.
module krill_ctrl (
    input  logic       clk,         // 20 MHz
    input  logic       rst_n,       // chip power-on reset
    input  logic       en_req,
    input  logic       alive,
    input  logic       supply_ok,
    input  logic       trim_load,   // fuse strobe
    input  logic [5:0] trim_code,   // fuse word, the offset from the untrimmed code
    output logic       en,
    output logic [5:0] trim,
    output logic       ready,
    output logic       fault
);

    // TIMINGS IN CLOCKS
    localparam int CLOCK_NS = 50;
    localparam int READY_CLOCKS = 6000 / CLOCK_NS;     // 120: ALIVE and SUPPLY_OK before READY, bank lines settled
    localparam int TIMEOUT_CLOCKS = 4000 / CLOCK_NS;   // 80: ALIVE after EN rises
    localparam int RETRY_CLOCKS = 5000 / CLOCK_NS;     // 100: attempt period before FAULT, EN low for 1 us
    localparam int SLOW_CLOCKS = 64000 / CLOCK_NS;     // 1280: attempt period once FAULT is up
    localparam int FAULT_MISSES = 3;

    localparam logic [5:0] UNTRIMMED = 6'd27;

    localparam int TIMER_BITS = $clog2(SLOW_CLOCKS);
    localparam int MISS_BITS = $clog2(FAULT_MISSES + 1);

    typedef enum logic [1:0] {
        IDLE,
        WAIT,   // EN high, waiting for ALIVE
        OFF,    // EN low between attempts
        RUN     // ALIVE seen, counting towards READY
    } state_t;

    // SYNCHRONISERS
    logic [1:0] en_req_sync, alive_sync, supply_ok_sync, trim_load_sync;
    logic trim_load_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_req_sync <= 2'b00;
            alive_sync <= 2'b00;
            supply_ok_sync <= 2'b00;
            trim_load_sync <= 2'b00;
            trim_load_last <= 1'b0;
        end else begin
            en_req_sync <= {en_req_sync[0], en_req};
            alive_sync <= {alive_sync[0], alive};
            supply_ok_sync <= {supply_ok_sync[0], supply_ok};
            trim_load_sync <= {trim_load_sync[0], trim_load};
            trim_load_last <= trim_load_sync[1];
        end
    end

    logic requested, alive_seen, supply_good, trim_loaded;
    assign requested = en_req_sync[1];
    assign alive_seen = alive_sync[1];
    assign supply_good = supply_ok_sync[1];
    assign trim_loaded = trim_load_sync[1] && !trim_load_last;

    // TRIM REGISTER
    // The fuse word needs no synchroniser of its own: it stands still from before the strobe rises until
    // long after the strobe's edge has passed the synchroniser, when the word is taken.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= UNTRIMMED;
        else if (trim_loaded)
            trim <= trim_code ^ UNTRIMMED;
    end

    // SEQUENCER
    state_t state;
    logic [TIMER_BITS-1:0] timer;   // clocks since EN rose, or in RUN of ALIVE and SUPPLY_OK since a load
    logic [MISS_BITS-1:0] misses;
    logic [TIMER_BITS-1:0] period_end;

    assign period_end = (misses == MISS_BITS'(FAULT_MISSES)) ? TIMER_BITS'(SLOW_CLOCKS - 1)
                                                             : TIMER_BITS'(RETRY_CLOCKS - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            misses <= '0;
            en <= 1'b0;
            ready <= 1'b0;
            fault <= 1'b0;
        end else if (!requested) begin
            state <= IDLE;
            timer <= '0;
            misses <= '0;
            en <= 1'b0;
            ready <= 1'b0;
            fault <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= WAIT;
                    timer <= '0;
                    en <= 1'b1;
                end

                WAIT:
                    if (alive_seen) begin
                        state <= RUN;
                        timer <= '0;
                        misses <= '0;
                        fault <= 1'b0;
                    end else if (timer == TIMER_BITS'(TIMEOUT_CLOCKS - 1)) begin
                        state <= OFF;
                        timer <= timer + 1'b1;
                        en <= 1'b0;
                        // A miss below the supply's good level is retried but never reported.
                        if (supply_good && misses != MISS_BITS'(FAULT_MISSES)) begin
                            misses <= misses + 1'b1;
                            fault <= (misses == MISS_BITS'(FAULT_MISSES - 1));
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end

                OFF:
                    if (timer == period_end) begin
                        state <= WAIT;
                        timer <= '0;
                        en <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                RUN:
                    if (!alive_seen) begin
                        state <= WAIT;
                        timer <= '0;
                        ready <= 1'b0;
                    end else if (!supply_good || trim_loaded) begin
                        timer <= '0;
                        ready <= 1'b0;
                    end else if (timer == TIMER_BITS'(READY_CLOCKS - 1)) begin
                        ready <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
