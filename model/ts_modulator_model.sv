// ============================================================================
// ts_modulator_model.sv   Real-number model of the second-order modulator
// ============================================================================
// x1 and x2 are the integrator outputs in units of VREFP - VREFN. A finite
// OTA gain leaves part of the summing-node charge on the OTA input, which
// gives each integrator a leak p and a gain error g. CP1 and CP2 are the
// capacitance on the summing nodes besides Cs, Cdac and Ci.
//
// Each P1 the sampler's left plate, left at the mid-level of VSENS and
// VREFX by P2, shares charge with the sensor's output capacitance COUT, and
// the kick settles through rout for half a period. The value sampled is
// taken in the periodic steady state, since the phases run through reset.
// For rout COUT well above the period it tends to the mean load, VSENS less
// rout Cs1 FCLK (vin - VREFX) / 2. With the sensor's filter and about
// 10 kOhm the kick has largely settled by the end of P1, so the sampled
// shift is well below the mean one.

`timescale 1ns / 1ps

module ts_modulator_model #(
    parameter real CS1    = 0.9e-12,   // sampling capacitor of integrator 1 (F)
    parameter real CDAC1  = 0.6e-12,   // DAC capacitor of integrator 1
    parameter real CI1    = 3.0e-12,   // integrating capacitor of integrator 1
    parameter real CS2    = 0.5e-12,
    parameter real CDAC2  = 0.2e-12,
    parameter real CI2    = 1.0e-12,
    parameter real GAIN1  = 1.0e4,     // OTA open-loop DC gain (V/V)
    parameter real GAIN2  = 1.0e4,
    parameter real VREFP  = 0.85,
    parameter real VREFN  = 0.25,
    parameter real VREFX  = 0.50,
    parameter real OFFSET = 0.0,       // comparator input offset (V)
    parameter real FCLK   = 1.0e6,
    parameter real CP1    = 0.0,       // summing-node parasitic of integrator 1 (F)
    parameter real CP2    = 0.0,
    parameter real COUT   = 10.0e-12   // sensor output capacitance (F)
) (
    input  logic clk,
    input  logic rst,     // active high, asynchronous
    input  real  vsens,   // unloaded sensor output (V)
    input  real  rout,    // sensor output resistance (ohm)
    output logic bs
);

    // ------------------------------------------------------------------------
    // Loop coefficients
    // ------------------------------------------------------------------------
    localparam real STEP  = VREFP - VREFN;
    localparam real A1    = CDAC1 / CI1;
    localparam real A2    = CS2 / CI2;
    localparam real A2B2  = CDAC2 / CI2;

    // Charge on the summing node, over Ci, at the end of the hold (P1) and
    // of the transfer (P2)
    localparam real HOLD1 = 1.0 + (1.0 + CP1 / CI1) / GAIN1;
    localparam real SUM1  = 1.0 + (1.0 + (CP1 + CS1 + CDAC1) / CI1) / GAIN1;
    localparam real HOLD2 = 1.0 + (1.0 + CP2 / CI2) / GAIN2;
    localparam real SUM2  = 1.0 + (1.0 + (CP2 + CS2 + CDAC2) / CI2) / GAIN2;

    localparam real P1    = HOLD1 / SUM1;
    localparam real G1    = 1.0 / SUM1;
    localparam real P2    = HOLD2 / SUM2;
    localparam real G2    = 1.0 / SUM2;

    localparam real PHASE = 0.5 / FCLK;
    localparam real SHARE = CS1 / (COUT + CS1);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    real    x1, x2, x1_next;
    real    y, u, vin, kick, settle1, settle2;
    logic   running;
    integer cycle;

    // Cycle 0 starts at the first rising edge with rst low
    always @(posedge clk or posedge rst)
        if (rst)
            running <= 1'b0;
        else
            running <= 1'b1;

    // ------------------------------------------------------------------------
    // One cycle: comparison as P1 ends, charge transfer in P2
    // ------------------------------------------------------------------------
    always @(negedge clk or posedge rst) begin
        if (rst) begin
            x1    = 0.0;
            x2    = 0.0;
            cycle = 0;
            bs   <= 1'b0;
        end else if (running) begin
            // The first comparator clock after reset is suppressed: y = -1
            if (cycle == 0)
                y = -1.0;
            else
                y = (x2 * STEP - OFFSET > 0.0) ? 1.0 : -1.0;
            bs <= (y > 0.0);

            // Input as sampled at the end of P1
            if (rout > 0.0) begin
                settle1 = $exp(-PHASE / (rout * (COUT + CS1)));
                settle2 = (COUT > 0.0) ? $exp(-PHASE / (rout * COUT)) : 0.0;
                kick    = settle1 * SHARE * (vsens - VREFX) / 2.0
                        / (1.0 - settle1 * (1.0 - SHARE) * settle2 - settle1 * SHARE / 2.0);
            end else begin
                kick    = 0.0;
            end
            vin = vsens - kick;
            u   = (CS1 / CDAC1) * (vin - VREFX) / STEP;

            x1_next = P1 * x1 + G1 * A1 * (u - y);
            x2      = P2 * x2 + G2 * (A2 * x1 - A2B2 * y);
            x1      = x1_next;
            cycle   = cycle + 1;
        end
    end

endmodule
