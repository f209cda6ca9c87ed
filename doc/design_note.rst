.. ============================================================================
.. design_note.rst   Port of the sensor cell from 90 nm to SG13G2
.. ============================================================================

===========================================
Design Note: Sensor Cell and First-Cut IP
===========================================

1. Sensor cell
==============

The sensor is the four-transistor threshold-voltage cell with the improved
bias circuit of "A Low-Power Supply-Insensitive Temperature Sensor in 90nm
CMOS Process" (Chen, Geiger, Huang), Section II.B. The copy of the paper has
lost its figures, so the circuit of its Figure 4 was rebuilt from equations 3
to 7, Table I and the text. The rebuilt cell is shown below.

.. code-block:: text

        VDD ----+----------+----------+----------+
                |          |          |          |
               M5 (diode) M6         M7         M8 --> SU (start-up sense)
                | PB       |          | N0
               MC          |         M0 (diode, narrow long)
                | D1       | VSENS    |
               M1          M3 (diode) |
                |          |    A     |
        VSS ----+          +----+-----+
                                |
                               M4 (diode)
                                |
                               VSS

1.1 Reconstruction
------------------

The text fixes the following, and each point is kept:

* M0 to M7 are saturated, and M0, M1 and M4 follow the square law of
  equations 3 to 5.
* M4 carries the currents of M0 and M1 (equation 6). In the rebuilt cell M6
  returns M1's current to the stack M3 over M4 and M7 feeds M0, so M4 carries
  the sum of both branches, and M0's share x of it is set by the ratio of M7
  to M6.
* M0 is biased by the mirror from the cell's own current, in place of the
  error amplifier of the conventional cell (Section II.A). Equation 7 pairs
  M0 with M6 and M1 with M7 through x and y, the current ratios of M0 and M7
  to the output current.
* Equation 1 gives the output's supply sensitivity through 1/gm3 + 1/gm4, so
  the output node sits on M3 stacked over M4.
* Table I makes M0 and M1 narrow and long and M3 and M4 wide and short, so M1
  sets the current while M3 and M4 run close to threshold.

M1's gate is on node A, one threshold of M4 above ground. M1 is 10 um long,
so its threshold is about 0.1 V lower than M4's, and the loop settles where
M1's overdrive is the difference of the two thresholds divided by one less
the loop gain. Mobility cancels to first order in that current, and VSENS =
VGS3 + VGS4 falls with both thresholds. The cell needs no error amplifier and
no resistor, and in the square law its output does not depend on VDD.

1.2 Port to 1.2 V
-----------------

The paper's cell runs from 1 V in 90 nm. The sg13_lv nMOS threshold is
0.42 V at L = 0.13 um and -40 C, and 0.05 V more at the slow corner, so two
short thresholds stacked under a pMOS mirror would not fit in 1.08 V. The
port therefore makes the following changes.

* M3 and M4 are 0.5 and 0.65 um long, where the threshold is about 0.27 V at
  -40 C. VSENS stays below 0.74 V at slow_cold.
* M1 and M0 are 10 um long. Long devices have the lower threshold on this
  kit, and M1 needs a threshold below M4's for the loop to have a solution.
* The pMOS mirror is 4 um long for output resistance.
* MC cascodes M1, because M1's drain otherwise follows PB and VDD. Without MC
  the supply shift was 4.6 C (schematic, see the design failures).
* A start-up branch (M8, MS3 and a weak pull-down) is added. The paper has
  none, but the cell has a stable state with no current.
* VSENS carries a 5 pF cap_cmim filter. It sets the rejection near 1 MHz and
  absorbs the charge that the sampler's Cs takes from VSENS once a cycle.

1.3 Sizing
----------

The sizes below were found by a search over the widths, lengths and mirror
ratios that held VSENS between 0.12 and 0.74 V at all three corners while
keeping the supply shift under 1.5 C. Nonlinearity stayed between 4.3 and 6
C over every point searched (DC sweeps of the cell alone, schematic), so the
present sizes are a first cut.

