.. ============================================================================
.. datasheet.rst   Datasheet of the temperature sensor IP
.. ============================================================================

==================================================
Supply-Insensitive Temperature Sensor, IHP SG13G2
==================================================

1. Description
==============

The IP measures die temperature on a 1.2 V rail that it shares with digital
logic. A four-transistor threshold-voltage cell with a self-biased pMOS
mirror gives a voltage VSENS that falls by 1.67 mV/K at typ (1.58 to 1.76
mV/K over the corners, sensor_dc, extracted) and does not follow the
supply, and a PTAT current from a weak-inversion beta multiplier cancels
most of its curvature. A second-order one-bit switched-capacitor
delta-sigma modulator at 1 MHz compares VSENS with the reference VREFX, and
the sinc3 decimator ts_sinc3 turns its bitstream into one 25-bit word every
256 us. After a two-point trim at 0 and 100 C the word gives the temperature
from -40 to 125 C.

The analog part, ts_top, is a set of hand-written SPICE subcircuits on the
kit's sg13_lv devices, rppd resistors and cap_cmim capacitors. The sensor
core ts_sensor is drawn and its rows are judged on the extracted netlist.
The decimator is synthesisable SystemVerilog, placed and routed by
OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform with the departures
from its stock settings listed in Section 4.2.

2. Ports
========

The analog top cell ts_top has the ports below.

========  =========  ==============================================================
Port      Direction  Function
========  =========  ==============================================================
VDD       supply     1.08 to 1.32 V, shared with logic
VSS       supply     ground
CLK       input      1 MHz, 50 % duty; P1 follows CLK high
RST       input      active high, asynchronous; released at the start of a P1;
                     held for at least 8 cycles with CLK running after power-up
VREFX     input      reference that VSENS is sampled against, 0.50 V
VREFP     input      upper DAC reference, 0.85 V
VREFN     input      lower DAC reference, 0.25 V
BS        output     bitstream, valid from 150 ns after CLK falls until the next fall
RSTN      output     synchronised reset, active low, for the decimator's rst_n
========  =========  ==============================================================

RSTN rises 0.52 to 1.26 ns after the CLK edge that starts the modulator's
first cycle, and BS makes its last change 1.3 to 3.3 ns after each CLK fall
(fast_hot to slow_cold, bitstream bench, transistors, signoff sim of
6d4cb08). The bench prints both at every corner. The project's rows
rstn_release_early and rstn_release_late hold the release of RSTN to 0.4
to 5.0 ns after the nearest CLK rising edge, and bs_valid holds the last
change of BS to at most 150 ns after each CLK fall, the figures that the
decimator's constraints assume.

The release figures above are for CLK edges of 2 ns through 1 kOhm, the
bitstream bench's drive, with 50 fF on RSTN. RSTN comes out of the reset synchroniser
that CLK clocks, so sharper CLK edges and a lighter load bring the release
earlier. The bench rstn_edge runs ts_modulator on transistors with the
drives and loads below and gives the earliest of two releases, in ns after
the CLK pin's mid-rail crossing (signoff sim of 6ebb552, one corner a run).
The source edges of 2, 0.5 and 0.1 ns give 1.6, 0.40 and 0.08 ns from 10 to
90 % at the CLK pin. The first row agrees with the bitstream bench's
figures within 0.01 ns.

==================  ============  =====  =========  ========
CLK drive           Load on RSTN  typ    slow_cold  fast_hot
==================  ============  =====  =========  ========
2 ns, 1 kOhm        50 fF         0.78   1.24       0.52
2 ns, 1 kOhm        5 fF          0.70   1.13       0.46
0.5 ns, 50 Ohm      50 fF         0.54   0.81       0.40
0.5 ns, 50 Ohm      5 fF          0.46   0.70       0.34
0.1 ns, 50 Ohm      50 fF         0.44   0.69       0.33
0.1 ns, 50 Ohm      5 fF          0.36   0.58       0.27
==================  ============  =====  =========  ========

With sharp CLK edges the release falls below the 0.4 ns of
rstn_release_early: at fast_hot with 0.5 ns edges and 5 fF, and with 0.1 ns
edges and either load, and at typ with 0.1 ns edges and 5 fF. ts_sinc3
takes rst_n only into the register that retimes the release to the falling
edge of CLK, about 500 ns away, so the decimator does not depend on this
margin. User logic timed on RSTN must allow for the earlier release with
its clock's edges and its load on RSTN. No drive sharper than 0.1 ns
through 50 Ohm and no load lighter than 5 fF was run.

The decimator ts_sinc3 has the ports below. Its rst_n is driven by RSTN, so
that the decimator's first bit is the forced bit of the modulator's first
cycle.

