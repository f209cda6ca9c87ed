// ============================================================================
// ts_sinc3.sv   Sinc3 decimator, oversampling ratio 256
// ============================================================================

module ts_sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [24:0] dout,
    output logic        dvalid
);

    localparam int WIDTH = 25;

    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] integ1_next, integ2_next, integ3_next;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;
    logic [7:0]       phase;
    logic [1:0]       words;
    logic             word_end;
    logic             run_n;

    // Reset release
    // rst_n is the IP's RSTN, which rises 0.5 to 1.3 ns after CLK with 2 ns
    // CLK edges, and earlier with sharper ones (0.27 ns at fast_hot with
    // 0.1 ns edges and 5 fF): a removal race at that edge. The release is
    // retimed to the falling edge, so the first rising edge after it still
    // takes the bit of the modulator's first cycle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            run_n <= 1'b0;
        else
            run_n <= 1'b1;
    end

    // Integrators
    // Each stage adds the new value of the stage before it, so that the
    // word taken at bit 256 n ends on that bit with no pipeline lag.
    assign integ1_next = integ1 + {{(WIDTH-1){1'b0}}, bs};
    assign integ2_next = integ2 + integ1_next;
    assign integ3_next = integ3 + integ2_next;

    // Combs
    assign comb1 = integ3_next - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    assign word_end = (phase == 8'd255);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            phase  <= '0;
            words  <= '0;
            dout   <= '0;
            dvalid <= 1'b0;
        end else begin
            integ1 <= integ1_next;
            integ2 <= integ2_next;
            integ3 <= integ3_next;
            phase  <= phase + 8'd1;
            dvalid <= 1'b0;

            if (word_end) begin
                delay1 <= integ3_next;
                delay2 <= comb1;
                delay3 <= comb2;
                dout   <= comb3;

                // The first two words carry only part of the kernel's weight
                if (words == 2'd2)
                    dvalid <= 1'b1;
                else
                    words <= words + 2'd1;
            end
        end
    end

endmodule