.. list-table:: Device sizes of ts_sensor
   :header-rows: 1

   * - Device
     - W / L (um)
     - Reason
   * - M5, M6, M7
     - 25, 16, 12.5 / 4
     - mirror, ratios 1 : 0.64 : 0.5
   * - M1
     - 20 / 10
     - sets the current from the threshold difference
   * - MC
     - 10 / 1
     - cascode of M1, gate on N0
   * - M0
     - 30 / 10
     - low VGS, so M7 and MC keep their headroom
   * - M3, M4
     - 32 / 0.5, 9.4 / 0.65
     - near threshold; the stack sets the 2.3 mV/K slope
   * - M8, MS3
     - 8 / 4, 0.3 / 2
     - start-up sense and injection
   * - MW1 to MW4
     - 0.15 / 10 each
     - 0.2 uA pull-down of the start-up sense node

1.4 Headroom at slow_cold
-------------------------

The operating point at ss, 1.08 V and -40 C is listed below, from an
operating-point run of the cell alone on the kit's models. The architecture
(Section 5) asks for 0.1 V between VDS and the saturation voltage of every
saturated device.

.. list-table:: Sensor operating point at slow_cold (VSENS = 0.735 V)
   :header-rows: 1

   * - Device
     - VDS (V)
     - VDSAT (V)
     - Margin (V)
     - ID (uA)
   * - M5 (diode)
     - 0.666
     - 0.197
     - 0.468
     - 15.3
   * - M6
     - 0.345
     - 0.212
     - 0.133
     - 12.1
   * - M7
     - 0.328
     - 0.213
     - 0.115
     - 9.6
   * - M1
     - 0.329
     - 0.171
     - 0.157
     - 15.3
   * - MC
     - 0.086
     - 0.119
     - -0.033
     - 15.3
   * - M0 (diode)
     - 0.357
     - 0.132
     - 0.225
     - 9.6
   * - M3 (diode)
     - 0.340
     - 0.090
     - 0.250
     - 12.1
   * - M4 (diode)
     - 0.395
     - 0.112
     - 0.283
     - 21.7

MC misses the margin. PB sits one pMOS VSG (0.67 V) below the 1.08 V
supply, which leaves 0.41 V for M1 and MC, against 0.49 V for both
saturation voltages and both margins. A wider M5 raises PB but also moved
the loop's operating point in the search, so the fix is left to the work
that closes the corners. M8 is in triode by design, because SU is pulled to
VDD once the cell runs.

1.5 Start-up
------------

With no cell current PB sits at VDD, M8 is off, the weak pull-down holds SU
at VSS, and MS3 (gate on SU) drives current into the stack. This holds in DC
as well as during a ramp, because the pull-down always conducts. Once M1
conducts, M8 copies 0.3 of its current into SU against the 0.2 uA
pull-down, SU rises to VDD and MS3 turns off. The start-up bench ramps the
supply over 10 us and 1 ms.

1.6 Junction areas
------------------

Every MOS device is instantiated with as, ad, ps and pd left at 0, so the
kit's subcircuits compute the junction areas and perimeters from w, l and ng.
Estimated wire loads are explicit capacitors in each cell.

2. Modulator
============

2.1 Loop scaling
----------------

The loop is the Boser-Wooley form with two delaying integrators, a1 = 0.2,
b2 = 0.4 and a2 = 0.5. The ported sensor spans 0.115 to 0.735 V over the
corners and the temperature range, far more than the 0.25 V that the
architecture (Section 4) assumed, so Cs / Cdac is 1.25 rather than 3.4. With
VREFX at 0.45 V and a 0.6 V DAC step the span maps to u between -0.70 and
+0.59, inside the loop's stable range. The capacitors are listed below.
Their sides are set once, at file level in ts_modulator.sp, and the
integrator 1 and ota_ac testbenches take them from there.

