// ============================================================================
// ts_sensor_model.sv   Sensor output against temperature, from a table
// ============================================================================
// TABLE holds rows "temperature_c vsens_v rout_ohm" in rising temperature.
// A temperature outside the table, or a table that cannot be read, stops
// the simulation with $fatal.

`timescale 1ns / 1ps

module ts_sensor_model #(
    parameter string TABLE = "sensor.txt"
) (
    input  real temperature,   // C
    output real vsens,         // V, unloaded
    output real rout           // ohm
);

    localparam integer ROWS = 1024;

    real    row_temperature [0:ROWS-1];
    real    row_vsens       [0:ROWS-1];
    real    row_rout        [0:ROWS-1];
    integer count;
    logic   loaded = 1'b0;

    // ------------------------------------------------------------------------
    // Table
    // ------------------------------------------------------------------------
    initial begin : load
        integer file, fields;
        real    t, v, r;

        file = $fopen(TABLE, "r");
        if (file == 0)
            $fatal(1, "ts_sensor_model: cannot open %s", TABLE);

        count = 0;
        fields = $fscanf(file, "%f %f %f\n", t, v, r);
        while (fields == 3) begin
            if (count == ROWS)
                $fatal(1, "ts_sensor_model: %s has more than %0d rows", TABLE, ROWS);
            if (count > 0 && t <= row_temperature[count - 1])
                $fatal(1, "ts_sensor_model: %s, row %0d: temperature does not rise", TABLE, count + 1);
            row_temperature[count] = t;
            row_vsens[count]       = v;
            row_rout[count]        = r;
            count = count + 1;
            fields = $fscanf(file, "%f %f %f\n", t, v, r);
        end
        if (!$feof(file))
            $fatal(1, "ts_sensor_model: %s, row %0d is not three numbers", TABLE, count + 1);
        $fclose(file);
        if (count < 2)
            $fatal(1, "ts_sensor_model: %s has %0d rows, at least 2 needed", TABLE, count);
        loaded = 1'b1;
        interpolate();
    end

    always @(temperature)
        if (loaded)
            interpolate();

    // ------------------------------------------------------------------------
    // Linear interpolation
    // ------------------------------------------------------------------------
    task automatic interpolate;
        integer k;
        real    w;

        if (temperature < row_temperature[0] || temperature > row_temperature[count - 1])
            $fatal(1, "ts_sensor_model: %g C lies outside %s", temperature, TABLE);

        k = 0;
        while (k < count - 2 && temperature > row_temperature[k + 1])
            k = k + 1;
        w     = (temperature - row_temperature[k]) / (row_temperature[k + 1] - row_temperature[k]);
        vsens = row_vsens[k] + w * (row_vsens[k + 1] - row_vsens[k]);
        rout  = row_rout[k]  + w * (row_rout[k + 1]  - row_rout[k]);
    endtask

endmodule

