// =============================================================================
// cg_top.sv  conversion gain of the model, as the cg bench runs it
// =============================================================================

`timescale 1ns / 1ps

module cg_top;

    // ---- light ----------------------------------------------------------------
    // 2000 lux at qe 0.3 on pixel 0 alone; 262 fA per lux at unity efficiency
    localparam real Q_E     = 1.602e-19;
    localparam real PER_LUX = Q_E * 4.09e15 * 400e-12;
    localparam real PHOTO_A = 2000.0 * 0.3 * PER_LUX;

    // Reads and exposures from T0, in ns, as in the cg bench
    localparam real T0 = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [1:0] row = 2'd0;

    logic       en, clamp, sample, bot, ecl, lift, valid;
    logic [3:0] sel, rstn, rsts, hold;
    real        vout;

    seq sequencer (
        .clk, .rst_n, .start, .row, .en, .sel, .rstn, .rsts, .hold,
        .clamp, .sample, .bot, .ecl, .lift, .valid
    );

    column_model column (
        .en, .clamp, .sample, .bot, .ecl, .lift, .sel, .rstn, .rsts, .hold, .vout
    );

    // 20 MHz
    always #25 clk = ~clk;

    task automatic advance_to(input real ns);
        if (ns > $realtime) #(ns - $realtime);
    endtask

    // A start of 100 ns, then VOUT late in the read's Output phase
    task automatic read(input real at_ns, output real level);
        advance_to(at_ns);
        start = 1'b1;
        #100 start = 1'b0;
        @(posedge valid);
        #400 level = vout;
    endtask

    real flushed, first, second, electrons_first, electrons_second;

    initial begin
        #120 rst_n = 1'b1;

        read(T0 + 500.0, flushed);

        advance_to(T0 + 8000.0);
        column.set_light(0, PHOTO_A);
        advance_to(T0 + 13000.0);
        column.set_light(0, 0.0);
        read(T0 + 14000.0, first);

        advance_to(T0 + 21500.0);
        column.set_light(0, PHOTO_A);
        advance_to(T0 + 31500.0);
        column.set_light(0, 0.0);
        read(T0 + 32500.0, second);

        electrons_first  = PHOTO_A * 5.0e-6 / Q_E;
        electrons_second = PHOTO_A * 10.0e-6 / Q_E;

        $display("vout1 = %.6g", first);
        $display("vout2 = %.6g", second);
        $display("cg_uv_per_e = %.6g", (first - second) / (electrons_second - electrons_first) * 1.0e6);
        $display("gain_uv_per_e = %.6g", column.gain_v_per_e() * 1.0e6);
        $finish;
    end

endmodule