========  =========  ==============================================================
Port      Direction  Function
========  =========  ==============================================================
clk       input      CLK of the IP; bs is taken on the rising edge
rst_n     input      RSTN of the IP; asynchronous, the release retimed to the falling edge
bs        input      BS of the IP
dout      output     25-bit word, full scale 2^24; dout / 2^24 is the bit density
dvalid    output     one-cycle strobe with each new word, from the third word after reset
========  =========  ==============================================================

3. Operating conditions
=======================

The IP is specified under the conditions below.

=====================  ==================  ============================================
Quantity               Value               Note
=====================  ==================  ============================================
Supply                 1.08 to 1.32 V      1.2 V nominal
Temperature            -40 to 125 C        junction
Clock                  1 MHz               from the system; 256 cycles a word
VREFX, VREFP, VREFN    0.50, 0.85, 0.25 V  each through at most 1 kOhm
Process corners        tt, ss, ff          with the resistor and capacitor corners
=====================  ==================  ============================================

The hold of RST after power-up lets the switched-capacitor common-mode
feedback settle. The integrators' outputs start at VDD, and the feedback
needs the held cycles to bring them down to VCMO.

Below 1.08 V the sensor keeps running and nothing flags the low supply. At
0.6 V VSENS lies 19 to 117 mV below its value at the corner's supply at
typ, 32 to 188 mV at slow_cold and 10 to 15 mV at fast_hot over -40 to 125
C, which reads as up to 107 C too hot (sensor_low_supply bench at the
three corners, extracted, signoff sim of 90e4b64). A supply monitor outside
the IP must discard the words taken below 1.08 V.

4. Characteristics
==================

4.1 Temperature measurement
---------------------------

The table gives the specification's rows at the three corners, typ (tt,
1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, slow passives) and fast_hot
(ff, 1.32 V, 125 C, fast passives). Sensor rows sweep the temperature from
-40 to 125 C at each corner. Every figure is labelled with its source: the
model, the schematic, the extracted sensor, or transistors for the whole
circuit with the extracted sensor. The figures come from the CI run of
commit f61e90e (``.ci/run`` on a clean clone with an empty HOME,
2026-12-26).

======================================  ==========  ========  =========  ========  ==================
Row                                     Limit       typ       slow_cold  fast_hot  Source
======================================  ==========  ========  =========  ========  ==================
Sensor nonlinearity after trim          max 2.0 C   0.08 C    0.62 C     0.34 C    extracted
The same, 30 samples at typ (worst)     max 2.0 C   0.12 C                         extracted
Sensor shift, 1.08 to 1.32 V            max 3.0 C   0.73 C    0.86 C     0.71 C    extracted
The same, 30 samples at typ (worst)     max 3.0 C   0.73 C                         extracted
Sensor PSRR, DC to 1 MHz                min 26 dB   39.7 dB   39.5 dB    40.0 dB   extracted
Sensor PSRR at 1 MHz (stretch)          min 40 dB   40.0 dB   40.1 dB    40.1 dB   extracted
Settling after a 10 us ramp             max 20 us   2.5 us    6.9 us     0 us      extracted
Settling after a 1 ms ramp              max 20 us   0 us      0 us       0 us      extracted
Least core, branch or bias current      min 1.0 uA  1.92 uA   1.31 uA    3.02 uA   extracted
OTA1 DC gain, worse phase               min 60 dB   81.1 dB   83.7 dB    75.4 dB   schematic
OTA1 phase margin, worse phase          min 60 deg  89.4 deg  97.2 deg   87.2 deg  schematic
OTA2 DC gain, worse phase               min 60 dB   81.6 dB   84.3 dB    76.3 dB   schematic
OTA2 phase margin, worse phase          min 60 deg  70.6 deg  72.5 deg   65.9 deg  schematic
CMFB phase margin                       min 45 deg  81.2 deg  80.9 deg   82.3 deg  schematic
Density against prediction              max 0.02    0.0001    0.0036     0.0050    transistors
Model density against transistors       max 0.01    0         0          0.0039    model, transistors
Decimated temperature error after trim  max 2.5 C   0.18 C    0.46 C     0.32 C    model
Power at 1.2 V, 27 C                    max 200 uW  99.7 uW                        transistors
======================================  ==========  ========  =========  ========  ==================

The start-up rows run the extracted sensor with ts_bias from its schematic.
The samples are 30 fixed-seed mismatch runs at typ.

The sensor's noise is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. It is
16.4, 15.0 and 17.3 mK rms from 1 Hz to 1.95 kHz at the three corners,
referred to temperature through the slope, against the project's bound of
100 mK.

4.2 Modulator and decimator
---------------------------

