.. ============================================================================
.. design_review.rst   Review findings, their fixes and their coverage
.. ============================================================================

==========================================
Design Review of the Temperature Sensor IP
==========================================

1. Findings
===========

The architecture ("Temperature Sensor IP on SG13G2: Architecture") was
reviewed before design work, and a second reading of it added two cases.
The review of the first cut and of the changed architecture added cases 15
to 22. The table below lists each finding with its failing case, its
severity, the fix taken and the bench, row or pending item that covers it.
A finding whose part is not built yet names the pending row that will carry
it.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Integrator 1 clips. With a1 = 0.5 the first integrator swings 1.56
       DAC steps for an input of 0.7, beyond the folded cascode's range.
     - high
     - a1 = Cdac1 / Ci1 = 0.2, b2 = 0.4, a2 = 0.5 (ts_modulator). Cs1 /
       Cdac1 = 1.25, set by the sensor span of 0.12 to 0.74 V.
     - bitstream prints swing1_v, swing2_v, out_min_v and out_max_v at
       every corner.
   * - 2
     - Phase margin shown only in P2. In P1 the hold loop with Ci alone is
       faster and has less margin, and OTA2 had no row at all.
     - medium
     - ota_ac measures both OTAs in P1 and P2 with their next-stage loads
       and prints the worse phase.
     - rows ota1_phase_margin, ota2_phase_margin, ota_cm_phase_margin.
   * - 3
     - Reset released into P2. The first bit depends on edge skew.
     - medium
     - ts_clkgen releases RSTI at a CLK rising edge through an SR stage
       and a latch, and suppresses the first comparator clock.
     - row clkgen_reset (release_in_p1, first_ck_suppressed and
       first_dac_is_dn counted in reset_errors) at every corner. The
       model agreement row is pending with the model.
   * - 4
     - Shorted Ci parks the OTA inputs at 0.55 V, where the pMOS pair has
       no tail headroom at slow_cold.
     - high
     - Reset ties the input plates of Ci to VCMI and shorts the two
       outputs, whose level the common-mode feedback sets (ts_integrator).
     - row density at slow_cold, which runs from reset; g1cm_v and g2cm_v
       printed by bitstream.
   * - 5
     - Offset of integrator 1 moves the density by (1 + Cs / Cdac) Vos /
       (2 VDAC), and corner runs never see it.
     - medium
     - OTA1's pair is 36 um by 1 um in six fingers (1.1 mV rms from a
       30-sample run of ota_ac made while sizing the pair, schematic).
     - row integrator1_mismatch (30 samples).
   * - 6
     - One sinc3 word from reset is not the density.
     - medium
     - Not built yet. dvalid from the third word, and model_trim runs three
       words per point.
     - pending: decimator_bench, temperature_error, and the decimator cell.
   * - 7
     - Supply rejection target below the slope floor.
     - medium
     - The corrected sensor's slope is -1.57 to -1.76 mV/K, and M1 is
       cascoded. The shift is 0.71 to 0.86 C at the corners (CI run of
       d758aa3, extracted).
     - rows supply_shift and supply_shift_mismatch.
   * - 8
     - The sensor's lower-supply case: slow_cold at 1.08 V.
     - high
     - Long M3, M4 (lower threshold) and the stack of the Design Note:
       Sensor Cell and First-Cut IP, Section 1.7. Every saturated device
       keeps at least 0.135 V of margin at slow_cold (CI run of d758aa3,
       extracted).
     - rows nonlinearity and supply_shift at slow_cold, and row
       sensor_margin of the project's configuration.
   * - 9
     - OTA gain target without margin for fast_hot.
     - medium
     - Gain-boosted folded cascode, 81.1 dB at typical and 75.4 dB at
       fast_hot (ota_ac in the CI run of d758aa3, schematic).
     - rows ota1_gain and ota2_gain at every corner.
   * - 10
     - Comparator below threshold at slow_cold.
     - medium
     - nMOS pair 0.5 um long (threshold about 0.32 V). 1.6 ns for 1 mV at
       slow_cold (comparator bench in the CI run of d758aa3, schematic).
     - row comparator_resolve of the project's configuration, at every
       corner.
   * - 11
     - Density rows too coarse to see a few kelvin.
     - medium
     - bitstream prints density_corrected and corrected_error from
       integrator 1's final state. The model is not built yet.
     - row corrected_density on the transistors, met at every corner
       (0.00017 at worst, CI run of d758aa3). The model's agreement on it
       is pending with the model.
   * - 12
     - A locked limits file of kind analog for the drawn sensor.
     - none
     - Not taken, as in the architecture, Section 7. The drawn core has a
       configuration of kind analog with its own limits and one row.
     - signoff/ts_sensor.toml (DRC, LVS, extraction and the nonlinearity
       row on ts_sensor alone).
   * - 13
     - The Cdac bottom plates' P1 level was undefined, yet it alone sets
       the OTA input common mode once Cs floats in P2.
     - high
     - In P1 both Cdac bottom plates go to VCMO = (VREFP + VREFN) / 2 and
       their top plates to VCMI, in both integrators. ts_bias makes both
       levels from the bench references.
     - rows ota1_input_cm and ota2_input_cm (0.25 to 0.35 V) from the
       whole-IP run at every corner.
   * - 14
     - Suppressing the first comparator clock does not force D = 0: an
       unclocked StrongARM holds the NAND latch, so D = 1 survives reset.
     - high
     - The SR latch has a reset input, RSTL from ts_clkgen, which holds
       D = 0 until the first enabled comparator clock. The bitstream bench
       asserts RST while D = 1 before the measured window.
     - rows comparator_reset and clkgen_reset, the bitstream bench
       (reset_cycle) and row function_typical.
   * - 15
     - The first cut's VSENS is a parabola of -4.4 uV/K^2, 5.1 to 5.3 C
       after the two-point trim against 2.0 C. M3 and M4 run at threshold
       while the loop current falls 4.6 times over the range, and the
       kit's threshold bends by -1.6 uV/K^2.
     - high
     - A weak-inversion beta multiplier on rppd mirrors a PTAT current of
       2.6 to 6.1 uA into VSENS (Design Note: Sensor Cell and First-Cut IP,
       Section 1.5). 0.08, 0.62 and
       0.34 C at typ, slow_cold and fast_hot, and at most 0.12 C in 30
       samples at typ (sensor_dc, CI run of d758aa3, extracted).
     - rows nonlinearity and nonlinearity_mismatch, extracted, and the
       analog configuration's row nonlinearity.
   * - 16
     - Reset tied the integrator outputs to VCMO, the common-mode
       feedback's own reference, and the OTA dragged the bias string: the
       outputs sat at 0.11 V and the inputs at 0.23 V in reset.
     - high
     - Reset shorts the outputs to each other and leaves their level to the
       feedback, whose refresh capacitors now equal its sensing ones. RST
       is held 8 cycles after power-up.
     - row reset_levels (both levels within 20 mV of VCMO and VCMI at the
       end of each reset) of the project's configuration, at every corner.
   * - 17
     - A cascoded pMOS output does not fit on VSENS at slow_cold, where
       VSENS reaches 0.76 V and leaves 0.32 V.
     - high
     - The branch feeds VSENS through MBO, one 8 um long pMOS of
       0.13 V saturation voltage with no cascode, after the ideal probe
       showed that node A needs twice the current for a worse error.
       MBO keeps 0.21 V of margin at slow_cold.
     - row sensor_margin (slow_cold) and the rows nonlinearity and
       supply_shift at slow_cold.
   * - 18
     - The correction raises the loop current and pushes MC, M6 and M7
       below their 0.1 V margin at slow_cold.
     - medium
     - MC's gate moved to the branch's cascode level BC, and the mirror was
       sized again in 10 / 8 um fingers so that PB sits 0.55 V above
       ground. The least margin at slow_cold is 0.135 V, on MBN2C
       (sensor_margin, extracted), with the slow_cold table in the Design Note:
       Sensor Cell and First-Cut IP, Section 1.7.
     - row sensor_margin of the project's configuration (at least 0.1 V at
       slow_cold).
   * - 19
     - A correction branch that stays off leaves VSENS 25 to 145 mV wrong
       while every start-up row passes.
     - high
     - The start-up bench counts the branch current, read as the voltage
       on RB over a replica resistor, among the currents that must exceed
       1 uA, and compares VSENS at the end of each ramp with the operating
       point. A planted fault ties the gate of the branch's start-up
       pull-up to VDD.
     - rows startup_current and startup_vsens, and the fault
       branch_startup_pullup, which fails startup_current.
   * - 20
     - The supply-shift row divides by the slope, which the correction
       lowers from 2.37 to about 1.6 mV/K.
     - medium
     - The slope stays at 1.57 to 1.76 mV/K. The cell's own shift was
       measured with an ideal branch current (0.36 to 0.67 C), and the
       branch moves by 46 to 55 nA over the supply, a fifth of what the
       rest of 3.0 C allows. The shift is 0.71 to 0.86 C (sensor_supply,
       extracted), inside the stretch goal of 1.0 C.
     - rows supply_shift, supply_shift_mismatch and supply_shift_stretch.
   * - 21
     - The whole-IP run took 1,371 to 1,807 s of one thread a corner
       against 480 s, with 186 transistors in ts_clkgen and time points
       forced through 25 ns after each clock edge.
     - medium
     - ts_clkgen hand-written with 90 transistors, the comparator's
       precharge moved off the CLK edge, forced points kept only through
       the switching bursts, every 0.5 ns. The run still takes 1348 to
       1493 s a corner and 586 to 657 points a cycle (CI run of d758aa3),
       so the row stays open as out of reach after three attempts.
     - row bitstream_points (accepted time points a cycle), with the CPU
       seconds printed beside it.
   * - 22
     - ota_ac rebuilt the integrator network with its own capacitor sizes.
     - low
     - ota_ac instantiates ts_ota, ts_integrator, ts_sampler and
       ts_comparator with the sizes set in ts_modulator.sp.
     - rows ota1_phase_margin, ota2_phase_margin and ota_cm_phase_margin.
