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
CMOS Process" (Chen, Geiger, Huang), Section II.B, with a PTAT current added
to its output stack to cancel the curvature of VSENS. The copy of the paper
has lost its figures, so the circuit of its Figure 4 was rebuilt from
equations 3 to 7, Table I and the text. The cell is shown below.

.. code-block:: text

        VDD ----+----------+----------+----------+
                |          |          |          |
               M5 (diode) M6         M7         MBO (gate BP, from the branch)
                | PB       |          | N0       |
     BC -----> MC          +----------|----------+ VSENS
                | D1       |          |
     A ------> M1         M3 (diode) M0 (diode)
                |          |    A     |
        VSS ----+          +----+-----+
                                |
                               M4 (diode)
                                |
                               VSS

The correction branch is a beta multiplier with cascodes and its own
start-up, shown below. MBO mirrors its current into VSENS, and its cascode
level BC also biases MC.

.. code-block:: text

        VDD ----+------------+------------+
                |            |            |
              MBP1 (diode)  MBP2         MBO --> VSENS
                | BP         | BC
     BC ----> MBN2C        MBN1C (diode)         start-up: MBSP pulls BS up,
                | BX         | BN                MBSN (gate BN) pulls it down,
     BN ----> MBN2         MBN1 (diode)          MBSI (gate BS) from BP to BC
                | BR         |
               RB            |
                |            |
        VSS ----+------------+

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

* M3 and M4 are 0.65 um long, where the threshold is about 0.3 V at -40 C.
  Both use the same 4.7 um finger, so they can share one common-centroid
  group. VSENS stays below 0.74 V at slow_cold.
* M1 and M0 are 10 um long. Long devices have the lower threshold on this
  kit, and M1 needs a threshold below M4's for the loop to have a solution.
* The pMOS mirror is 8 um long for output resistance, in 10 um fingers wide
  enough to hold PB 0.55 V above ground at slow_cold.
* MC cascodes M1, because M1's drain otherwise follows PB and VDD. Without MC
  the supply shift was 4.6 C (schematic, see the design failures). Its gate
  is on the branch's level BC.
* Every wide device is split into fingers of 2 to 10 um, because the kit's
  model does not scale single fingers wider than about 12 um (Section 1.4).
* The correction branch (Section 1.5) adds a PTAT current to VSENS. It
  replaces the first cut's start-up, because the cell cannot stay off while
  the branch runs (Section 1.8).
* VSENS carries a 10 pF cap_cmim filter, and PB and BP are decoupled to VDD
  by 1.5 pF each (Section 1.9).

1.3 Curvature
-------------

The first cut's VSENS was a clean parabola of -4.4 uV/K^2, 5.1 to 5.3 C
after the two-point trim at 0 and 100 C at the three corners, with its
largest error at -40 C, and its slope grew from -2.15 mV/K at 0 C to -2.6
mV/K at 100 C (sensor_dc, schematic). The review of the first cut traced it
to two terms of about equal size (Temperature Sensor IP on SG13G2:
Architecture, Section 5.1). The kit's operating-point threshold of M1 and of
M4 bends by about -1.6 uV/K^2. M3 and M4 run at or below threshold (VGS4 -
Vth4 from +53 mV at -40 C to -12 mV at 125 C, typical), where VGS carries
n UT ln(I), and the loop current falls 4.6 times over the range (M1 carries
10.7 uA at -40 C and 2.3 uA at 125 C, typical), so the slope of that term
grows with temperature. A search over widths, lengths and mirror ratios
stalled at 4.3 C, because it cannot leave this mechanism. A stack current
that rises with temperature bends the log term the other way.

The mechanism was first tested with an ideal current I0 (T / 300 K) forced
into VSENS of the first cut. The table below gives the error after the trim
from DC sweeps of temperature at each corner (plain decks outside the
benches, schematic). The probe is no part of the design.

