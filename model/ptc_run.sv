// =============================================================================
// ptc_run.sv  photon-transfer sweep of the column model
// =============================================================================

`timescale 1ns / 1ps

module ptc_run;

    // ---- sweep --------------------------------------------------------------

    // Eight columns on one sequencer give 32 pixels a frame, so each level's
    // variance rests on 32 pixels by 64 frames. The frame period is also the
    // integration time of every pixel, from its release to its next clamp.
    localparam int  COLUMNS   = 8;
    localparam int  PIXELS    = 4 * COLUMNS;
    localparam int  LEVELS    = 20;
    localparam int  FRAMES    = 64;
    localparam real FRAME_NS  = 1.0e6;
    localparam real LOW_LUX   = 0.5;
    localparam real HIGH_LUX  = 150.0;
    localparam real PERIOD_NS = 50.0;

    // Film photocurrent per lux on the 20 um pixel at the benches' quantum
    // efficiency
    localparam real QE       = 0.3;
    localparam real PER_LUX  = 1.602176634e-19 * 4.09e15 * 400e-12;

    // ---- sequencer ------------------------------------------------------------

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [1:0] row = 2'd0;

    logic       en, clamp, sample, bot, ecl, lift, valid;
    logic [3:0] sel, rstn, rsts, hold;

    // The clock runs only for reads, so the idle integration costs no events
    always #(PERIOD_NS / 2.0) if (clock_on) clk = ~clk; else clk = 1'b0;

    seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .row    (row),
        .en     (en),
        .sel    (sel),
        .rstn   (rstn),
        .rsts   (rsts),
        .hold   (hold),
        .clamp  (clamp),
        .sample (sample),
        .bot    (bot),
        .ecl    (ecl),
        .lift   (lift),
        .valid  (valid)
    );

    // ---- columns ------------------------------------------------------------

    real  lux = 0.0;
    event light_changed;
    event take;
    real  sampled [COLUMNS];

    for (genvar c = 0; c < COLUMNS; c++) begin : columns
        real out;

        column_model #(.SEED_OFFSET(c)) column (
            .en     (en),
            .clamp  (clamp),
            .sample (sample),
            .bot    (bot),
            .ecl    (ecl),
            .lift   (lift),
            .sel    (sel),
            .rstn   (rstn),
            .rsts   (rsts),
            .hold   (hold),
            .vout   (out)
        );

        always @(light_changed)
            for (int p = 0; p < 4; p++) column.set_light(p, lux * QE * PER_LUX);

        always @(take) sampled[c] = out;
    end

    // ---- reads --------------------------------------------------------------

    task automatic read_row(input int r);
        @(negedge clk);
        start = 1'b1;
        row   = 2'(r);
        @(negedge clk);
        start = 1'b0;
        @(posedge valid);
        wait (!valid);
        wait (!lift);
        repeat (4) @(negedge clk);
    endtask

    // Output is taken in the last cycle of Output, where it has settled
    always @(posedge valid) begin
        repeat (9) @(negedge clk);
        -> take;
    end

    // ---- frames -------------------------------------------------------------

    int  out_file;
    real frame_start;
    real exposure;
    real volts [4][COLUMNS];
    real gain;

    task automatic frame(input int level, input int number, input bit write);
        frame_start = $realtime;
        clock_on = 1'b1;
        for (int r = 0; r < 4; r++) begin
            read_row(r);
            for (int c = 0; c < COLUMNS; c++) volts[r][c] = sampled[c];
        end
        clock_on = 1'b0;
        #(FRAME_NS - ($realtime - frame_start));
        if (write)
            for (int c = 0; c < COLUMNS; c++)
                for (int r = 0; r < 4; r++)
                    $fdisplay(out_file, "%0d %0d %0d %.6e %.7f", level, number, 4 * c + r,
                              exposure, volts[r][c]);
    endtask

    initial begin
        string path;

        if (!$value$plusargs("frames=%s", path)) path = "ptc_frames.txt";
        out_file = $fopen(path, "w");
        if (out_file == 0) $fatal(1, "ptc_run: cannot write %s", path);
        $fdisplay(out_file, "# LEVEL FRAME PIXEL EXPOSURE VOLTS");
        $fdisplay(out_file, "# column model, %0d columns, exposure in lux-seconds", COLUMNS);

        clock_on = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // A first frame releases every pixel at its lift level
        exposure = 0.0;
        frame(0, 0, 1'b0);

        for (int level = 0; level < LEVELS; level++) begin
            lux = (level == 0) ? 0.0
                : LOW_LUX * (HIGH_LUX / LOW_LUX) ** (real'(level - 1) / real'(LEVELS - 2));
            exposure = lux * FRAME_NS * 1e-9;
            -> light_changed;

            // The first frame of a level integrated partly under the last one
            frame(level, 0, 1'b0);
            for (int number = 0; number < FRAMES; number++) frame(level, number, 1'b1);
        end

        $fclose(out_file);
        gain = columns[0].column.gain_v_per_e();
        $display("model_cg_uv_per_e = %.5f", gain * 1e6);
        $finish;
    end

endmodule
