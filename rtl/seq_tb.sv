// =============================================================================
// seq_tb.sv  self-checking testbench for the read sequencer
// =============================================================================

`timescale 1ns / 1ps

module seq_tb;

    // Phase lengths of the read table; the device runs on its own defaults,
    // which are the product's timing.
    localparam int WAKE_CYCLES         = 30;
    localparam int SETTLE_CYCLES       = 50;
    localparam int CLAMP_CYCLES        = 1;
    localparam int FLUSH_CYCLES        = 10;
    localparam int LIFT_CYCLES         = 4;
    localparam int RESET_SETTLE_CYCLES = 22;
    localparam int SAMPLE_CYCLES       = 2;
    localparam int OUTPUT_CYCLES       = 10;
    localparam int SLEEP_CYCLES        = 1;
    localparam int PARK_CYCLES         = 4;
    localparam int RELEASE_CYCLES      = 10;
    localparam int HOLD_CYCLES         = 2;

    localparam real PERIOD_NS  = 50.0;
    localparam int  ARM_EDGES  = 2;
    localparam int  MAX_REPORT = 25;

    // ---- edges of the phase table -------------------------------------------

    // Edge on which each phase starts, counted from the edge that takes start
    localparam int AT_CLAMP   = WAKE_CYCLES + SETTLE_CYCLES;
    localparam int AT_FLUSH   = AT_CLAMP + CLAMP_CYCLES;
    localparam int AT_LIFT    = AT_FLUSH + FLUSH_CYCLES;
    localparam int AT_SAMPLE  = AT_LIFT + LIFT_CYCLES + RESET_SETTLE_CYCLES;
    localparam int AT_OUTPUT  = AT_SAMPLE + SAMPLE_CYCLES + 1;
    localparam int AT_SLEEP   = AT_OUTPUT + OUTPUT_CYCLES;
    localparam int AT_RELEASE = AT_SLEEP + SLEEP_CYCLES + PARK_CYCLES;
    localparam int AT_HOLD    = AT_RELEASE + RELEASE_CYCLES;
    localparam int AT_IDLE    = AT_HOLD + HOLD_CYCLES;

    // ---- device under test --------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [1:0] row = 2'd0;

    logic       en, clamp, sample, bot, ecl, lift, valid;
    logic [3:0] sel, rstn, rsts, hold;

    seq dut (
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

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // ---- column model -------------------------------------------------------

    real vout;

    column_model model (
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
        .vout   (vout)
    );

    // ---- reference ----------------------------------------------------------

    // The reference counts edges from the start it takes and knows nothing of
    // the device's phase register.
    bit         busy = 1'b0;
    int         cycle = 0;
    int         armed = 0;
    logic [1:0] read_row = 2'd0;
    int         reads_taken = 0;

    // Charge given to each pixel since its last complete read, in electrons.
    // A read interrupted by reset leaves its pixel's start level unknown
    // until the next complete read releases it again.
    real        given [4] = '{0.0, 0.0, 0.0, 0.0};
    bit         released [4] = '{1'b0, 1'b0, 1'b0, 1'b0};

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (busy) released[read_row] = 1'b0;
            busy  = 1'b0;
            cycle = 0;
            armed = 0;
        end else begin
            if (busy) begin
                cycle = cycle + 1;
                if (cycle == AT_IDLE) begin
                    busy                = 1'b0;
                    released[read_row]  = 1'b1;
                    given[read_row]     = 0.0;
                end
            end else if (armed >= ARM_EDGES && start) begin
                busy        = 1'b1;
                cycle       = 0;
                read_row    = row;
                reads_taken = reads_taken + 1;
            end
            if (armed < ARM_EDGES) armed = armed + 1;
        end
    end

    function automatic bit spans(input int t, input int first, input int stop);
        return t >= first && t < stop;
    endfunction

    // Lines in the order {en, clamp, sample, bot, ecl, lift, valid, sel, rstn, rsts, hold}
    function automatic logic [22:0] expected();
        logic [3:0] one_hot;
        logic       row_on, row_hold_low, row_rstn, row_rsts;
        logic       clamp_on, sample_on, bot_on, ecl_on, lift_on, valid_on;

        if (!busy)
            return {1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 4'b0000, 4'b0000, 4'b0000, 4'b1111};

        one_hot      = 4'b0001 << read_row;
        row_on       = spans(cycle, 0, AT_SLEEP);
        clamp_on     = spans(cycle, 0, AT_CLAMP);
        sample_on    = spans(cycle, 0, AT_SAMPLE + 1);
        bot_on       = !spans(cycle, AT_SAMPLE, AT_SAMPLE + SAMPLE_CYCLES);
        row_hold_low = spans(cycle, AT_FLUSH, AT_HOLD + 1);
        row_rstn     = spans(cycle, AT_FLUSH + 1, AT_RELEASE);
        row_rsts     = spans(cycle, AT_FLUSH + 1, AT_HOLD);
        ecl_on       = spans(cycle, AT_FLUSH + 1, AT_SLEEP);
        lift_on      = spans(cycle, AT_LIFT, AT_HOLD + 1);
        valid_on     = spans(cycle, AT_OUTPUT, AT_SLEEP);

        return {row_on, clamp_on, sample_on, bot_on, ecl_on, lift_on, valid_on,
                row_on ? one_hot : 4'b0000,
                row_rstn ? one_hot : 4'b0000,
                row_rsts ? one_hot : 4'b0000,
                row_hold_low ? ~one_hot : 4'b1111};
    endfunction

    // ---- checks -------------------------------------------------------------

    int failures = 0;

    function automatic string lines(input logic [22:0] v);
        return $sformatf("en %b clamp %b sample %b bot %b ecl %b lift %b valid %b sel %b rstn %b rsts %b hold %b",
                         v[22], v[21], v[20], v[19], v[18], v[17], v[16], v[15:12], v[11:8], v[7:4], v[3:0]);
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= MAX_REPORT)
            $display("FAIL at %0t ps (read %0d, cycle %0d): %s", $time, reads_taken, cycle, what);
    endtask

    task automatic check_lines();
        logic [22:0] got, want;

        got  = {en, clamp, sample, bot, ecl, lift, valid, sel, rstn, rsts, hold};
        want = expected();

        if ($isunknown(got))
            fail($sformatf("unknown output: %s", lines(got)));
        else if (got !== want)
            fail($sformatf("got  %s\n      want %s", lines(got), lines(want)));

        if (valid === 1'b1 && bot !== 1'b1)
            fail("valid high while bot is open");

        for (int i = 0; i < 4; i++) begin
            if (rsts[i] === 1'b1 && hold[i] === 1'b1)
                fail($sformatf("row %0d: rsts and hold high together", i));
            if (rstn[i] === 1'b1 && sel[i] === 1'b0 && lift !== 1'b1)
                fail($sformatf("row %0d: node-side reset on, deselected, without the lift", i));
        end
    endtask

    // Outputs are registered, so the middle of the low clock phase sees every
    // cycle settled.
    always @(negedge clk) check_lines();

    // ---- read output against the charge given -----------------------------------

    // VOUT falls by the model's own gain for each electron, from the level of
    // the same pixel read dark. The tolerance covers the node's own and the
    // film's dark charge between reads, well under one electron here, and the
    // model's rounding.
    localparam real ELECTRON       = 1.602176634e-19;
    localparam real TOLERANCE_V    = 0.5e-3;
    localparam real TOLERANCE_GAIN = 0.01;

    real dark_out [4];
    bit  dark_known [4] = '{1'b0, 1'b0, 1'b0, 1'b0};
    int  reads_checked = 0;

    task automatic check_output();
        real expected_v, tolerance;
        int  r;

        r = read_row;
        if (!released[r]) return;

        if (given[r] == 0.0) begin
            if (!dark_known[r]) begin
                dark_out[r]   = vout;
                dark_known[r] = 1'b1;
                return;
            end
            expected_v = dark_out[r];
        end else if (dark_known[r]) begin
            expected_v = dark_out[r] - model.gain_v_per_e() * given[r];
        end else begin
            return;
        end

        tolerance = TOLERANCE_V + TOLERANCE_GAIN * (dark_out[r] - expected_v);
        reads_checked = reads_checked + 1;
        if (!(vout >= expected_v - tolerance && vout <= expected_v + tolerance))
            fail($sformatf("row %0d: VOUT %.4f V for %0.0f e-, %.4f V expected within %.4f V",
                           r, vout, given[r], expected_v, tolerance));
    endtask

    always @(negedge clk)
        if (rst_n && busy && cycle == AT_SLEEP - 1) check_output();

    // Light for 10 us while the sequencer is idle, so every electron lands in
    // the integration between two complete reads
    localparam real LIGHT_NS = 10000.0;

    task automatic expose(input int r, input real electrons);
        if (busy) fail("exposure asked while a read runs");
        model.set_light(r, electrons * ELECTRON / (LIGHT_NS * 1e-9));
        #(LIGHT_NS);
        model.set_light(r, 0.0);
        given[r] = given[r] + electrons;
    endtask

    // ---- rules of operation ---------------------------------------------------

    // M1a is released only once its row is deselected and with the lift on;
    // the lift ends only after both resets of the row are off. An
    // asynchronous reset drops every line at once and is judged by the line
    // table alone.
    for (genvar i = 0; i < 4; i++) begin : rules
        always @(negedge rstn[i])
            if (rst_n === 1'b1 && (sel[i] !== 1'b0 || en !== 1'b0 || lift !== 1'b1))
                fail($sformatf("row %0d: node-side reset released with sel %b en %b lift %b",
                               i, sel[i], en, lift));

        always @(negedge rsts[i])
            if (rst_n === 1'b1 && (lift !== 1'b1 || rstn[i] !== 1'b0))
                fail($sformatf("row %0d: ground-side reset released with lift %b rstn %b",
                               i, lift, rstn[i]));
    end

    always @(negedge lift)
        if (rst_n === 1'b1 && (rsts !== 4'b0000 || rstn !== 4'b0000))
            fail($sformatf("lift fell with rsts %b rstn %b", rsts, rstn));

    always @(posedge valid)
        if (bot !== 1'b1) fail("valid rose with bot open");

    // ---- stimulus -----------------------------------------------------------

    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    // Start and row change at the falling edge, half a cycle from the
    // sampling edge. The row input is scrambled after start to show that the
    // read keeps the latched row.
    task automatic pulse_start(input logic [1:0] r);
        @(negedge clk);
        start = 1'b1;
        row   = r;
        @(negedge clk);
        start = 1'b0;
        row   = ~r;
    endtask

    task automatic read_and_wait(input logic [1:0] r);
        pulse_start(r);
        cycles(AT_IDLE + 4);
    endtask

    // Asserts rst_n between edges, away from the clock, and checks the idle
    // lines before the next edge.
    task automatic reset_pulse(input int low_cycles);
        @(posedge clk);
        #(0.3 * PERIOD_NS);
        rst_n = 1'b0;
        #1;
        check_lines();
        cycles(low_cycles);
        #(0.2 * PERIOD_NS);
        rst_n = 1'b1;
    endtask

    initial begin
        cycles(3);
        #(0.2 * PERIOD_NS);
        rst_n = 1'b1;
        cycles(4);

        // one read of each row releases it, a dark read gives its dark level
        for (int r = 0; r < 4; r++) read_and_wait(2'(r));
        for (int r = 0; r < 4; r++) read_and_wait(2'(r));

        // reads of known charge, each row its own, and one read dark again
        for (int round = 0; round < 3; round++) begin
            for (int r = 0; r < 4; r++) expose(r, 2500.0 * (round + 1) * (r + 1));
            for (int r = 0; r < 4; r++) read_and_wait(2'(r));
        end
        expose(2, 15000.0);
        read_and_wait(2'd2);
        read_and_wait(2'd2);

        // start while busy: at wake, at flush, at the sample edge and in sleep
        pulse_start(2'd1);
        cycles(10);
        pulse_start(2'd3);
        cycles(AT_FLUSH - 13);
        pulse_start(2'd0);
        cycles(AT_SAMPLE - AT_FLUSH - 2);
        pulse_start(2'd2);
        cycles(AT_SLEEP - AT_SAMPLE - 2);
        pulse_start(2'd2);
        cycles(8);

        // start held high repeats reads back to back
        wait (!busy);
        @(negedge clk);
        start = 1'b1;
        row   = 2'd3;
        cycles(2 * (AT_IDLE + 1) + 3);
        start = 1'b0;
        cycles(AT_IDLE + 4);

        // reset in flush, in the sample window and while valid
        pulse_start(2'd2);
        cycles(AT_FLUSH + 3);
        reset_pulse(3);
        cycles(8);

        pulse_start(2'd1);
        cycles(AT_SAMPLE);
        reset_pulse(1);
        cycles(8);

        pulse_start(2'd0);
        cycles(AT_OUTPUT + 2);
        reset_pulse(2);
        cycles(8);

        // start held through reset release waits for the synchroniser
        pulse_start(2'd3);
        cycles(AT_RELEASE);
        @(posedge clk);
        #(0.3 * PERIOD_NS);
        rst_n = 1'b0;
        start = 1'b1;
        row   = 2'd2;
        cycles(2);
        #(0.2 * PERIOD_NS);
        rst_n = 1'b1;
        cycles(3);
        start = 1'b0;
        cycles(AT_IDLE + 4);

        // clean reads after the reset tests: row 1 is released again, row 2,
        // released by the read that waited for the synchroniser, is checked
        read_and_wait(2'd1);
        read_and_wait(2'd2);

        if (reads_taken != 33)
            fail($sformatf("%0d reads taken, 33 expected", reads_taken));
        if (reads_checked != 20)
            fail($sformatf("%0d reads checked against their charge, 20 expected", reads_checked));

        $display("reads_checked = %0d", reads_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