.. list-table:: First cut with an ideal PTAT current into VSENS (schematic)
   :header-rows: 1

   * - I0 at 300 K
     - typ
     - slow_cold
     - fast_hot
     - Slope at fast_hot
   * - none
     - 5.32 C
     - 5.28 C
     - 5.09 C
     - -2.45 mV/K
   * - 3 uA
     - 0.84 C
     - 1.66 C
     - 0.55 C
     - -1.67 mV/K
   * - 5 uA
     - 0.22 C
     - 0.87 C
     - 0.20 C
     - -1.50 mV/K

The slow_cold corner needs the most current and fast_hot the least, because
there the slope reaches the floor of 1.5 mV/K first, and a current set by
rppd moves the wrong way (0.91 of typical with res wcs at slow_cold, 1.11
with res bcs at fast_hot). With those factors, 3.5 uA at 300 K gave 0.61,
1.56 and 0.35 C for a current proportional to T, and 0.25, 0.82 and 0.74 C
for one proportional to T^1.3 (the same probe runs). The same probe into node
A needs about twice the current for a worse result (1.25 C at 5 uA and 0.53
C at 10 uA at typical, Temperature Sensor IP on SG13G2: Architecture, Section
5.1), so the branch feeds VSENS.

1.4 Fingers and the kit's model
-------------------------------

The first cut used single fingers of 12.5 to 32 um. The kit's subcircuits do
not scale such fingers like their fingered equivalents. At L = 4 um and VSG
= 0.6 V a single pMOS finger of 50 um carries 0.19 uA/um against 0.70 uA/um
for ten fingers of 5 um, and an nMOS of 32 / 0.5 um in one finger carries
twice the current per um of eight 4 um fingers (operating points of single
devices, typ, model). A layout with fingers would therefore not have matched
the first cut's schematic. With its widths split into fingers of about 5
um (and its start-up pull-down in 0.3 um wide devices), the first cut drew
4.7 uA at typical instead of 15 uA, and its slope at slow_cold rose to -2.7
mV/K (sensor_dc deck, schematic). The cell was sized again
in fingers, with the correction branch present.

1.5 Correction branch
---------------------

The branch is a beta multiplier in weak inversion. MBN2 is eight units of
MBN1 with RB in its source, and the loop sets a voltage of about n UT ln 8
across RB, 77 mV at 27 C (typical). RB is 41 kOhm of rppd, so each branch
carries 1.3 to 3.0 uA over the corners and the temperature range, and MBO,
eight units of MBP1, returns twice that into VSENS. The current grows as
T^1.1, and at 300 K it is 0.88 and 1.14 times its typical value at
slow_cold and fast_hot, mostly through rppd's corner (branch alone, plain
deck, schematic).

The cascodes MBN1C and MBN2C hold the drain of MBN2 near the level of MBN1,
and every pMOS of the branch is 8 um long. The same branch without the
cascodes moved its output current by 6.3% over 1.08 to 1.32 V, and with them
by 1.2% (branch alone into 0.5 V, typ, plain deck, schematic). Inside the
cell the movement is 1.1 to 1.6% (Section 1.9). MBO is one long pMOS with
no cascode, because VSENS reaches 0.74 V at slow_cold and leaves MBO 0.34 V.
Its saturation voltage there is 0.13 V.

BC sits two nMOS VGS above ground (0.69 V at slow_cold) and does not follow
VDD, so it also serves as the gate of MC. It puts D1 at 0.30 V at slow_cold,
which shares the 0.55 V below PB between M1 and MC with at least 0.15 V of
margin each.

1.6 Sizing
----------

The sizes are listed below. Devices that must match are built from one
finger each: 10 / 8 um for the mirror, 5 / 10 um for M0 and M1, 4.7 / 0.65
um for M3 and M4, 2 / 4 um for the branch's nMOS, 4 / 1 um for its cascodes
and 4 / 8 um for its pMOS. The output of two branch currents was chosen from
runs of the whole cell. At 1.5 branch currents the error rose to 0.96 C at
slow_cold and 0.74 C at fast_hot, and at 2.5 the slope at fast_hot fell to
1.51 mV/K, at the floor (sensor_dc deck with MBO changed, schematic). MBN2C
has two fingers to MBN1C's one. Four fingers would put BX 16 mV higher and
leave MBN2C 0.091 V at the resistor's low corner (Section 1.7).