The modulator is the Boser-Wooley loop with a1 = 0.2, b2 = 0.4, a2 = 0.5
and Cs / Cdac = 1.5. Its input is u = 1.5 (VSENS - VREFX) / (VREFP - VREFN),
and the bit density is (1 + u) / 2, from 0.15 to 0.85 over the sensor's span
at every corner. The decimator's figures below come from the same run.

==========================================  ========  ========  ======
Row                                         Limit     Value     Source
==========================================  ========  ========  ======
Failed checks of the decimator's testbench  max 0     0         logic
Unknown outputs after reset in Icarus       max 0     0         logic
Worst slack, slow library, 5 % derate       min 0 ns  0.344 ns  routed
Worst slack, fast library, 5 % derate       min 0 ns  0.115 ns  routed
Routing violations                          max 0     0         routed
==========================================  ========  ========  ======

The decimator has 1,787 cells without fill (187 flip-flops) on 23,239 um2 of
cell area, routed in 134 s. Setup has hundreds of nanoseconds to spare at
1 MHz, and both slacks are set by hold. After the whole-IP transient the
run's own CLK, RSTN and BS edges are played into the decimator in Icarus,
and its first word is compared with the bit-true sinc3 of the same 256 bits.
The two were equal at every corner in the CI run of f61e90e. The model's
window held as many ones as the transistors' at typ and slow_cold (131 and
203 of 256) and one fewer at fast_hot (50 against 51).

The flow is OpenROAD-flow-scripts on the ihp-sg13g2 platform. Its
configuration departs from the platform's settings and the flow's defaults
as listed below.

==========================  ===================  ====================  ==================================================
Setting                     Stock                Decimator             Reason
==========================  ===================  ====================  ==================================================
Routing tracks              platform's own       own, x pitch 0.48 um  the platform's tracks swap the x and y pitches and
                                                 and y pitch 0.42 um   miss the pins
                                                 on Metal1 to Metal5
Global routing adjustment   0.05                 0.3                   takes 30 % of the capacity of Metal2 to Metal5
                                                                       from global routing, no reason recorded
FILL_CELLS                  fill_1, fill_2,      fill_1, fill_2        decap cells are only clean when placed before
                            decap_4, decap_8                           detailed routing
PLACE_DENSITY               0.65                 0.60                  spreads the cells, no reason recorded
ABC_AREA                    0 (speed)            1 (area)              the 1 MHz clock leaves hundreds of nanoseconds
                                                                       of slack
CORNERS                     none (typical        slow fast             repair sees both libraries, so hold is fixed at
                            library alone)                             the fast corner too
HOLD_SLACK_MARGIN           none (0)             0.1 ns                hold repair aims at 0.1 ns, no reason recorded
CTS_CLUSTER_SIZE            none                 8                     the library's fanout limit of 8 binds the tree
CTS_BUF_DISTANCE            none                 100 um                clock buffer spacing, no reason recorded
SYNTH_HDL_FRONTEND          none (read_verilog)  slang                 reads the SystemVerilog source through slang,
                                                                       no reason recorded
OR_SEED                     none                 4217                  fixes the detailed router's seed, no reason recorded
==========================  ===================  ====================  ==================================================

Six of the settings have no recorded reason. The design review (entry 33)
reran the flow with the platform's stock settings and found that it routes
clean as well. They stay because the signed-off layout was made with them.

The modulator offset before trim comes from the transistors. With VSENS at
VREFX, integrator 1 and its sampler shift the density by up to 0.0049 in 30
mismatch samples at typ (row integrator1_mismatch, schematic), about 2.4 C
at the slope of 0.0021 per kelvin. At the corners the density corrected by
integrator 1's final state differs from (1 + u) / 2 by 4.2e-6, 1.9e-4 and
6.1e-6 at typ, slow_cold and fast_hot (row corrected_density, transistors).
Both figures come from the CI run of f61e90e. The model gives -0.00003,
-0.00051 and 0.00025 of full scale at 27 C (0.02, 0.23 and -0.13 C,
model_trim, same run), which is the sampler's load shift alone, because
the model's comparator and OTA offsets are zero and it has no charge
injection.

A 65,536-cycle run of the model at typ gives 0.54 mK rms of
quantisation noise in the decimator's band and a noise slope of 41 dB a
decade (spectrum bench, run by ``make plots`` on the tree of commit
79f2f53).

4.3 Using the word
------------------

A word is valid when dvalid is asserted. The first two words after reset
carry 0.169 and 0.835 of the kernel's weight and are not flagged. The
temperature is

    T = (dout / 2^24 - D0) / S

