// Real-number model of krill_bias and its client OTA's transconductance.
module krill_bias_model #(
    // CORNER
    // Names the fitted set: tt, ss_cold or ff_hot. Left empty, it is read from +krill_corner=NAME.
    parameter string CORNER = "",

    // KIT AND DRAWING
    parameter real RSH_TYP = 260.0,         // ohm/sq, rppd typical
    parameter real UNIT_SQUARES = 8.365,    // trim unit, rppd 8.365u/1u
    parameter real UNIT_LSB = 32.0,         // LSB in one unit
    parameter real FIXED_LSB = 100.0,       // 3 units in series and 8 in parallel
    parameter int UNTRIMMED = 27,           // code of the untrimmed R
    parameter real TC1 = 170e-6,            // 1/K, res_rppd
    parameter real TC2 = 0.4e-6,            // 1/K^2, res_rppd
    parameter real C_LOAD = 1e-12,          // F, client's cap_cmim
    parameter real SOURCE_RATIO = 1.0,      // MS0..MS3 against the core's mirror unit
    parameter real SINK_RATIO = 1.0,        // MK0..MK2 against the reference's unit
    parameter real TAIL_RATIO = 6.0,        // MT0..MT5

    // ALIVE
    parameter real VDD_WORK = 1.08,         // V, lowest supply of every row; brownout counts from it
    parameter real ALIVE_RISE_NS = 1670.0,  // slowest settling from EN, startup_enable at ss_cold, CI run of 01b4725
    parameter real ALIVE_FALL_NS = 170.0    // slowest fall after EN low, tt at 105 C, extracted; no bench prints it
) (
    input  real  vdd,        // V
    input  real  temp_c,     // C
    input  logic en,
    input  logic [5:0] trim,
    output logic alive,
    output real  i_core,     // A, core M2 branch
    output real  i_src,      // A, each of ISRC0..3
    output real  i_snk,      // A, each of ISNK0..2
    output real  i_tail,     // A
    output real  gm_client,  // S
    output real  ugf_hz
);

    localparam real T0 = 300.15;            // K, 27 C
    localparam real PI = 3.14159265358979;

    // FITTED SET
    string corner;
    real i_ref;              // A, M2 branch at 27 C, 1.2 V, typical R at the untrimmed code
    real n_temp;             // exponent of T at 27 C
    real n_curve;            // rise of the exponent of T per unit of ln(T / 300.15 K)
    real r_exponent;         // core current goes as R^-r_exponent at 27 C
    real r_exponent_temp;    // 1/K, rise of r_exponent
    real supply_slope;       // 1/V, core current per volt about 1.2 V
    real k_gm;               // client gm times R at 27 C, 1.2 V, the untrimmed R
    real k_temp;             // 1/K, rise of gm times R
    real gm_exponent;        // client gm goes as R^-gm_exponent
    real k_supply;           // 1/V, client gm per volt about 1.2 V
    real c_parasitic;        // F, client output beside its cap_cmim, at 27 C and 1.2 V
    real c_temp;             // F/K
    real c_supply;           // F/V
    real rsh;                // ohm/sq, the corner's rppd
    real cap_scale;          // the corner's cap_cmim against typical

    // There is no default set, so a model run at an unnamed corner stops instead of reading typical.
    initial begin
        corner = CORNER;
        if (corner == "" && !$value$plusargs("krill_corner=%s", corner))
            $fatal(1, "krill_bias_model: no corner, give CORNER or +krill_corner=NAME");
        case (corner)
`include "krill_bias_params.svh"
            default: $fatal(1, "krill_bias_model: no fitted set for corner '%s'", corner);
        endcase
    end

    // RESISTOR AND CORE
    // Square law with mobility falling as T^-n: I = 2 (1 - 1/sqrt K)^2 / (mu Cox W/L R^2), so
    // I follows T^n / R^2. The core runs in moderate inversion, where the current goes as about R^-1.6
    // and the exponents of both R and T rise with temperature, so each has a temperature term. The fit
    // takes the exponent of R from the trim codes, and n and I_REF from temperature. The trim switches
    // are left out of R.
    real dt;
    real log_t;
    real r_t;
    real r_ref;
    real i_on;

    always_comb begin
        dt = temp_c - 27.0;
        log_t = $ln((temp_c + 273.15) / T0);
        r_t = rsh * UNIT_SQUARES / UNIT_LSB * (FIXED_LSB + real'(trim)) * (1.0 + TC1 * dt + TC2 * dt * dt);
        r_ref = RSH_TYP * UNIT_SQUARES / UNIT_LSB * (FIXED_LSB + real'(UNTRIMMED));
        i_on = i_ref * ((temp_c + 273.15) / T0) ** (n_temp + n_curve * log_t)
            * (r_ref / r_t) ** (r_exponent + r_exponent_temp * dt) * (1.0 + supply_slope * (vdd - 1.2));
    end

    // CLIENT
    // The pair's inversion level is set against M1's, so gm R rises with temperature as k(T).
    real k_t;
    real gm_on;
    real c_out;

    always_comb begin
        k_t = k_gm * (1.0 + k_temp * dt);
        gm_on = k_t * (1.0 + k_supply * (vdd - 1.2)) * (r_ref / r_t) ** gm_exponent / r_ref;
        c_out = C_LOAD * cap_scale + c_parasitic + c_temp * dt + c_supply * (vdd - 1.2);
    end

    // OUTPUTS
    // The currents are the core's only while ALIVE is high, and zero otherwise, so that nothing reads
    // a current below the supply range or before the core has settled.
    always_comb begin
        if (alive) begin
            i_core = i_on;
            gm_client = gm_on;
        end else begin
            i_core = 0.0;
            gm_client = 0.0;
        end
        i_src = SOURCE_RATIO * i_core;
        i_snk = SINK_RATIO * i_core;
        i_tail = TAIL_RATIO * i_core;
        ugf_hz = gm_client / (2.0 * PI * c_out);
    end

    // ALIVE
    // Each change of power starts a new epoch, so a rise pending from an earlier epoch is dropped.
    logic powered;
    int unsigned epoch;

    assign powered = en && vdd >= VDD_WORK;

    initial alive = 1'b0;

    always @(powered) begin
        epoch = epoch + 1;
        fork
            automatic int unsigned started = epoch;
            automatic logic rising = powered;
            begin
                if (rising) #(ALIVE_RISE_NS);
                else #(ALIVE_FALL_NS);
                if (epoch == started) alive = rising;
            end
        join_none
    end

endmodule