.. list-table:: Capacitors of the modulator
   :header-rows: 1

   * - Integrator
     - Cs (pF)
     - Cdac (pF)
     - Ci (pF)
     - Reason
   * - 1
     - 0.75
     - 0.60
     - 3.0
     - kT/C of 74 uV a sample, Cs / Cdac = 1.25, a1 = Cdac / Ci = 0.2
   * - 2
     - 0.50
     - 0.20
     - 1.0
     - a2 = Cs / Ci = 0.5, a2 b2 = Cdac / Ci = 0.2

2.2 Levels
----------

ts_bias makes both common-mode levels from the bench references with a
12-unit rppd string, never from VDD. The OTA output level VCMO is
(VREFP + VREFN) / 2 = 0.55 V and the input level VCMI is
VREFN + (VREFP - VREFN) / 12 = 0.30 V. In P1 the bottom plates of both Cdac
go to VCMO and their top plates to VCMI, in both integrators, so the charge
that Cdac carries in P2 also restores the OTA input common mode while the
floating Cs carries none. The string is a high-impedance source (about
170 kOhm at VCMO), so nothing but switched capacitors with a balanced charge
may load it.

Switches at the 0.3 V nodes are short nMOS devices, which keep about 0.2 V
of overdrive at slow_cold. Switches on mid-rail nodes (the sensor input, the
shorted sampler plates, the Cdac bottom plates in P1 and the output short in
reset) are transmission gates 0.5 um long, where the nMOS threshold is
lower. The DAC switches connect VREFP through pMOS and VREFN through nMOS
devices, both with full overdrive.

The OTA's switched-capacitor common-mode feedback refreshes its 153 fF
sensing capacitors from 153 fF refresh capacitors. At that ratio the output
level settles by about half its error a cycle, so it settles within a reset
of a few cycles even from an operating point, which leaves the charge of the
sensing capacitors undefined.

2.3 Clock generator
-------------------

ts_clkgen is written by hand from six gate subcircuits in the same file: an
inverter, NOR2, NOR3, NAND3, a static latch with a clear input and clocked
feedback, and an RC delay on rppd and cap_cmim (about 5 ns at typ). It has
90 transistors, against 186 in the first cut. Its parts are listed below.

.. list-table:: Parts of ts_clkgen
   :header-rows: 1

   * - Part
     - Transistors
     - Function
   * - clock inverter
     - 2
     - CLKB for the latches and P1
   * - reset synchroniser
     - 18
     - SR stage set in a CLK low phase once RST has fallen, and a latch that
       passes the release on the next rising CLK edge as RSTI and RSTIB
   * - enable
     - 20
     - two latches, the second opened by P1, giving RSTL one period after
       RSTI
   * - phases
     - 20
     - P1, P2 from NOR2 gates that wait for the other delayed phase, and
       P1D, P2D one RC delay later, each with its complement
   * - comparator clock
     - 6
     - CK = NOR(P1, P1D, RSTL)
   * - DAC phases
     - 24
     - PG = P2D while RDY is high or RSTL is asserted, and cross-coupled
       NAND3 gates that give DP or DN by D and DB, break before make

Each phase rises one RC delay after the delayed copy of the other has
fallen, and its own delayed copy follows it by one more RC delay, so the gaps
between P1 and P2 and between P1D and P2D are two RC delays. The clkgen_reset bench (schematic) gives the
figures below.

.. list-table:: Timing of ts_clkgen (clkgen_reset bench, schematic)
   :header-rows: 1

   * - Corner
     - Least gap (ns)
     - P1D lag (ns)
     - Shortest CK pulse (ns)
     - Reset errors
   * - typ
     - 11.1
     - 6.1
     - 505.6
     - 0
   * - slow_cold
     - 16.5
     - 8.9
     - 507.8
     - 0
   * - fast_hot
     - 8.4
     - 4.9
     - 504.5
     - 0

