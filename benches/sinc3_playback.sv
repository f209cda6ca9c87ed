// ============================================================================
// sinc3_playback.sv   Decimator on the edges of the whole-IP run
// ============================================================================

// Event times are whole femtoseconds
`timescale 1fs / 1fs

module sinc3_playback;

    logic        clk;
    logic        rst_n;
    logic        bs;
    logic        bit_taken;
    logic [24:0] dout;
    logic        dvalid;
    integer      samples;

    ts_sinc3 decimator (
        .clk    (clk),
        .rst_n  (rst_n),
        .bs     (bs),
        .dout   (dout),
        .dvalid (dvalid)
    );

    // Sample count and bit taken
    integer log_file;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            samples <= 0;
        else begin
            samples   <= samples + 1;
            bit_taken <= bs;
        end
    end

    // Logged half a cycle after each sample, once dout has settled
    always @(negedge clk) begin
        if (rst_n && samples > 0)
            $fwrite(log_file, "%0d %0d %0d %0d\n", samples, bit_taken, dout, dvalid);
    end

    // Playback
    integer         events_file;
    integer         events;
    integer         fields;
    longint         at;
    integer         clk_level, rst_level, bs_level;
    reg [8*80-1:0]  line;
    reg [8*80-1:0]  rest;

    initial begin
        log_file    = $fopen("sinc3_playback.txt", "w");
        events_file = $fopen("sinc3_events.txt", "r");
        if (events_file == 0)
            $fatal(1, "cannot open sinc3_events.txt");

        events = 0;
        while ($fgets(line, events_file)) begin
            fields = $sscanf(line, "%d %d %d %d %s", at, clk_level, rst_level, bs_level, rest);
            if (fields != 4 || $isunknown({at, clk_level, rst_level, bs_level}))
                $fatal(1, "event line %0d is garbled", events + 1);
            if (at < $time)
                $fatal(1, "event line %0d is out of order", events + 1);
            if ((clk_level | rst_level | bs_level) > 1 || clk_level < 0 || rst_level < 0 || bs_level < 0)
                $fatal(1, "event line %0d has a level other than 0 or 1", events + 1);

            #(at - $time);
            clk   = clk_level[0];
            rst_n = rst_level[0];
            bs    = bs_level[0];
            events = events + 1;
        end

        // Let the last edge's logging run before the file closes
        #1;
        $fclose(log_file);
        $display("events = %0d", events);
        $display("done");
        $finish;
    end

endmodule
