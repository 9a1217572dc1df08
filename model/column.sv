// =============================================================================
// column.sv  real-number model of the pixel column
// =============================================================================

`timescale 1ns / 1ps

module column_model #(
    // Film dark current on; a testbench clears it to split the node's own drift
    parameter bit FILM_DARK = 1'b1,
    // Columns on one testbench draw their noise from seeds this far apart
    parameter int SEED_OFFSET = 0
) (
    input  logic       en,
    input  logic       clamp,
    input  logic       sample,
    input  logic       bot,
    input  logic       ecl,
    input  logic       lift,
    input  logic [3:0] sel,
    input  logic [3:0] rstn,
    input  logic [3:0] rsts,
    input  logic [3:0] hold,
    output real        vout
);

    // Electron charge as the benches take it
    localparam real Q_E = 1.602e-19;

    // Time steps in ns: fine while the column is awake or a row is in reset,
    // coarse while every node integrates
    localparam real FINE_NS   = 50.0;
    localparam real COARSE_NS = 10000.0;

    // Largest move of a node in one integration step from its own current.
    // Below X the stack conducts and the node current rises steeply.
    localparam real STEP_LIMIT_V = 1.0e-3;

    localparam int TABLE_SIZE = 256;

    // Lines as the model last took them
    logic       en_now, clamp_now, sample_now, bot_now, ecl_now, lift_now;
    logic [3:0] sel_now, rstn_now, rsts_now, hold_now;

    // ---- parameters from the block benches ----------------------------------

    localparam int COUNT = 22;

    function automatic string name_of(input int i);
        case (i)
             0: return "node_desel_f";
             1: return "node_sel_f";
             2: return "select_step_v";
             3: return "vlift_v";
             4: return "release_step_v";
             5: return "vhold_v";
             6: return "clip_v";
             7: return "film_dark_a";
             8: return "leak_points";
             9: return "sf_gain";
            10: return "sf_offset_v";
            11: return "col_top_v";
            12: return "ecl_col_v";
            13: return "cds_gain";
            14: return "cds_offset_v";
            15: return "buf_gain";
            16: return "buf_offset_v";
            17: return "buf_low_v";
            18: return "buf_high_v";
            19: return "pd_out_v";
            20: return "read_noise_v";
            21: return "temp_c";
            default: return "";
        endcase
    endfunction

    real values [COUNT];
    bit  given  [COUNT];

    real node_desel_f, node_sel_f, select_step_v, vlift_v, release_step_v;
    real vhold_v, clip_v, film_dark_a;
    real sf_gain, sf_offset_v, col_top_v, ecl_col_v;
    real cds_gain, cds_offset_v, buf_gain, buf_offset_v, buf_low_v, buf_high_v;
    real pd_out_v, read_noise_v, temp_c;

    int  leak_points;
    real leak_v [TABLE_SIZE];
    real leak_a [TABLE_SIZE];
    bit  leak_v_given [TABLE_SIZE];
    bit  leak_a_given [TABLE_SIZE];

    function automatic int index_of(input string name);
        for (int i = 0; i < COUNT; i++)
            if (name_of(i) == name) return i;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return values[index_of(name)];
    endfunction

    task automatic read_parameters();
        string file, line, name, rest;
        real   value;
        int    fd, fields, number, row;

        if (!$value$plusargs("model_params=%s", file))
            $fatal(1, "column_model: no parameter file, give +model_params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "column_model: cannot open parameter file %s", file);

        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0) line = "";
                    else        line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name == "") continue;
            if (fields != 2)
                $fatal(1, "column_model: %s line %0d is not 'name value': %s", file, number, line);

            if ($sscanf(name, "leak_v_%d", row) == 1) begin
                if (row < 0 || row >= TABLE_SIZE)
                    $fatal(1, "column_model: %s line %0d: table row %0d is out of range", file, number, row);
                leak_v[row] = value;
                leak_v_given[row] = 1'b1;
            end else if ($sscanf(name, "leak_a_%d", row) == 1) begin
                if (row < 0 || row >= TABLE_SIZE)
                    $fatal(1, "column_model: %s line %0d: table row %0d is out of range", file, number, row);
                leak_a[row] = value;
                leak_a_given[row] = 1'b1;
            end else if (index_of(name) >= 0) begin
                values[index_of(name)] = value;
                given[index_of(name)] = 1'b1;
            end else begin
                $fatal(1, "column_model: %s line %0d: unknown parameter %s", file, number, name);
            end
        end
        $fclose(fd);

        for (int i = 0; i < COUNT; i++)
            if (!given[i]) $fatal(1, "column_model: %s gives no %s", file, name_of(i));

        node_desel_f   = value_of("node_desel_f");
        node_sel_f     = value_of("node_sel_f");
        select_step_v  = value_of("select_step_v");
        vlift_v        = value_of("vlift_v");
        release_step_v = value_of("release_step_v");
        vhold_v        = value_of("vhold_v");
        clip_v         = value_of("clip_v");
        film_dark_a    = FILM_DARK ? value_of("film_dark_a") : 0.0;
        sf_gain        = value_of("sf_gain");
        sf_offset_v    = value_of("sf_offset_v");
        col_top_v      = value_of("col_top_v");
        ecl_col_v      = value_of("ecl_col_v");
        cds_gain       = value_of("cds_gain");
        cds_offset_v   = value_of("cds_offset_v");
        buf_gain       = value_of("buf_gain");
        buf_offset_v   = value_of("buf_offset_v");
        buf_low_v      = value_of("buf_low_v");
        buf_high_v     = value_of("buf_high_v");
        pd_out_v       = value_of("pd_out_v");
        read_noise_v   = value_of("read_noise_v");
        temp_c         = value_of("temp_c");

        leak_points = int'(value_of("leak_points"));
        if (leak_points < 2 || leak_points > TABLE_SIZE)
            $fatal(1, "column_model: %s has %0d node-current rows, 2 to %0d expected",
                   file, leak_points, TABLE_SIZE);
        for (int i = 0; i < leak_points; i++) begin
            if (!leak_v_given[i] || !leak_a_given[i])
                $fatal(1, "column_model: %s gives no leak_v_%0d or leak_a_%0d", file, i, i);
            if (i > 0 && leak_v[i] <= leak_v[i - 1])
                $fatal(1, "column_model: %s: leak_v_%0d does not rise", file, i);
        end
        for (int i = leak_points; i < TABLE_SIZE; i++)
            if (leak_v_given[i] || leak_a_given[i])
                $fatal(1, "column_model: %s gives table row %0d beyond leak_points", file, i);

        if (node_desel_f <= 0.0 || node_sel_f <= 0.0)
            $fatal(1, "column_model: %s: node capacitances must be positive", file);
    endtask

    // ---- noise ----------------------------------------------------------------

    int seed;
    bit noisy;

    function automatic real uniform();
        return ((($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0);
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // Electrons in a step: Knuth's count for small means, else the normal limit
    function automatic real electrons(input real mean);
        real limit, product;
        int  count;
        if (mean <= 0.0) return 0.0;
        if (mean > 50.0) return mean + $sqrt(mean) * gaussian();
        limit = $exp(-mean);
        product = uniform();
        count = 0;
        while (product > limit) begin
            count++;
            product = product * uniform();
        end
        return count;
    endfunction

    // ---- node ---------------------------------------------------------------

    real level [4];       // PIX, in the pixel's present select state
    real light [4];       // photocurrent into the node, A
    bit  selected [4];    // select state of the level above

    real last_ns;

    // Node current at its level, out of the node, from the leak bench's table;
    // held flat beyond the table's ends
    function automatic real node_current(input real v);
        real share;
        if (v <= leak_v[0]) return leak_a[0];
        if (v >= leak_v[leak_points - 1]) return leak_a[leak_points - 1];
        for (int i = 1; i < leak_points; i++)
            if (v < leak_v[i]) begin
                share = (v - leak_v[i - 1]) / (leak_v[i] - leak_v[i - 1]);
                return leak_a[i - 1] + share * (leak_a[i] - leak_a[i - 1]);
            end
        return leak_a[leak_points - 1];
    endfunction

    // Charge is conserved across select: the selected node moves by the
    // ratio of the capacitances about the released level plus its select step
    function automatic real release_level();
        return vlift_v - release_step_v;
    endfunction

    function automatic real to_selected(input real v);
        return release_level() + select_step_v + node_desel_f / node_sel_f * (v - release_level());
    endfunction

    function automatic real to_deselected(input real v);
        return release_level() + node_sel_f / node_desel_f * (v - release_level() - select_step_v);
    endfunction

    // X: VRST (ground, or VLIFT while lifted) through RSTS, else VHOLD through
    // HOLD; the node follows it while RSTN is on
    function automatic bit tied(input int pixel);
        return rstn_now[pixel] && (rsts_now[pixel] || hold_now[pixel]);
    endfunction

    function automatic real x_level(input int pixel);
        if (rsts_now[pixel]) return lift_now ? vlift_v : 0.0;
        return vhold_v;
    endfunction

    task automatic integrate(input int pixel, input real seconds);
        real capacitance, charge, own, part;
        int  steps;
        if (tied(pixel) || seconds <= 0.0) return;
        capacitance = selected[pixel] ? node_sel_f : node_desel_f;

        charge = (light[pixel] + film_dark_a) * seconds;
        if (noisy) charge = Q_E * electrons(charge / Q_E);
        level[pixel] = level[pixel] + charge / capacitance;

        own = node_current(level[pixel]);
        steps = 1;
        if (own * seconds / capacitance > STEP_LIMIT_V || -own * seconds / capacitance > STEP_LIMIT_V)
            steps = int'($ceil((own < 0.0 ? -own : own) * seconds / capacitance / STEP_LIMIT_V));
        if (steps > 100000) steps = 100000;
        part = seconds / steps;
        repeat (steps) begin
            level[pixel] = level[pixel] - node_current(level[pixel]) * part / capacitance;
        end

        if (level[pixel] > clip_v) level[pixel] = clip_v;
    endtask

    task automatic advance();
        real seconds;
        seconds = ($realtime - last_ns) * 1.0e-9;
        last_ns = $realtime;
        for (int pixel = 0; pixel < 4; pixel++) integrate(pixel, seconds);
    endtask

    // ---- column line, CDS and buffer -------------------------------------------

    real col, col_clamped, y, read_noise;

    // Parallel PMOS followers: the lowest selected node sets COL
    task automatic update_chain();
        bit any;
        real lowest;
        any = 1'b0;
        lowest = 0.0;
        for (int pixel = 0; pixel < 4; pixel++)
            if (sel_now[pixel] && (!any || level[pixel] < lowest)) begin
                lowest = level[pixel];
                any = 1'b1;
            end

        if (!en_now)   col = 0.0;
        else if (!any) col = col_top_v;
        else           col = sf_offset_v + sf_gain * lowest;
        if (col > col_top_v) col = col_top_v;
        if (en_now && ecl_now && col > ecl_col_v) col = ecl_col_v;

        if (clamp_now) col_clamped = col;
        if (sample_now) y = cds_offset_v + cds_gain * (col - col_clamped);

        if (!en_now) vout = pd_out_v;
        else begin
            vout = buf_offset_v + buf_gain * y + read_noise;
            if (vout < buf_low_v)  vout = buf_low_v;
            if (vout > buf_high_v) vout = buf_high_v;
        end
    endtask

    // ---- line edges -----------------------------------------------------------


    task automatic apply_lines();
        logic [3:0] released, selecting, deselecting;

        released    = rstn_now & ~rstn;
        selecting   = sel & ~sel_now;
        deselecting = sel_now & ~sel;

        // Read noise, referred to the output, is drawn once a read as the
        // sample is held
        if (sample_now && !sample && noisy) read_noise = read_noise_v * gaussian();

        en_now     = en;
        clamp_now  = clamp;
        sample_now = sample;
        bot_now    = bot;
        ecl_now    = ecl;
        lift_now   = lift;
        sel_now    = sel;
        rstn_now   = rstn;
        rsts_now   = rsts;
        hold_now   = hold;

        for (int pixel = 0; pixel < 4; pixel++) begin
            if (released[pixel]) level[pixel] = level[pixel] - release_step_v;
            if (tied(pixel)) begin
                level[pixel] = x_level(pixel);
            end else begin
                if (selecting[pixel])   level[pixel] = to_selected(level[pixel]);
                if (deselecting[pixel]) level[pixel] = to_deselected(level[pixel]);
            end
            selected[pixel] = sel_now[pixel];
        end
    endtask

    // ---- interface ------------------------------------------------------------

    task automatic set_light(input int pixel, input real amps);
        if (pixel < 0 || pixel > 3) $fatal(1, "column_model: no pixel %0d", pixel);
        advance();
        light[pixel] = amps;
    endtask

    // Conversion gain at the output from the parameters: the selected node's
    // q/C through the follower, the CDS and the buffer
    function automatic real gain_v_per_e();
        real gain;
        gain = Q_E / node_sel_f * sf_gain * cds_gain * buf_gain;
        return gain < 0.0 ? -gain : gain;
    endfunction

    function automatic real node(input int pixel);
        if (pixel < 0 || pixel > 3) $fatal(1, "column_model: no pixel %0d", pixel);
        return level[pixel];
    endfunction

    // ---- time ---------------------------------------------------------------

    // Edges before the parameters are read are taken up by the first
    // apply_lines
    bit ready = 1'b0;


    initial begin
        read_parameters();
        if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
        seed = seed + 1000003 * SEED_OFFSET;
        if (!$value$plusargs("model_noise=%d", noisy)) noisy = 1'b0;

        for (int pixel = 0; pixel < 4; pixel++) begin
            level[pixel] = 0.0;
            light[pixel] = 0.0;
            selected[pixel] = 1'b0;
        end
        read_noise  = 0.0;
        col_clamped = 0.0;
        y           = cds_offset_v;
        last_ns     = $realtime;

        en_now = 1'b0; clamp_now = 1'b0; sample_now = 1'b0; bot_now = 1'b1;
        ecl_now = 1'b0; lift_now = 1'b0;
        sel_now = '0; rstn_now = '0; rsts_now = '0; hold_now = '1;
        apply_lines();
        update_chain();
        ready = 1'b1;

        forever begin
            if (en_now || |rstn_now) #(FINE_NS);
            else begin
                fork
                    #(COARSE_NS);
                    @(en or rstn);
                join_any
                disable fork;
            end
            advance();
            update_chain();
        end
    end

    always @(en or clamp or sample or bot or ecl or lift or sel or rstn or rsts or hold) begin
        if (ready) begin
            advance();
            update_chain();
            apply_lines();
            update_chain();
        end
    end

endmodule
