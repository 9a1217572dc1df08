// =============================================================================
// inttime_top.sv  dark-limited integration time of a released node
// =============================================================================

`timescale 1ns / 1ps

module inttime_top;

    // Integration ends when the dark signal reaches the specification's dark
    // drift budget of 20 mV, or at the longest time given
    localparam real BUDGET_V  = 20.0e-3;
    localparam real LONGEST_NS = 10.0e9;
    localparam real STEP_NS    = 100.0e3;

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

    column_model film (
        .en, .clamp, .sample, .bot, .ecl, .lift, .sel, .rstn, .rsts, .hold, .vout(vout_film)
    );

    column_model #(.FILM_DARK(1'b0)) own (
        .en, .clamp, .sample, .bot, .ecl, .lift, .sel, .rstn, .rsts, .hold, .vout(vout_own)
    );

    always begin
        #25;
        if (clock_on) clk = ~clk;
    end

    real   own_start, film_start, own_ms, film_ms, elapsed;
    string trace_path;
    int    trace = 0;

    // Time at which a node has moved by the budget either way, in ms
    function automatic bit reached(input real moved);
        return moved >= BUDGET_V || moved <= -BUDGET_V;
    endfunction

    initial begin
        #120 rst_n = 1'b1;

        // One read of row 0 leaves its node at the release level
        #380 start = 1'b1;
        #100 start = 1'b0;
        @(negedge valid);
        #2000 clock_on = 1'b0;

        own_start  = own.node(0);
        film_start = film.node(0);
        // Optional trace of both drifts against time, one line a step
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "inttime_top: cannot write %s", trace_path);
            $fdisplay(trace, "# time_ms own_mv with_film_mv");
        end

        own_ms  = -1.0;
        film_ms = -1.0;
        elapsed = 0.0;
        while (elapsed < LONGEST_NS && (own_ms < 0.0 || film_ms < 0.0)) begin
            #(STEP_NS);
            elapsed = elapsed + STEP_NS;
            if (own_ms < 0.0 && reached(own.node(0) - own_start)) own_ms = elapsed * 1.0e-6;
            if (film_ms < 0.0 && reached(film.node(0) - film_start)) film_ms = elapsed * 1.0e-6;
            if (trace != 0)
                $fdisplay(trace, "%.4f %.5f %.5f", elapsed * 1.0e-6,
                          (own.node(0) - own_start) * 1.0e3, (film.node(0) - film_start) * 1.0e3);
        end
        if (trace != 0) $fclose(trace);

        $display("inttime_temp_c = %.4g", own.temp_c);
        // A budget not reached within the longest time prints as that time,
        // flagged by its reached line
        $display("own_reached = %0d", own_ms >= 0.0);
        $display("with_film_reached = %0d", film_ms >= 0.0);
        if (own_ms < 0.0)  own_ms = LONGEST_NS * 1.0e-6;
        if (film_ms < 0.0) film_ms = LONGEST_NS * 1.0e-6;
        $display("own_ms = %.6g", own_ms);
        $display("with_film_ms = %.6g", film_ms);
        $finish;
    end

endmodule