where D0 is the density at 0 C and S the slope in density per kelvin, both
taken from words at two known temperatures (0 and 100 C in the rows above).
The density falls with temperature, so S is negative (about -0.0021 /K).

5. Curves
=========

The curves below are drawn by ``make plots`` from a ``signoff sim`` run of
sensor_dc, sensor_psrr, model_trim and spectrum at the three corners, on
the tree of commit 79f2f53.

.. figure:: sensor_output.png

   VSENS against temperature, extracted.

.. figure:: sensor_error.png

   Error of VSENS after the trim at 0 and 100 C, extracted.

.. figure:: temperature_error.png

   Error of the decimated word after the same trim, model.

.. figure:: sensor_psrr.png

   Rejection of supply ripple at VSENS at typ, extracted.

.. figure:: bitstream_spectrum.png

   Spectrum of 65,536 bits at typ, model. The dashed line marks the
   decimator's band edge of 1.95 kHz.

.. figure:: ts_sensor_layout.png

   Layout of ts_sensor, 56,159 um2.

6. Model
========

The real-number model (model/ts_sensor_model.sv and
model/ts_modulator_model.sv) holds the sensor as a table of VSENS and its
output resistance against temperature, and the two integrators as difference
equations with the leakage and gain error of a finite OTA gain, the
capacitor ratios, the reference levels and the comparator's offset. The
sampler's kick on VSENS is taken as charge sharing with the sensor's output
capacitance, recovering through its output resistance for half a period.
Each bench that uses the model first runs the blocks at its own corner: the
sensor's DC sweep with a load step and a 1 MHz AC point, both OTAs' DC gain
and input capacitance with ts_bias, and the kit's cap_cmim at the sizes of
the modulator's netlist. The comparator's offset is zero at the corners,
which carry no mismatch, and the model has no OTA offset and no charge
injection. The OTA gains and input capacitances are taken at the corner's
own temperature and held over the whole sweep from -40 to 125 C, while only
the sensor's table follows the temperature.

7. Verification
===============

``signoff run`` judges every row on two configurations, signoff/tsense.toml
(the specification's rows, kind models) and signoff/ts_sensor.toml (DRC, LVS
and extraction of the drawn core). The whole circuit runs in ngspice for 256
cycles from reset at every corner, and the decimator then runs in Icarus on
the run's own CLK, RSTN and BS edges. Four planted faults are checked: a
start-up pull-up with its gate on VDD (start-up current), a decimal slip in
the width of the correction's output device (the model's temperature
error), a channel-track pitch under the Metal4 space rule (DRC), and a comb
delay register loaded from the wrong stage (the decimator's bench). Each was
caught in the CI run of commit f61e90e.

The items below are open and listed in signoff/pending.

==========================  =================================================================
Item                        Reason
==========================  =================================================================
bitstream_points            390 to 429 accepted time points a cycle in the whole-IP run
                            against 250, out of reach after three recorded attempts. The
                            forced points do not set the cost, and the CPU time follows the
                            Newton iterations.
bitstream_iterations        1,690 to 1,836 Newton iterations a cycle against 730, out of
                            reach after three recorded attempts (from 3,827 to 4,233 before
                            the run-cost work)
trim_search                 the digital trim search, named as later work, is not built (the
                            offset DAC ts_trimdac, the trim block ts_trim and the trim_search
                            bench)
remote_diode                the remote-diode input, named as later work, is not built (MODE,
                            D+ and D- on ts_top, the current units of ts_diode_bias and the
                            remote rows)
ota_gain_at_swing           at fs, 1.08 V and 125 C the OTA gain falls from 74.6 dB at zero
                            output to 58.0 dB at 0.4 V of differential output, and no row
                            measures the gain at swing
model_agreement_corrected   the agreement row counts ones in steps of 0.0039 of density, and
                            the model's density corrected by its final state is not yet held
                            against the transistors'
supply_noise                no bench drives the supply with a square locked to CLK, which
                            moves VSENS in steps of about 0.38 mV held for each half-period
drawn_core                  the long PB and BP tracks cost 2.4 dB of rejection at 1 MHz,
                            MBP1 and MBP2 sit in AB order, and the 20 pF decoupling capacitor
                            of ts_top is one device beyond the kit's largest MIM size
rule_tests                  the rule measurement has no wide-line cases on Metal3 to Metal5
                            and no case of a blocked or unconnected tie
block_operating_points      the deck benches are not failed on a singular matrix in their
                            logs, and ota_ac, sensor_dc and sensor_supply log one at some
                            corners and in many mismatch samples
==========================  =================================================================

Not covered by any run: mismatch samples of the whole-IP run, the whole-IP
run at the range crossings, and gate-level simulation of the routed
decimator.
