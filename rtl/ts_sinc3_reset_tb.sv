// ============================================================================
// ts_sinc3_reset_tb.sv   Reset testbench of the sinc3 decimator
// ============================================================================

`timescale 1ns / 1ps

module ts_sinc3_reset_tb;

    localparam real PERIOD   = 1000.0;
    localparam int  RATIO    = 256;
    localparam int  REPORTED = 20;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b1;
    logic        bs       = 1'b0;
    logic [15:0] lfsr     = 16'h1D0F;
    logic        counting = 1'b0;
    logic [24:0] dout;
    logic        dvalid;

    int          taken;
    logic        armed;
    int          strobes;
    int          unknown_outputs;
    int          failures;
    int          checks;

    ts_sinc3 dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .bs     (bs),
        .dout   (dout),
        .dvalid (dvalid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Bitstream from time 0, changed on every falling edge
    always @(negedge clk) begin
        bs <= lfsr[0];
        lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
    end

    // Bits taken since the last release, from the first rising edge after
    // a falling edge that sees rst_n high
    always @(negedge clk or negedge rst_n)
        if (!rst_n)
            armed = 1'b0;
        else
            armed = 1'b1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            taken = 0;
        else if (armed)
            taken = taken + 1;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(bit pass, string message);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    task automatic count_unknown();
        for (int i = 0; i < $bits(dout); i++)
            if (dout[i] !== 1'b0 && dout[i] !== 1'b1)
                unknown_outputs++;
        if (dvalid !== 1'b0 && dvalid !== 1'b1)
            unknown_outputs++;
    endtask

    task automatic check_cleared(string when);
        check(dout === '0 && dvalid === 1'b0,
              $sformatf("%s: dout %0d, dvalid %b in reset", when, dout, dvalid));
    endtask

    // Outputs are judged 1 ns after each edge, once the edge has acted
    always @(clk) begin
        #1;
        if (counting) begin
            count_unknown();
            if (!rst_n)
                check_cleared("edge");
            else if (!clk) begin
                check(dvalid === (taken >= 3 * RATIO && taken % RATIO == 0),
                      $sformatf("dvalid %b after %0d bits", dvalid, taken));
                if (dvalid === 1'b1)
                    strobes++;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    task automatic assert_reset(real hold);
        rst_n = 1'b0;
        counting = 1'b1;
        #1;
        check_cleared("assertion");
        #(hold - 1.0);
        rst_n = 1'b1;
    endtask

    task automatic expect_strobes(int expected, string when);
        check(strobes == expected, $sformatf("%s: %0d words flagged, %0d expected", when, strobes, expected));
        strobes = 0;
    endtask

    initial begin
        unknown_outputs = 0;
        failures = 0;
        checks = 0;
        strobes = 0;

        // Power-up state is unknown and not counted
        #3300;
        assert_reset(2.5 * PERIOD);
        #((5 * RATIO + 100) * PERIOD);
        expect_strobes(3, "first run");

        // Mid-word, during CLK high, after words have been produced
        @(posedge clk);
        #(0.2 * PERIOD);
        assert_reset(1.5 * PERIOD);
        #((3 * RATIO + 10) * PERIOD);
        expect_strobes(1, "after the mid-word reset");

        // Asserted on a rising edge. The release falls between edges, since a
        // release on an edge leaves the first bit to the simulator's order.
        @(posedge clk);
        assert_reset(1.25 * PERIOD);
        #((2 * RATIO + 17.3) * PERIOD);
        expect_strobes(0, "two words after the edge-aligned reset");

        // A short pulse between edges, during CLK low, in the third word
        @(negedge clk);
        #(0.3 * PERIOD);
        assert_reset(0.1 * PERIOD);
        #((4 * RATIO + 5) * PERIOD);
        expect_strobes(2, "after the short pulse");

        // A run that checked nothing must not pass
        if (checks < 14 * RATIO) begin
            $display("FAIL only %0d checks", checks);
            failures++;
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