.. list-table:: Device sizes of ts_sensor
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Reason
   * - M5, M6, M7
     - 160, 100, 80
     - 8
     - 16, 10, 8
     - mirror, ratios 1 : 0.625 : 0.5
   * - M1, M0
     - 40, 60
     - 10
     - 8, 12
     - M1 sets the current from the threshold difference
   * - MC
     - 20
     - 1
     - 4
     - cascode of M1, gate on BC
   * - M3, M4
     - 56.4, 18.8
     - 0.65
     - 12, 4
     - near threshold, the stack sets the slope
   * - MBN1, MBN2
     - 8, 64
     - 4
     - 4, 32
     - K = 8, weak inversion
   * - MBN1C, MBN2C
     - 4, 8
     - 1
     - 1, 2
     - cascodes, BC level
   * - RB (rppd)
     - 0.5
     - 79
     - 1
     - 41 kOhm, 1.9 uA a branch at 27 C
   * - MBP1, MBP2, MBO
     - 16, 16, 32
     - 8
     - 4, 4, 8
     - branch mirror, output of two branch currents
   * - MBSP, MBSN, MBSI
     - 0.3, 4, 1
     - 50, 4, 1
     - 1, 2, 1
     - start-up pull-up, sense and injector
   * - CF, CPB, CBP (cap_cmim)
     - 81.6, 31.6, 31.6
     - 81.6, 31.6, 31.6
     - 1
     - 10 pF output filter, 1.5 pF gate decoupling to VDD

1.7 Headroom at slow_cold
-------------------------

The operating point at ss, 1.08 V and -40 C is listed below, from the
sensor_margin bench at slow_cold (schematic). The architecture (Section 5)
asks for 0.1 V between VDS and the saturation voltage of every saturated
device. The bench finds each device of the schematic among the simulated
instances by its drain, gate and source nets, because an extracted netlist
renumbers its instances but keeps its net names. A copy of the netlist with
every finger a renumbered device of its own, every other one reversed, and
a dummy beside each device gave the same table (plain deck, slow_cold,
schematic). MBSN and MBSI
are left out: once the branch runs, MBSN holds BS at 11 mV in triode and
MBSI is off.

.. list-table:: Sensor operating point at slow_cold (VSENS = 0.738 V)
   :header-rows: 1

   * - Device
     - VDS (V)
     - VDSAT (V)
     - Margin (V)
     - ID (uA)
   * - M5 (diode)
     - 0.530
     - 0.131
     - 0.399
     - 14.7
   * - M6
     - 0.342
     - 0.131
     - 0.211
     - 9.1
   * - M7
     - 0.352
     - 0.131
     - 0.220
     - 7.3
   * - M1
     - 0.296
     - 0.138
     - 0.158
     - 14.7
   * - MC
     - 0.254
     - 0.101
     - 0.153
     - 14.7
   * - M0 (diode)
     - 0.354
     - 0.107
     - 0.247
     - 7.3
   * - M3 (diode)
     - 0.363
     - 0.088
     - 0.275
     - 11.7
   * - M4 (diode)
     - 0.375
     - 0.099
     - 0.276
     - 19.0
   * - MBN1 (diode)
     - 0.323
     - 0.098
     - 0.225
     - 1.30
   * - MBN1C (diode)
     - 0.367
     - 0.092
     - 0.276
     - 1.30
   * - MBN2
     - 0.280
     - 0.086
     - 0.194
     - 1.31
   * - MBN2C
     - 0.223
     - 0.089
     - 0.134
     - 1.31
   * - MBP1 (diode)
     - 0.520
     - 0.126
     - 0.394
     - 1.31
   * - MBP2
     - 0.390
     - 0.126
     - 0.264
     - 1.30
   * - MBO
     - 0.342
     - 0.126
     - 0.216
     - 2.60
   * - MBSP
     - 1.069
     - 0.506
     - 0.563
     - 0.17

