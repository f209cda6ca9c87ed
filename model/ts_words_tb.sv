// ============================================================================
// ts_words_tb.sv   Sensor, modulator and decimator over a list of points
// ============================================================================
// Runs in a folder that holds the sensor table, sensor.txt, and
// temperatures.txt with one point a line. Each point starts from its own
// reset and ends at the first valid word, printed as "word temperature dout
// cycles".
// The decimator is released one cycle after the modulator, so its first bit
// is the forced bit of cycle 0.
//
// Icarus 13 cannot pass a parameter on to a string parameter, so the file
// names are literals.

`timescale 1ns / 1ps

module ts_words_tb #(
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
    parameter integer LIMIT  = 1024           // cycles to the first valid word
);

    localparam real HALF = 0.5e9 / FCLK;   // ns

    logic        clk   = 1'b0;
    logic        rst   = 1'b1;
    logic        rst_n = 1'b0;
    logic        bs;
    logic [24:0] dout;
    logic        dvalid;
    real         temperature;
    real         vsens, rout;

    ts_sensor_model #(.TABLE("sensor.txt")) sensor (
        .temperature(temperature), .vsens(vsens), .rout(rout)
    );

    ts_modulator_model #(
        .CS1(CS1), .CDAC1(CDAC1), .CI1(CI1), .CS2(CS2), .CDAC2(CDAC2), .CI2(CI2),
        .GAIN1(GAIN1), .GAIN2(GAIN2), .VREFP(VREFP), .VREFN(VREFN), .VREFX(VREFX),
        .OFFSET(OFFSET), .FCLK(FCLK), .CP1(CP1), .CP2(CP2), .COUT(COUT)
    ) modulator (
        .clk(clk), .rst(rst), .vsens(vsens), .rout(rout), .bs(bs)
    );

    ts_sinc3 decimator (
        .clk(clk), .rst_n(rst_n), .bs(bs), .dout(dout), .dvalid(dvalid)
    );

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Points
    // ------------------------------------------------------------------------
    initial begin : points
        integer file, cycles;
        real    point;

        file = $fopen("temperatures.txt", "r");
        if (file == 0)
            $fatal(1, "ts_words_tb: cannot open temperatures.txt");

        while ($fscanf(file, "%f\n", point) == 1) begin
            rst         = 1'b1;
            rst_n       = 1'b0;
            #(HALF / 2) temperature = point;

            // Modulator released in CLK low, decimator after rising edge 0
            repeat (2) @(negedge clk);
            #(HALF / 2) rst = 1'b0;
            @(posedge clk);
            #(HALF / 2) rst_n = 1'b1;

            cycles = 0;
            do begin
                @(negedge clk);
                cycles = cycles + 1;
            end while (!dvalid && cycles < LIMIT);
            if (!dvalid)
                $fatal(1, "ts_words_tb: no valid word within %0d cycles at %g C", LIMIT, point);
            $display("word %.6f %0d %0d", point, dout, cycles);
        end
        if (!$feof(file))
            $fatal(1, "ts_words_tb: temperatures.txt holds a line that is not a temperature");
        $fclose(file);
        $display("done");
        $finish;
    end

endmodule
