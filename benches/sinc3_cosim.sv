// ============================================================================
// sinc3_cosim.sv   Decimator harness for the whole-IP transient run
// ============================================================================

`timescale 1ns / 1ps

module sinc3_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic bs,
    output logic dvalid
);

    logic [24:0] dout;
    integer      log_file;
    integer      samples;

    ts_sinc3 decimator (
        .clk    (clk),
        .rst_n  (rst_n),
        .bs     (bs),
        .dout   (dout),
        .dvalid (dvalid)
    );

    initial log_file = $fopen("sinc3_cosim.txt", "w");

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            samples <= 0;
        else
            samples <= samples + 1;
    end

    // Logged half a cycle after each sample, once dout has settled
    always @(negedge clk) begin
        if (rst_n && samples > 0) begin
            $fwrite(log_file, "%0d %0d %0d %0d\n", samples, bs, dout, dvalid);
            $fflush(log_file);
        end
    end

endmodule
