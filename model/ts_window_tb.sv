// ============================================================================
// ts_window_tb.sv   Modulator model over a window of cycles from reset
// ============================================================================
// Prints one line a cycle, "cycle k bit x1 x2", with the bit of cycle k read
// at rising edge k + 1 and the integrator states after its charge transfer.

`timescale 1ns / 1ps

module ts_window_tb #(
    parameter real    CS1    = 0.9e-12,
    parameter real    CDAC1  = 0.6e-12,
    parameter real    CI1    = 3.0e-12,
    parameter real    CS2    = 0.5e-12,
    parameter real    CDAC2  = 0.2e-12,
    parameter real    CI2    = 1.0e-12,
    parameter real    GAIN1  = 1.0e4,
    parameter real    GAIN2  = 1.0e4,
    parameter real    VREFP  = 0.85,
    parameter real    VREFN  = 0.25,
    parameter real    VREFX  = 0.50,
    parameter real    OFFSET = 0.0,
    parameter real    FCLK   = 1.0e6,
    parameter real    CP1    = 0.0,
    parameter real    CP2    = 0.0,
    parameter real    COUT   = 10.0e-12,
    parameter real    VSENS  = 0.5,
    parameter real    ROUT   = 0.0,
    parameter integer CYCLES = 256
);

    localparam real HALF = 0.5e9 / FCLK;   // ns

    logic   clk = 1'b0;
    logic   rst = 1'b1;
    logic   bs;
    real    vsens = VSENS;
    real    rout  = ROUT;
    integer k;

    ts_modulator_model #(
        .CS1(CS1), .CDAC1(CDAC1), .CI1(CI1), .CS2(CS2), .CDAC2(CDAC2), .CI2(CI2),
        .GAIN1(GAIN1), .GAIN2(GAIN2), .VREFP(VREFP), .VREFN(VREFN), .VREFX(VREFX),
        .OFFSET(OFFSET), .FCLK(FCLK), .CP1(CP1), .CP2(CP2), .COUT(COUT)
    ) dut (
        .clk(clk), .rst(rst), .vsens(vsens), .rout(rout), .bs(bs)
    );

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reset released while CLK is low, then the window
    // ------------------------------------------------------------------------
    initial begin
        repeat (2) @(negedge clk);
        #(HALF / 2) rst = 1'b0;
        @(posedge clk);
        for (k = 0; k < CYCLES; k = k + 1) begin
            @(posedge clk);
            $display("cycle %0d %0d %.15e %.15e", k, bs, dut.x1, dut.x2);
        end
        $display("done");
        $finish;
    end

endmodule