The least margin is that of MBN2C, 0.134 V. The project's row
sensor_margin holds it to 0.1 V at slow_cold. At the crossing of the slow
process with the low resistor corner (ss, res bcs, 1.08 V, -40 C), where the
branch current is highest, the least margin is 0.107 V, again MBN2C (plain
deck, schematic).

1.8 Start-up
------------

With the branch off, BN is at VSS, MBSN is off, and MBSP pulls BS towards
VDD, so MBSI draws current from BP into BC and turns the branch on. MBSN can
then sink half a branch current against the 0.1 to 0.4 uA of MBSP, BS falls
below 25 mV and MBSI is off. This holds in DC as well as during a ramp.

The cell has no start-up of its own. While the branch runs, MBO drives 2.6 uA
or more into M3 and M4, and MC's gate sits on BC, so M1 conducts and the
mirror turns on. With MC's gate on N0, as in the first cut, the cell stayed
in a state with no current of its own at slow_cold after a 10 us ramp,
because N0 needs M7's current to open MC (design failures, Section 1.7). A
dead branch
therefore leaves the whole sensor off, which the current row sees.

The start-up bench ramps the supply over 10 us and 1 ms, and prints the
least of the sensor supply current, the modulator bias current and the
branch current at the end of either ramp. The branch current is the voltage
on RB over a replica of RB in the bench, so it needs no device in the cell
and still reads right on an extracted netlist. The bench also compares
VSENS at the end of each ramp with the operating point of the same corner;
the project's row startup_vsens holds that difference to 1 mV, which is
0.7 C at the slope floor, while a stuck branch would move VSENS by 25 to
145 mV. The 10 us ramp was also run outside the benches at tt with typical
resistors, at ss and ff with both resistor corners, and at sf and fs with
typical resistors, each at 1.08 and 1.32 V and at -40, 27 and 125 C (42
runs, schematic). VSENS ended within 1 uV of the operating point in each.

1.9 Supply rejection and output resistance
------------------------------------------

The supply shift divides by the slope, which the correction lowers to 1.57
to 1.75 mV/K. The cell's own shift was measured with the branch replaced by
an ideal current equal to the branch current of the same corner, and the
remainder of the 3.0 C sets how far the branch current may move over 1.08
to 1.32 V, through the output resistance at the worst temperature. The table
below gives these figures (plain decks outside the benches and
sensor_supply, schematic).

.. list-table:: Supply shift of the cell and allowance of the branch (schematic)
   :header-rows: 1

   * - Corner
     - Cell with ideal branch current
     - Whole sensor
     - Slope
     - Largest output resistance
     - Allowed branch movement
     - Branch movement
   * - typ
     - 0.50 C
     - 0.73 C
     - -1.67 mV/K
     - 15.3 kOhm
     - 272 nA
     - 47 nA (1.3%)
   * - slow_cold
     - 0.67 C
     - 0.86 C
     - -1.75 mV/K
     - 15.4 kOhm
     - 266 nA
     - 46 nA (1.6%)
   * - fast_hot
     - 0.36 C
     - 0.71 C
     - -1.57 mV/K
     - 14.4 kOhm
     - 288 nA
     - 55 nA (1.1%)