CK rises once P1D has fallen and falls with the next P1, so the comparator
decides after the sampling switches open and precharges at the start of P1,
10 ns after the CLK edge. RDY therefore stays high until P2D has fallen, and
the DAC gate needs no hold term. The comparator's precharge used to fall on
the CLK edge itself, in the same few hundred picoseconds as the whole clock
tree, and that burst stopped the simulator (Design Failures of the
Temperature Sensor, Section 2.2).

2.4 Reset and the first bit
---------------------------

RST clears every stage of the synchroniser and the enable at once, so the
integrators are held without a clock. Once RST has fallen, the SR stage is
set in the next CLK low phase and the release passes on the following
rising CLK edge, so RSTI falls at the start of a P1. A metastable SR stage
has the whole low phase to settle before it is sampled. The enable latches
delay RSTL by one more period, so the first comparator clock after release
is lost and the comparator's SR latch holds D = 0 until then. The first P2
therefore applies y = -1 whatever D was when RST was asserted. The second
enable latch opens with P1, so RSTL falls while P1 holds CK low, and no
short comparator clock follows the release.

During reset the input plates of Ci go to VCMI and the two outputs of each
integrator are shorted to each other. The common-mode feedback alone sets
the output level, and VCMO stays its reference and is never driven. RST must
be held for 8 cycles after power-up so that the feedback settles. The
bitstream bench holds it as long from its operating point and prints how far
the output and input levels of both integrators lie from VCMO and VCMI at
the end of each reset. The worst of both resets is 5.6 mV at typ, 2.6 mV at
slow_cold and 16.5 mV at fast_hot (bitstream bench, schematic), each on the
output level. At fast_hot that is the static error of the feedback: in the
running cycles the output level sits 13 to 27 mV above VCMO, depending on
the phase.

2.5 Whole-IP simulation
-----------------------

The whole IP runs in ngspice from reset for 256 cycles at each corner. A
short search run finds a cycle with D = 1 and measures the delays of the
phase edges behind the CLK edges, and the measured run asserts RST in that
cycle. Time points are forced every 1 ns from 1.5 ns before to 2.5 ns after
each CLK edge, each reset edge and each phase edge. Without them ngspice
stops with 'timestep too small' within some tens of cycles (Design Failures
of the Temperature Sensor, Section 2.2).

The profile below compares 30-cycle runs of the whole IP from reset at typ
(schematic), the first cut with its forced points through 25 ns after each
CLK edge and the present circuit with the bench's forced points, and gives
the whole bitstream bench at typ. Each is one ngspice thread on the same
machine.

.. list-table:: Run-time profile at typ (schematic)
   :header-rows: 1

   * - Quantity
     - First cut
     - Present
   * - PSP devices, whole IP
     - 411
     - 311
   * - of which in ts_clkgen
     - 186
     - 90
   * - of which in the two integrators' reset switches
     - 12
     - 8
   * - accepted time points a cycle, 30-cycle run
     - 660
     - 541
   * - rejected time points a cycle, 30-cycle run
     - 184
     - 151
   * - Newton iterations a cycle, 30-cycle run
     - 3057
     - 2464
   * - CPU seconds a cycle, 30-cycle run
     - 6.7
     - 3.6
   * - accepted time points a cycle, bitstream bench
     - 664
     - 548
   * - CPU seconds, whole bitstream bench
     - 1720
     - 1080

The cut came from two places. The clock generator lost 96 of its 186
transistors, which makes each Newton iteration about a third cheaper, and
the forced points now cover the bursts alone, about 17 ns of each half
period instead of 25 ns. The whole-IP run still takes more than twice the
480 s of one thread that the architecture allows, because each accepted
point costs about 7 ms, nine tenths of it in evaluating the PSP devices, and
the forced points hold about 400 of the 548 points a cycle.
The bitstream_points row bounds the accepted points a cycle at 250, where
the run would fit 480 s at that cost, and the bench prints its CPU seconds
beside it.
