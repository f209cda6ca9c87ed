// ============================================================================
// ts_sinc3_tb.sv   Self-checking testbench of the sinc3 decimator
// ============================================================================

`timescale 1ns / 1ps

module ts_sinc3_tb;

    localparam int     RATIO      = 256;
    localparam int     TAPS       = 3 * RATIO - 2;
    localparam int     WORDS      = 8;
    localparam int     BITS       = WORDS * RATIO;
    localparam longint FULL_SCALE = 64'd1 << 24;
    localparam real    PERIOD     = 1000.0;
    localparam int     REPORTED   = 20;

    // A second-order loop leaves at most about 0.004 between the plain mean
    // of 766 bits and their sinc3 weighting, from the swing of integrator 1
    localparam real    TOLERANCE  = 0.006;

    // Modulator, the model's own defaults
    localparam real CS1   = 0.9e-12;
    localparam real CDAC1 = 0.6e-12;
    localparam real VREFP = 0.85;
    localparam real VREFN = 0.25;
    localparam real VREFX = 0.50;
    localparam real FCLK  = 1.0e6;
    localparam real ROUT  = 10.0e3;

    typedef enum {ZEROS, ONES, ALTERNATE, RANDOM, MODEL} source_t;

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b0;
    logic        model_rst = 1'b1;
    logic        pattern   = 1'b0;
    source_t     source    = ZEROS;
    real         vsens     = VREFX;
    real         rout      = ROUT;
    logic        model_bs;
    logic        bs;
    logic [24:0] dout;
    logic        dvalid;

    longint      kernel [0:TAPS-1];
    logic        recorded [1:BITS];
    logic [24:0] held;
    logic [15:0] lfsr;
    int          failures;
    int          checks;
    int          density_checks;
    bit          preloaded;

    assign bs = (source == MODEL) ? model_bs : pattern;

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Devices
    // ------------------------------------------------------------------------

    ts_modulator_model #(
        .CS1   (CS1),
        .CDAC1 (CDAC1),
        .VREFP (VREFP),
        .VREFN (VREFN),
        .VREFX (VREFX),
        .FCLK  (FCLK)
    ) modulator (
        .clk   (clk),
        .rst   (model_rst),
        .vsens (vsens),
        .rout  (rout),
        .bs    (model_bs)
    );

    ts_sinc3 dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .bs     (bs),
        .dout   (dout),
        .dvalid (dvalid)
    );

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    task automatic build_kernel();
        longint pair [0:2*RATIO-2];
        longint total = 0;

        foreach (pair[k]) pair[k] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                pair[i + j] += 1;

        for (int k = 0; k < TAPS; k++) begin
            kernel[k] = 0;
            for (int j = 0; j < RATIO; j++)
                if (k - j >= 0 && k - j <= 2 * RATIO - 2)
                    kernel[k] += pair[k - j];
            total += kernel[k];
        end

        check(total == FULL_SCALE, $sformatf("kernel weight %0d, expected %0d", total, FULL_SCALE));
        check(kernel[0] == 1 && kernel[TAPS-1] == 1 && kernel[(TAPS-1)/2] == 49152,
              $sformatf("kernel taps %0d %0d %0d", kernel[0], kernel[(TAPS-1)/2], kernel[TAPS-1]));
    endtask

    function automatic longint weighted_sum(int last);
        longint sum = 0;
        for (int k = 0; k < TAPS; k++)
            if (last - k >= 1 && recorded[last - k] === 1'b1)
                sum += kernel[k];
        return sum;
    endfunction

    function automatic real plain_mean(int last);
        int ones = 0;
        for (int k = 0; k < TAPS; k++)
            if (recorded[last - k] === 1'b1)
                ones++;
        return real'(ones) / TAPS;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(bit pass, string message);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL %s", message);
        end
    endtask

    task automatic check_outputs(string name, int count);
        int     word = count / RATIO;
        longint expected;
        real    measured;
        real    mean;

        if (count % RATIO != 0) begin
            check(dvalid === 1'b0, $sformatf("%s bit %0d: dvalid %b between words", name, count, dvalid));
            check(dout === held, $sformatf("%s bit %0d: dout %0d changed between words", name, count, dout));
            return;
        end

        expected = weighted_sum(count);
        if (!preloaded || word >= 4)
            check(dout === expected[24:0] && expected < (FULL_SCALE << 1),
                  $sformatf("%s word %0d: dout %0d, reference %0d", name, word, dout, expected));
        check(dvalid === (word >= 3),
              $sformatf("%s word %0d: dvalid %b", name, word, dvalid));
        held = dout;

        if (source == MODEL && word >= 3) begin
            measured = real'(dout) / FULL_SCALE;
            mean = plain_mean(count);
            density_checks++;
            check(measured - mean <= TOLERANCE && mean - measured <= TOLERANCE,
                  $sformatf("%s word %0d: density %.5f, plain mean %.5f", name, word, measured, mean));
        end
    endtask

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    function automatic real level(real density);
        real loaded = VREFX + (2.0 * density - 1.0) * (VREFP - VREFN) * CDAC1 / CS1;
        return loaded + ROUT * CS1 * FCLK * (loaded - VREFX) / 2.0;
    endfunction

    function automatic logic next_pattern(int count);
        logic out;
        case (source)
            ZEROS:     out = 1'b0;
            ONES:      out = 1'b1;
            ALTERNATE: out = count[0];
            RANDOM: begin
                out = lfsr[0];
                lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
            end
            default:   out = 1'b0;
        endcase
        return out;
    endfunction

    // The model's rst is released with CLK low, so the next rising edge
    // starts its cycle 0. rst_n follows 1 ns after that edge, as from the
    // modulator's synchroniser, so that the decimator's first bit is the bit
    // of cycle 0.
    task automatic run(string name, source_t kind, real density, bit preload = 1'b0);
        @(negedge clk);
        preloaded = preload;
        rst_n = 1'b0;
        model_rst = 1'b1;
        source = kind;
        vsens = level(density);
        pattern = 1'b0;
        lfsr = 16'hACE1;
        held = '0;
        foreach (recorded[k]) recorded[k] = 1'bx;
        repeat (3) @(negedge clk);

        model_rst = 1'b0;
        @(posedge clk);
        #1 rst_n = 1'b1;
        @(negedge clk);

        // Integrators a few counts below the wrap. With modular arithmetic
        // the combs cancel any start state from the fourth word on, so every
        // later word must still equal the reference.
        if (preload) begin
            force dut.integ1 = 25'h1FFFFF0;
            force dut.integ2 = 25'h1FFF000;
            force dut.integ3 = 25'h1F00000;
            #1;
            release dut.integ1;
            release dut.integ2;
            release dut.integ3;
        end

        for (int count = 1; count <= BITS; count++) begin
            pattern = next_pattern(count);
            @(posedge clk);
            recorded[count] = bs;
            @(negedge clk);
            check_outputs(name, count);
        end

        if (kind == MODEL)
            $display("%-10s vsens %.5f V, density %.5f, last word %.5f", name, vsens,
                     plain_mean(BITS), real'(held) / FULL_SCALE);
        else
            $display("%-10s last word %0d", name, held);
    endtask

    initial begin
        failures = 0;
        checks = 0;
        density_checks = 0;
        build_kernel();

        run("zeros",     ZEROS,     0.5);
        run("ones",      ONES,      0.5);
        run("alternate", ALTERNATE, 0.5);
        run("lfsr",      RANDOM,    0.5);
        run("preload",   RANDOM,    0.5, 1'b1);
        run("model_015", MODEL,     0.15);
        run("model_030", MODEL,     0.30);
        run("model_050", MODEL,     0.50);
        run("model_070", MODEL,     0.70);
        run("model_085", MODEL,     0.85);

        // A run that checked nothing must not pass
        if (density_checks < 5 * (WORDS - 2) || checks < 10 * 2 * BITS) begin
            $display("FAIL only %0d checks, %0d of density", checks, density_checks);
            failures++;
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