The allowed movement is (3.0 C less the cell's own shift) times the slope
over the largest output resistance. The branch uses a fifth of it or less,
and the whole sensor also meets the stretch goal of 1.0 C at each corner.

The correction lowers the output resistance of VSENS, so the pole of the
filter moves above 1 MHz and the filter no longer sets the rejection there,
which now rests on the cell. The wire loads of PB and BP pull those gates
towards VSS and cost 0.5 to 0.7 dB each. With 5 pF and no decoupling the
least rejection is 38.3 to 39.2 dB, and 1.5 pF from each gate node to VDD
with a 10 pF filter add about 2 dB (sensor_psrr deck, schematic). The larger
filter slows the recovery from the sampler's kick, but VSENS still settles
within P1, as shown below.

The DC output resistance of VSENS was measured with a current step of 0.1 uA
drawn from VSENS in a plain deck, and is listed below (schematic).

.. list-table:: DC output resistance of VSENS (schematic)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - typ
     - 10.1 kOhm
     - 13.3 kOhm
     - 15.3 kOhm
   * - slow_cold
     - 8.1 kOhm
     - 11.8 kOhm
     - 15.4 kOhm
   * - fast_hot
     - 11.7 kOhm
     - 13.7 kOhm
     - 14.2 kOhm

The sampler draws a mean current of about Cs f (VSENS - VREFX) / 2 from
VSENS. With Cs = 0.9 pF, f = 1 MHz and VREFX at 0.50 V, the middle of the
range of VSENS, that current shifts the mean of VSENS by at most 1.06, 0.86
and 1.55 mV at typ, slow_cold and fast_hot over -40 to 125 C, the most at
fast_hot and 125 C, where VSENS is lowest. The value that the sampler takes
at the end of P1 moves much less, because VSENS recovers within P1 with a
time constant of about 0.15 us. An emulated sampler (ideal switches around
0.9 pF, plain deck, schematic) gave 0.19 mV there against a mean shift of
1.51 mV.

1.10 Results
------------

The figures of the sensor at the three corners are listed below, from the
benches named in each row (signoff sim at each corner, schematic).

.. list-table:: Sensor figures (schematic)
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
     - Bench
   * - Nonlinearity after the trim at 0 and 100 C
     - 0.09 C
     - 0.62 C
     - 0.32 C
     - sensor_dc
   * - Slope between 0 and 100 C
     - -1.67 mV/K
     - -1.75 mV/K
     - -1.57 mV/K
     - sensor_dc
   * - VSENS over -40 to 125 C
     - 0.346 to 0.622 V
     - 0.449 to 0.738 V
     - 0.256 to 0.515 V
     - sensor_dc
   * - Supply current at 27 C
     - 22.2 uA
     - 26.8 uA
     - 19.6 uA
     - sensor_dc
   * - Supply shift over 1.08 to 1.32 V
     - 0.73 C
     - 0.86 C
     - 0.71 C
     - sensor_supply
   * - PSRR, least from DC to 1 MHz
     - 41.0 dB
     - 40.2 dB
     - 41.3 dB
     - sensor_psrr
   * - PSRR at 1 MHz
     - 41.3 dB
     - 40.6 dB
     - 41.4 dB
     - sensor_psrr
   * - Settling after the 10 us and 1 ms ramps
     - 2.2 and 0 us
     - 6.6 and 0 us
     - 0 and 0 us
     - startup
   * - Least current after either ramp (the branch's)
     - 1.92 uA
     - 1.31 uA
     - 3.03 uA
     - startup
   * - VSENS after either ramp against the operating point
     - 0.05 uV
     - 0.05 uV
     - 0.03 uV
     - startup
   * - Least saturation margin (MBN2C)
     - not run
     - 0.134 V
     - not run
     - sensor_margin
   * - Output resistance at -40 and 125 C
     - 10.1 and 15.3 kOhm
     - 8.1 and 15.4 kOhm
     - 11.7 and 14.2 kOhm
     - plain deck

A settling time of 0 us means that the outputs were inside their 1% bands
when the ramp ended. The supply current at typ is within the 25 uA that the
architecture (Section 6) gives the sensor with its branch.

A 30-sample mismatch run at typical gave a nonlinearity of 0.070 to 0.146 C
and a supply shift of 0.723 to 0.738 C (sensor_dc and sensor_supply,
schematic).

1.11 Junction areas
-------------------

Every MOS device is instantiated with as, ad, ps and pd left at 0, so the
kit's subcircuits compute the junction areas and perimeters from w, l and ng.
Estimated wire loads are explicit capacitors in each cell that is not drawn.
ts_sensor has none, because its rows simulate the netlist extracted from its
layout, which carries the drawn junctions and the wiring capacitance.

1.12 Layout
-----------

The core is drawn by layout/ts_sensor.py, a klayout.db script that places
the kit's PCells (nmos, pmos, rppd, cmim) and writes build/layout/ts_sensor.gds.
It reads the device sizes from ip/ts_sensor.sp, so a change of the schematic
reaches the layout, and it stops on a device that its floorplan leaves out.
The picture below is made from the written GDS by `make plots`.

.. image:: ts_sensor_layout.png
   :width: 100%

The cell is built in two bands. Each band has an nMOS row under a routing
channel and a pMOS row over it, and every row is closed by its own guard
ring: p+ tied to VSS around the nMOS rows and n+ tied to VDD in one NWell
around the pMOS rows. The groups are listed below.

.. list-table:: Placement of ts_sensor
   :header-rows: 1

   * - Band and row
     - Order, left to right
   * - 1, nMOS
     - D M0 M1 M1 M0 D, D M4 M3 M3 M4 D, MC
   * - 1, pMOS
     - D M7 M5 M6 M6 M5 M7 D
   * - 2, nMOS
     - D MBN2 MBN1 MBN2 D, MBN1C, MBN2C, MBSN, MBSI, RB in four segments
   * - 2, pMOS
     - D MBO MBP1 MBP2 MBO D, MBSP

Each device of a group is drawn as equal parts of its fingers, in mirrored
order, so the groups share a centroid (D is a dummy finger with every
terminal on the rail). Gates are strapped by a poly bar with contacts on the
channel side, sources by a Metal1 bar on the far side and drains by a Metal2
bar across the fingers. Each terminal reaches the channel on a vertical
stub, Metal3 from the nMOS row and Metal5 from the pMOS row, so the two rows
never share a stub layer, and joins a Metal4 track of its net. Nets that
reach both bands rise in Metal3 columns left of the bands. The 10 pF filter
is drawn as two 5 pF MIM devices in parallel, because the kit allows 5625 um2
of MIM a device, and the capacitors stand beside the bands with their plates
brought to the channel on Metal5.

The order of the tracks matters to the supply rejection. VSENS takes the
lowest track, beside the ground ring, with the VSS track above it, and its
column is the outermost one, beside the VSS column. PB and BP take the
highest tracks beside VDD, and CBP joins the channel of the band that holds
BP, because their coupling to any net that does not follow VDD moves the
mirror's VSG with the ripple (Design Failures of the Temperature Sensor,
Section 4.4).

The cell measures 56,159 um2 (ts_sensor.area_um2). It is clean in the kit's
DRC deck, matches its schematic in LVS, and its extraction (capacitance
only) is the netlist that every row of ts_sensor simulates. On it the
nonlinearity is 0.08, 0.62 and 0.34 C at typ, slow_cold and fast_hot (0.12
C at most in 30 samples at typ), the supply shift 0.73, 0.86 and 0.71 C,
and the least rejection from DC to 1 MHz 39.7, 39.5 and 40.0 dB (CI run of
d758aa3, extracted). The project's
own measurement of LU.b and of the spacing beside wide lines (`make rules`)
finds no violation, with every N+ area within 6.2 um of a substrate tie.

2. Modulator
============

2.1 Loop scaling
----------------

The loop is the Boser-Wooley form with two delaying integrators, a1 = 0.2,
b2 = 0.4 and a2 = 0.5. The corrected sensor spans 0.256 to 0.738 V over the
corners and the temperature range (sensor_dc, extracted), and 0.233 to
0.746 V at the crossings of the ranges. VREFX sits at 0.50 V, the middle of
that span, and Cs / Cdac is 1.5, so with a 0.6 V DAC step the span maps to
u between -0.61 and +0.60 (-0.67 and +0.62 at the crossings), inside the
loop's stable range, and the density moves by about 0.002 a kelvin. The
capacitors are listed below. Their sides are set once, at file level in
ts_modulator.sp, and the integrator1 and ota_ac testbenches take them from
there.

.. list-table:: Capacitors of the modulator
   :header-rows: 1

   * - Integrator
     - Cs (pF)
     - Cdac (pF)
     - Ci (pF)
     - Reason
   * - 1
     - 0.90
     - 0.60
     - 3.0
     - kT/C of 68 uV a sample, Cs / Cdac = 1.5, a1 = Cdac / Ci = 0.2
   * - 2
     - 0.50
     - 0.20
     - 1.0
     - a2 = Cs / Ci = 0.5, a2 b2 = Cdac / Ci = 0.2

The sampler draws a mean current of about Cs f (VSENS - VREFX) / 2 from
VSENS. The corrected sensor's output resistance of 8 to 15 kOhm turns it
into 1.5 mV at most, and VSENS recovers within P1 (Section 1.9), so the
density corrected by integrator 1's final state lies within 0.0002 of the
prediction from the unloaded VSENS at every corner (bitstream bench at the
three corners, transistors).
The first cut's 10.5 mV at fast_hot came from an output resistance of
about 70 kOhm (Design Failures of the Temperature Sensor, Section 2.3).

2.1.1 Noise
^^^^^^^^^^^

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise is an estimate. The sensor's output noise from
1 Hz to 1.95 kHz, half the word rate of the decimator, is 26 to 27 uV rms,
or 15 to 17 mK rms through the slope (sensor_noise bench, .noise at the
three corners, extracted); the rppd segments of the branch contribute noise
in that analysis. The sampled kT/C noise of Cs1 is sqrt(2 kT / Cs) = 96 uV
rms a sample on the differential input at 27 C, which the loop and the
sinc3 filter average over about 768 samples to roughly 3.5 uV, or 2 mK.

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
feedback, and an RC delay on rppd and cap_cmim. It has 90 transistors,
against 186 in the first cut. Its parts are listed below.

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
       P1D, P2D about 0.5 to 1 ns later, each with its complement
   * - comparator clock
     - 6
     - CK = NOR(P1, P1D, RSTL)
   * - DAC phases
     - 24
     - PG = P2D while RDY is high or RSTL is asserted, and cross-coupled
       NAND3 gates that give DP or DN by D and DB, break before make

Each phase rises one long RC delay (82 kOhm and 100 fF) after the delayed
copy of the other has fallen, and its own delayed copy follows it by a short
one (3 kOhm and 20 fF). Only the falling edges need the lag, so that the
bottom-plate switches open first, and a short lag keeps the edges of a phase
and its copy in one switching burst of the simulator. The whole-IP run
therefore meets two bursts after each CLK edge, not four (Section 2.5). In
that run each phase is below 6% of the supply when its copy leaves 90% of
it, at every corner. The clkgen_reset bench (schematic, commit bc078a3)
gives the figures below.

.. list-table:: Timing of ts_clkgen (clkgen_reset bench, schematic)
   :header-rows: 1

   * - Corner
     - Least gap (ns)
     - P1D lag (ns)
     - Shortest CK pulse (ns)
     - Reset errors
   * - typ
     - 9.0
     - 0.67
     - 508.9
     - 0
   * - slow_cold
     - 12.9
     - 1.05
     - 512.8
     - 0
   * - fast_hot
     - 7.1
     - 0.49
     - 507.1
     - 0

CK rises once P1D has fallen and falls with the next P1, so the comparator
decides after the sampling switches open and precharges at the start of P1,
one long RC delay after the CLK edge. RDY therefore stays high until P2D
has fallen, and the DAC gate needs no hold term. The comparator's precharge used to fall on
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
the end of each reset. The worst of both resets is 5.9 mV at typ, 2.4 mV at
slow_cold and 18.4 mV at fast_hot (bitstream bench, transistors, signoff
sim of 6d4cb08), each on the output level. At fast_hot that is mostly the static
error of the feedback, and the sink that gives CMC its DC path adds about
1 mV of it.

2.5 Whole-IP simulation
-----------------------

The whole IP runs in ngspice from reset for 256 cycles at each corner. A
short search run finds a cycle with D = 1 and measures the delays of the
phase edges behind the CLK edges, and the measured run asserts RST in that
cycle. Time points are forced every 0.5 ns from 1.5 ns before to 2.5 ns
after each CLK edge, each reset edge and each phase edge. Without them
ngspice stops with 'timestep too small' within some tens of cycles, and
with points every 1 ns the run at fast_hot stopped after 20 us once the
sensor was extracted (Design Failures of the Temperature Sensor, Section
2.2). CLK starts high for 0.2 us, inside the power-on reset, so that the
operating point is solved in P1 with every sampler and DAC plate driven.
After the run the decimator plays back in Icarus on the run's own CLK,
RSTN and BS edges.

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
the forced points now cover the bursts alone. That profile counted accepted
points, and the bitstream_points row bounds them at 250 a cycle. A later
profile over 20 cycles at typ, one change at a time, showed that the CPU
time follows the Newton iterations instead, about 2 ms each over the 1,678
equations of the extracted IP, nine tenths of it in evaluating the PSP
devices. The forced points made no measurable difference, and most
iterations fall in the switching bursts after each clock edge. The
bitstream_iterations row therefore bounds the iterations a cycle at 730,
which fits the 480 s of one thread that the architecture allows.

Three changes followed (Design Failures of the Temperature Sensor, Section
5.7). The decimator left the transient and plays back in Icarus on the
run's own edges, which removed the XSPICE instance and its event-driven
step control. The operating point converges without a fallback, since
CMC has a DC path and the run starts in P1. Each delayed phase now follows
its phase by about 0.5 to 1 ns, so two bursts follow each CLK edge in place
of four. The bench runs at a truncation error tolerance (trtol) of 14 in
place of 7, which kept every bit and both integrators' sampled states
within 0.07 mV in paired 30-cycle runs at every corner. Trapezoidal
integration and relative tolerances of 2e-4 to 1e-3 also kept every bit
but moved integrator 2 by more than 0.1 mV, and are not used. The table below gives the
bench before and after. Before is one corner at a time on an idle
machine, after is the three corners at once.

.. list-table:: Whole bitstream bench, transistors, before (21bb608) and after (6d4cb08)
   :header-rows: 1

   * - Corner
     - Iterations a cycle
     - Accepted points a cycle
     - CPU seconds
   * - typ
     - 4228 to 1774
     - 1027 to 410
     - 2345 to 1036
   * - slow_cold
     - 4233 to 1836
     - 1032 to 429
     - 2335 to 1074
   * - fast_hot
     - 3827 to 1690
     - 930 to 390
     - 2127 to 991

The run still takes 2.3 to 2.5 times the iterations that the row allows.
With ideal sources in place of the phase gates of ts_clkgen a 30-cycle run
at typ took 2078 iterations a cycle against 2075 with the gates, so the
phases no longer set the cost. The rest comes from the CLK edges
themselves, where the comparator, the DAC switches, both samplers and both
OTAs switch within a few nanoseconds.

CI prints its total CPU and the ratio of that total to the whole-IP
bench's CPU at typ. A ratio above 7 would not finish on 2 cores. The table
below gives the CI run of 744f452 on a clean clone, on a machine with 8
cores, which took 39.6 minutes of wall time.

.. list-table:: CPU of the CI run of 744f452
   :header-rows: 1

   * - Item
     - CPU seconds
   * - CI run in all
     - 9629
   * - Whole bitstream bench, typ
     - 1785
   * - Whole bitstream bench, slow_cold
     - 1782
   * - Whole bitstream bench, fast_hot
     - 1746
   * - Ratio of the whole run to the bench at typ
     - 5.40

The bench made the same iterations a cycle as at 6d4cb08 (1690 to 1836)
but took 1746 to 1785 s against 991 to 1074 s, so the machine ran slower.
The ratio follows the machine's speed less than the seconds do, and is the
figure to compare between runs. On 2 cores the 9629 s take at least 80
minutes.
