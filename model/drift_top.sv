// =============================================================================
// drift_top.sv  dark drift of a released node over 100 ms
// =============================================================================

`timescale 1ns / 1ps

module drift_top;

    localparam real DRIFT_NS = 100.0e6;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [1:0] row = 2'd0;

    logic       en, clamp, sample, bot, ecl, lift, valid;
    logic [3:0] sel, rstn, rsts, hold;
    real        vout_film, vout_own;

    seq sequencer (
        .clk, .rst_n, .start, .row, .en, .sel, .rstn, .rsts, .hold,
        .clamp, .sample, .bot, .ecl, .lift, .valid
    );

    // The same node with and without the film's dark current
    column_model film (
        .en, .clamp, .sample, .bot, .ecl, .lift, .sel, .rstn, .rsts, .hold, .vout(vout_film)
    );

    column_model #(.FILM_DARK(1'b0)) own (
        .en, .clamp, .sample, .bot, .ecl, .lift, .sel, .rstn, .rsts, .hold, .vout(vout_own)
    );

    // 20 MHz while the read runs; stopped for the integration
    always begin
        #25;
        if (clock_on) clk = ~clk;
    end

    real own_start, film_start, own_drift, film_drift;

    initial begin
        #120 rst_n = 1'b1;

        // One read of row 0 leaves its node at the release level. Hold ends
        // 17 cycles after valid falls.
        #380 start = 1'b1;
        #100 start = 1'b0;
        @(negedge valid);
        #2000 clock_on = 1'b0;

        own_start  = own.node(0);
        film_start = film.node(0);
        #(DRIFT_NS);
        own_drift  = own.node(0) - own_start;
        film_drift = film.node(0) - film_start - own_drift;

        $display("drift_temp_c = %.4g", own.temp_c);
        $display("drift_start_v = %.6g", own_start);
        $display("own_drift_mv = %.6g", own_drift * 1.0e3);
        $display("drift_mv = %.6g", (own_drift < 0.0 ? -own_drift : own_drift) * 1.0e3);
        $display("film_drift_mv = %.6g", film_drift * 1.0e3);
        $finish;
    end

endmodule
