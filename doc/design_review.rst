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
to 22. The review of the trim search and the remote-diode input added cases
23 to 27, and the review of the release at commit 21bb608 added cases 28 to
40. A reading of the interface figures against the clock's edge rate added
case 41. The table below lists each finding with its failing case, its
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
       and a latch, and suppresses the first comparator clock. The model
       starts from zero states with y = -1.
     - row clkgen_reset (release_in_p1, first_ck_suppressed and
       first_dac_is_dn counted in reset_errors) at every corner, and row
       model_agreement (met at every corner, CI run of f61e90e).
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
     - ts_sinc3 asserts dvalid from the third word, and model_trim takes
       each point's first valid word from its own reset. The whole-IP run
       plays its own CLK, RSTN and BS edges into ts_sinc3 in Icarus and
       compares the first word with a bit-true sinc3 of the same bits.
     - rows decimator_bench and temperature_error, and sinc3_word_error
       printed by bitstream at every corner.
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
       integrator 1's final state. The model's own corrected density is not
       compared with it yet (entry 38).
     - row corrected_density on the transistors, met at every corner
       (0.00019 at worst, CI run of f61e90e), and pending row
       model_agreement_corrected.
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
       so the row stays open as out of reach after three attempts. The cost
       was traced further in entries 28 and 39.
     - row bitstream_points (accepted time points a cycle), open, and row
       bitstream_iterations of entries 28 and 39, with the CPU seconds
       printed beside them.
   * - 22
     - ota_ac rebuilt the integrator network with its own capacitor sizes.
     - low
     - ota_ac instantiates ts_ota, ts_integrator, ts_sampler and
       ts_comparator with the sizes set in ts_modulator.sp.
     - rows ota1_phase_margin, ota2_phase_margin and ota_cm_phase_margin.
   * - 23
     - The trim search aimed point 0 at the wrong end of the range. The
       density falls as the temperature rises, yet the target at 0 C was
       0.32, so the densities reach 0.10 to 0.12 at 100 C and 0.05 to 0.08
       at 125 C, where x2 reaches 0.79 to 1.10 in magnitude and integrator
       2 clips. At slow_cold the search needs VREFX near 0.81 V and ends at
       code 63.
     - high
     - Not built. When it is, the target becomes 0.85 - 0.7 (tref + 40) /
       165 (0.68 at 0 C), which puts VREFX between about 0.31 and 0.52 V,
       and the sign is taken from the transistors' slope in the trim_search
       bench.
     - pending row trim_search.
   * - 24
     - The trim was volatile and shared by both modes. ts_trim held the
       code, D0 and G with no port to load or read them, lost them at every
       power-up and every change of MODE, and kept one bank for both modes
       (a remote 100 C read as about -30 C). A search in remote mode moves
       VREFX, which the remote sampler never sees, and runs to an end of
       the range.
     - high
     - Not built. When it is, ts_trim gets load and read ports for the
       code, D0 and G, a power-on reset of its own and one bank for each
       mode. The code is searched in local mode only, and a change of mode
       or a reset aborts a search.
     - pending row trim_search.
   * - 25
     - The series-resistance pairs (I, 8I) and (2I, 16I) need 16 units, so
       their 2:1 falls outside the dynamic element matching, and 1 % of
       error in it leaves about 1.3 C of the line's drop. At 16 uA, -40 C
       and 1 kOhm lines D+ sits at 0.93 to 0.98 V, which leaves 5 to 50 mV
       for the current unit at 1.08 V. D+ settles to 0.1 % of dVBE in
       604 ns at 0.5 uA and 320 ns at 1 uA.
     - high
     - Not built. When it is, N = 4 with the pairs (I, 4I) and (2I, 8I),
       both from the nine rotated units, headroom is taken at the peak
       current 8I with both lines' drops, and I is about 1 uA.
     - pending row remote_diode.
   * - 26
     - Weighting the pairs 2 to -1 halves the mean input, so mapping the
       30 mV span onto 0.15 to 0.85 needs Cs / Cdac of about 56. That is
       34 pF (68 pF in a weight-2 cycle) and 1.5 us on D+, and at 125 C
       with 1 kOhm lines integrator 1 swings 1.2 to 1.9 units against 0.62.
     - high
     - Not built. When it is, Cs stays near 1 pF and the gain comes from a
       small remote Cdac, a1 and b2 fall to about 0.05 and 0.1 in remote
       mode, the offset charge is weighted 2 to -1 as well, and the
       rotation length is coprime with the sequence of pairs.
     - pending row remote_diode.
   * - 27
     - A change of MODE cannot be shown at transistor level. The first
       valid word comes 768 cycles after the change, so both directions
       need about 1,600 cycles of the whole IP, 13,600 to 15,000 s of one
       thread a corner at the whole-IP run's cost when reviewed.
     - medium
     - Not built. When it is, the change and the first valid word after it
       are shown in the model and in Icarus, and the transistors run only
       the reset release for about ten cycles after a change. The review
       placed ts_dem in the decimator's co-simulation, which the decimator
       has since left (entry 28).
     - pending row remote_diode. The decimator's part follows entry 28.
   * - 28
     - The whole-IP run's cost was put down to the forced time points (930
       to 1,032 accepted points a cycle). Changed one at a time over 20
       cycles at typ, the forced points left the iterations unchanged, the
       co-simulated decimator added 59 % (4,008 against 2,527 Newton
       iterations a cycle), and method = trap took another 19 % off with
       identical bits. 85 % of the points lie in four bursts after each
       clock edge, at the edge and at the three RC-delayed phase edges of
       ts_clkgen. CPU time follows the iterations, and a run with 412
       points a cycle cost about as much as one with 619.
     - medium
     - The decimator left the transient and runs in Icarus afterwards on
       the run's own edges (benches/sinc3_playback.sv, measure/interface.py).
       The operating point converges without a fallback (entry 29). Each
       delayed phase of ts_clkgen follows its phase by 0.5 to 1.1 ns, so two
       bursts follow each CLK edge in place of four. Of the solver settings
       in paired 30-cycle runs, trap and reltol = 2e-4 to 1e-3 moved
       integrator 2 by more than 0.1 mV, and the bench keeps trtol = 14.
       The bench fell from 3,827 to 4,233 Newton iterations a cycle to 1,690
       to 1,836 and from 2,127 to 2,345 s of one thread to 991 to 1,074 s
       (signoff sim of 21bb608 and of 6d4cb08), still 2.3 to 2.5 times the
       row's 730, which stays open with its best figure. With ideal phases
       in place of ts_clkgen's gates the iterations did not fall further.
     - row bitstream_iterations (Newton iterations a cycle from ngspice's
       rusage, at most 730), with the CPU seconds printed beside it, and
       the paired runs in Design Failures of the Temperature Sensor,
       Section 5.7.
   * - 29
     - Every whole-IP run started from a failed operating point. ngspice
       reported a singular matrix at NC of ts_bias, gmin and source
       stepping failed, and it fell back to a transient operating point.
       That costs time, can leave a latch metastable, and makes reltol =
       1e-3 fail outright.
     - medium
     - NC was not the cause. In operating point decks of the whole IP an
       ideal 1 GOhm from NC to VSS only moved the singular report to other
       nodes. The missing DC path was the OTA's common-mode control node
       CMC, which the switched-capacitor feedback holds as charge alone, and
       1 GOhm from CMC alone let the operating point converge. ts_ota now
       sinks 40 pA (0.23 nA at fast_hot) from CMC, biased from a branch
       of 17 to 40 nA, and a long device beside XM1C of ts_bias gives NC a
       path at zero current. The whole-IP run starts with CLK high, so the
       operating point is solved in P1 with every sampler and DAC plate
       driven, and the model's sensor sweep runs downwards from 125 C. Plain
       Newton still fails on the OTAs, and dynamic gmin stepping completes
       with no singular matrix at every corner. The deck benches ota_ac,
       sensor_dc and sensor_supply still log one at some corners and in
       mismatch samples (CI run of f61e90e), listed as an open item.
     - every run through benches/transient.py (the bitstream, integrator 1,
       model_trim and spectrum benches, and the model's block runs) fails
       when its log reports 'singular matrix' or 'transient op started';
       the deck benches do not yet (pending row block_operating_points).
   * - 30
     - The drawn core loses rejection at 1 MHz to its own routing. The
       extracted PSRR there is 40.04 to 40.10 dB against 41.4 to 42.6 dB
       on the schematic, so the 40 dB stretch row passes by 0.04 dB. The
       32 fF from BP to VSS and the 22 fF from PB to VSS come from tracks
       of 423 and 462 um to CPB and CBP at the far end of the cell, and
       removing them gives back the schematic's figure.
     - medium
     - Open. CPB and CBP are to move beside their mirror rows, or the
       tracks are to be flanked by VDD.
     - pending row drawn_core.
   * - 31
     - The rule measurement's tests cannot fail on Metal3 to Metal5. A
       space of 0.24 um in place of 0.6 um for M3.f, M4.f or M5.f passes all
       54 tests, because the wide-line cases cover Metal1, Metal2 and
       TopMetal2 only, and M5.f is the rule for the 59 um plates under the
       MIM capacitors. The tie search counts any contacted p+, so a blocked
       tie or one with no Metal1 to VSS would count.
     - medium
     - Open. Cases at 0.5 and 0.7 um and at a 9.9 um run on Metal3, Metal4
       and Metal5, and cases of a blocked and of an unconnected tie.
     - pending row rule_tests.
   * - 32
     - The datasheet's modulator offset before trim, up to 0.00051 of full
       scale (0.02 to 0.23 C), came from the model, whose comparator offset
       is 0 and which has no OTA offset or charge injection, so it was the
       sampler's load shift alone. The 30-sample integrator 1 row gives
       0.0048 of density, about 2.3 C.
     - medium
     - The datasheet takes the offset before trim from the transistors
       (CI run of f61e90e) and names the model's figure as the sampler's
       load shift.
     - the datasheet's offset paragraph, from rows integrator1_mismatch and
       corrected_density.
   * - 33
     - RSTN's release 0.52 to 1.26 ns after CLK and BS valid from 150 ns
       after CLK falls were quoted in the datasheet, the README and the
       decimator's constraints, and no bench printed either. The datasheet
       called the decimator's flow stock, although it overrides the
       tracks, a layer adjustment and the fill cells.
     - medium
     - The bitstream bench prints rstn_delay_min_ns, rstn_delay_max_ns and
       bs_delay_ns, held by the project's rows rstn_release_early (at least
       0.4 ns), rstn_release_late (at most 5.0 ns) and bs_valid (at most
       150 ns). The datasheet lists the flow's departures from the stock
       settings.
     - rows rstn_release_early, rstn_release_late and bs_valid at every
       corner.
   * - 34
     - The model takes the OTA gains and input capacitances at the corner's
       own temperature and reuses them from -40 to 125 C, while only the
       sensor table follows the temperature.
     - low
     - Limitation stated in the datasheet.
     - model_trim.
   * - 35
     - Supply noise locked to the clock becomes an offset. A 100 mV square
       wave at 1 MHz on VDD moves VSENS by only 9 to 15 uV on average, but
       as a step of about 0.38 mV held for each half-period (77 fF of
       coupling against the 10 pF filter). Logic on the shared rail
       switches at a fixed phase of the clock, which gives an offset of up
       to 0.23 C per 100 mV that the trim removes only if the activity
       during trim is the same. No PSRR row sees it.
     - medium
     - Open. A bench drives the supply with a square locked to CLK at two
       phases through the sampler and the modulator, with a row on the
       density shift, and the filter or the coupling changes if it misses.
     - pending row supply_noise.
   * - 36
     - MBP1 and MBP2 of the correction branch sit side by side in AB order,
       35 um apart, so the branch's mirror ratio sees the gradient. Each
       finger and dummy is its own active island, so the edge stress
       differs between the fingers of one device, which extraction does
       not model. About 45 % of the 529 by 106 um box is empty.
     - low
     - Open. ABBA for MBP1 and MBP2, shared diffusion with dummies at the
       finger pitch, and the capacitors folded over or beside the shorter
       band (about 25,000 to 32,000 um2 at 2:1).
     - pending row drawn_core.
   * - 37
     - The OTA's output cascodes lose their headroom when hot at low
       supply. The long diode that biases them gives a VCP of 0.539 V at
       typ, 0.377 V at ff, 1.08 V and 125 C, and 0.294 V at fs, 1.08 V and
       125 C. There XMB4C is in triode and XMPCP keeps 25 to 29 mV above
       its VDSAT, against 0.28 to 0.30 V at typ and slow_cold. The gain of
       74.6 dB at zero output at fs, 1.08 V and 125 C falls to 62.6 dB at
       0.3 V and 58.0 dB at 0.4 V of differential output, and integrator 1
       swung to 0.33 V in the whole-IP run at that corner. The gain row
       measures at zero output only.
     - high
     - Open. A replica bias for VCP that tracks the cascode's VSG and
       leaves its source device about VDSAT + 0.1 V, and a gain point at
       0.35 V of differential output in ota_ac as a row of the project.
     - pending row ota_gain_at_swing.
   * - 38
     - The model agreement row compares counts of ones in 256 bits, in
       steps of 0.0039 of density (about 1.9 C), and the window's end state
       alone moves a count by up to 0.005. The first 12 cycles at fs,
       1.08 V and 125 C show a step mismatch of 0.4 mV (0.65 % of the
       y = -1 step) between model and transistors, which the row reports
       as 0.
     - medium
     - Open. The model's density corrected by its final state against the
       transistors', as a row of the project with a bound of 0.001.
     - pending row model_agreement_corrected.
   * - 39
     - The whole-IP bench ran at 80 to 89 % of its time limit, 2,168 to
       2,410 s against 45 minutes on an idle machine. Run at a fifth corner
       beside a CI run, it reached cycle 254 of 260 at 45 minutes and lost
       every row of the bench.
     - medium
     - The run-cost cuts of entry 28. The bench now takes 991 to 1,074 s
       of one thread and at most 18.0 minutes of wall time with its three
       corners at once (signoff sim of 6d4cb08), and its limit is 40
       minutes, a little over twice that.
     - row bitstream_iterations, with the CPU seconds printed beside it.
   * - 40
     - The 20 pF decoupling capacitor of ts_top is one cap_cmim of
       13,225 um2, beyond the largest single device that the kit's MIM
       rules allow (5,625 um2). RST must be held for 8 clock cycles after
       power-up so that the common-mode feedback settles, and the
       datasheet's RST row did not say so.
     - low
     - The capacitor is still one device and is to be split into several.
       The datasheet's RST row now says that RST must be held for 8 cycles
       with CLK running after power-up.
     - pending row drawn_core for the capacitor. The datasheet, and the
       bitstream bench, which holds RST for 8 cycles from the operating
       point.
   * - 41
     - The README, the datasheet and the decimator's constraints gave the
       release of RSTN as 0.52 to 1.26 ns after CLK with no condition on
       the clock, but RSTN comes out of the synchroniser that CLK clocks,
       and the figure holds for the bitstream bench's 2 ns CLK edges and
       50 fF on RSTN only. With 0.1 ns edges through 50 Ohm and 5 fF on
       RSTN it rises 0.27 ns after CLK at fast_hot and 0.36 ns at typ,
       below the 0.4 ns of rstn_release_early (rstn_edge, ts_modulator on
       transistors, signoff sim of 6ebb552).
     - low
     - No circuit change: ts_sinc3 takes rst_n only into the register that
       retimes the release to the falling edge of CLK, and no requirement
       limits this delay. The README, the datasheet's Section 2 and the
       constraint file state the CLK edge of their figures, and the
       datasheet gives the release for three CLK drives and two loads.
       The constraint file's delays are unchanged.
     - bench rstn_edge (no row), run with signoff sim for the datasheet;
       rows rstn_release_early and rstn_release_late for the bitstream
       bench's drive.
