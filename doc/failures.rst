.. ============================================================================
.. failures.rst   Design failures, their causes and fixes
.. ============================================================================

=========================================
Design Failures of the Temperature Sensor
=========================================

Each failure met while the IP was built is kept here, with its cause
and the fix taken. A failure that is still open says so and names its
pending row.

1. Sensor
=========

1.1 Supply shift without a cascode
----------------------------------

The first rebuilt cell had M1's drain directly on PB. PB follows VDD through
the pMOS diode, so M1's drain moved with the supply, and its output
conductance moved the loop's operating point. The supply shift was 4.6 C
over 1.08 to 1.32 V (sensor_supply at typ, schematic). MC now cascodes M1,
and with it the first cut's shift was 1.1 to 1.5 C at the three corners (CI
run of the first cut, schematic).

1.2 M7 in triode at slow_cold
-----------------------------

With M0 as narrow as Table I suggests, its VGS at slow_cold was high enough
to push M7's drain within its saturation voltage of the supply, so M0's
current no longer followed the mirror ratio. The first cut widened M0 to
30 / 10 um, which lowered its VGS and left M7 0.115 V of margin at
slow_cold.

1.3 Start-up that never let go
------------------------------

The first start-up sense node had a pull-down strong enough that M8 could
not lift SU to VDD once the cell ran, so MS3 kept injecting current into
VSENS and moved the output. The first cut's pull-down was then four 0.15 /
10 um devices in series (about 0.2 uA), against 0.3 of I1 from M8. That
start-up was later removed (1.6).

1.4 Curvature of VSENS
----------------------

The first cut's nonlinearity after the two-point trim was 5.1 to 5.3 C
(CI run of the first cut, schematic) against the specification's 2.0 C, and a
search over widths, lengths and mirror ratios stalled at 4.3 C. The cause is
the n UT ln(I) term of M3 and M4, which run at threshold while the loop
current falls 4.6 times from -40 to 125 C, added to the curvature of the
kit's threshold. An ideal PTAT current into VSENS cut the error to 0.2 to
0.9 C (probe decks, schematic). The fix is a weak-inversion beta multiplier
on rppd whose mirrored current of 2.6 to 6 uA flows into VSENS. The error is
now 0.09, 0.62 and 0.32 C at typ, slow_cold and fast_hot (sensor_dc,
schematic).

1.5 Single fingers wider than the model
---------------------------------------

The first cut's devices were single fingers of 12.5 to 32 um. The kit's
model does not scale such fingers: a 50 um pMOS finger at L = 4 um carried a
quarter of the current per um of ten 5 um fingers at the same bias, and a
32 / 0.5 um nMOS finger twice that of eight 4 um fingers (operating points of
single devices, model). Split into fingers as a layout draws them, the first
cut drew 4.7 uA instead of 15 uA at typ. Every device now has fingers of 2
to 10 um, and the cell was sized again in that form.

1.6 Start-up injection at fast_hot
----------------------------------

After the cell was split into fingers, the first cut's start-up no longer
let go at fast_hot and -40 C: the pull-down of SU drew 1.1 uA, as much as M8
supplied, so MS3 stayed on and fed 0.22 uA into VSENS, which raised the
error at fast_hot from 0.2 to 2.3 C at the cold end (sensor_dc deck at
fast_hot, schematic). The cell's own
start-up was removed, because the correction branch already keeps the cell
from staying off (1.7).

1.7 Cell held off by its cascode at slow_cold
---------------------------------------------

With its own start-up removed and MC's gate still on N0, the cell stayed in
a state with no current of its own after both supply ramps at slow_cold,
while the branch ran (start-up deck outside the benches, schematic). N0 is set by M0, whose
current comes from M7, so without cell current MC's gate sits near node A
and MC blocks M1. MC's gate now sits on the branch's cascode level BC, which
does not depend on the cell. The cell then starts at every combination of
process, resistor corner, supply and temperature that was run (design
note, Section 1.8).

1.8 Supply dependence of the beta multiplier
--------------------------------------------

Without cascodes, the beta multiplier's output current moved by 6.3% over
1.08 to 1.32 V (branch alone, typ, plain deck, schematic), because the drain
of MBN2 follows VDD through BP and the loop turns each millivolt of offset
into about 1.3% of current. The cascodes MBN1C and MBN2C bring it to 1.2%
alone and 1.1 to 1.6% inside the cell at the three corners.

1.9 Rejection at 1 MHz
----------------------

With the correction, the output resistance of VSENS fell to 8 to 15 kOhm,
so the 5 pF filter's pole moved above 2 MHz and the rejection at 1 MHz fell
to 37.9 to 38.9 dB (sensor_psrr, schematic), below the 40 dB stretch row.
The wire loads of PB and BP cost 0.5 to 0.7 dB each. PB and BP now have
1.5 pF to VDD, and the filter is 10 pF, which gives 40.6 to 41.4 dB.

1.10 Branch cascode at the low resistor corner
----------------------------------------------

With MBN2C in four fingers, BX sat 31 mV above BN at slow_cold, and MBN2C
kept 0.118 V of margin there but 0.091 V at the crossing of the slow process
with res bcs (1.08 V, -40 C), where the branch current is highest (plain
deck, schematic). MBN2C now has two fingers, which lowers BX by 16 mV and
gives 0.134 V at slow_cold and 0.107 V at that crossing.

2. Modulator
============

2.1 Sensor span against the planned Cs / Cdac
---------------------------------------------

The architecture (Section 4) sized Cs / Cdac = 3.4 for a sensor span of 0.25
V. The first cut spanned 0.115 to 0.735 V over the three corners and the
temperature range, so a ratio of 3.4 would have driven u far beyond 0.7 and
the loop out of its stable range, and it took 1.25 with VREFX at 0.45 V.
The corrected sensor spans 0.256 to 0.738 V, so Cs / Cdac is now 1.5 (Cs1
0.9 pF) with VREFX at 0.50 V, which maps the span to densities between 0.19
and 0.80.

2.2 Whole-IP transient stops with 'timestep too small'
------------------------------------------------------

The whole IP stopped after 5 to 30 cycles with 'timestep too small'. Every
stop came in a switching burst: at a CLK edge, 4 to 11 ns behind one where
the RC delays of ts_clkgen place the phase edges, or at a reset edge. The
step before the burst converged, the first step across it did not, and no
retry converged down to a step of 6e-20 s. After the stop every device of
the circuit reports NaN. The node that ngspice names is only the first node
of its matrix.

The first failure is an ordinary failure of Newton's iteration on a step of
0.4 to 0.8 ns across a burst. It becomes fatal because ngspice evaluates the
kit's PSP devices, which are compiled through OSDI, at the last iterate, and
a rejected step does not reset it, so every retry starts from the failed
iterate. The PSP model alone gave no NaN in a transient over random biases
of up to 60 V. Probe runs at a relative tolerance of 1e-3, where the stops
come within 4 to 26 cycles, still stopped with rppd and cap_cmim replaced by
ideal elements and with the model's induced gate noise switched off, and ran
40 cycles without a stop when sources replaced the comparator (with the DAC
idle as well). The clock generator and comparator alone stopped after 83
cycles while the comparator precharged on the rising CLK edge, and ran 300
cycles once the precharge moved 10 ns behind that edge or came from an ideal
clock.

The comparator now precharges with P1, 10 ns behind the CLK edge (Design
Note: Sensor Cell and First-Cut IP, Section 2.3). That alone left one stop
in 21 cycles, so time points are still forced, but only through
each burst: from 1.5 ns before to 2.5 ns after the CLK edges, the reset
edges and the phase edges, whose delays the short search run of the
bitstream bench measures at each corner. With these points a relative
tolerance of 1e-3 still stopped the search run after 10 cycles, so the
configuration's 1e-4 stays. The integrator 1 bench, with no comparator, ran
at the three corners without forced points, so they were left in the
bitstream bench alone.

Once the sensor was extracted and Cs1 grew to 0.9 pF, the run at fast_hot
stopped again, 4.9 ns after the CLK edge at 20 us, between two forced
points 1 ns apart (bitstream bench at fast_hot). The same deck ran through
26 us with a point added between each pair, and with the schematic sensor
(probe copies of the deck). The points are now 0.5 ns apart, and the three
corners run through. The integrator 1 bench without forced points stopped
at a CLK edge in one of 30 mismatch samples (sample 4), so it forces points
through 16 ns after each CLK edge as well. Both benches take the points from
one generator, benches/transient.py.

2.3 Cs loads the sensor at fast_hot
-----------------------------------

In the first cut the density at fast_hot was 0.0104 above its prediction,
and the density corrected by integrator 1's final state still 0.0093,
against 0.0008 or less at the other corners (CI run of the first cut,
transistors). Each P1 connects Cs, which P2 left at the mid-level of VSENS
and VREFX, to VSENS, so the sampler draws a mean current from the sensor's
output, and the first cut's output resistance of about 70 kOhm at fast_hot
turned it into a shift of 10.5 mV (60-cycle whole-IP run at fast_hot). The
cause was the output resistance. The corrected sensor, whose branch adds
2.6 to 6 uA to the stack, has 8 to 15 kOhm, and with Cs1 of 0.9 pF and VREFX
in the middle of the span the corrected density now lies within 5e-6,
1.7e-4 and 1.8e-5 of the prediction at typ, slow_cold and fast_hot
(bitstream bench, extracted sensor).

2.4 Start-up bench stops on the slow ramp
-----------------------------------------

The 1 ms ramp of the start-up bench stopped with 'timestep too small' near
0.8 ms of the ramp at slow_cold and fast_hot. A maximum step
of 50 ns on that ramp lets both corners finish.

With the planted start-up fault, whose correction branch stays off, the
10 us ramp stopped with 'timestep too small' at 8.2 us at slow_cold (start-up
bench on a patched copy, extracted sensor), so the fault's row gave no value
there. A maximum step of 20 ns on that ramp lets the dead circuit finish,
and its row then fails as it must (0.004 uA at typ, 7e-5 uA at slow_cold).

2.5 Reset dragged the common-mode levels
----------------------------------------

The operating point and every reset put the integrator outputs at 0.11 V
and the OTA inputs at 0.23 V (bitstream bench, typ, schematic). The reset
switches tied the outputs to VCMO, the reference of the OTA's own
common-mode feedback, so in reset the feedback referenced the node that it
drove, and the string in ts_bias (about 170 kOhm at VCMO) gave way to the
OTA's unbalanced output current. VCMI moved with it. After release the
outputs needed about 17 cycles to come within 20 mV of 0.55 V (30-cycle run,
typ, schematic). The reset
now shorts OUTP to OUTN and leaves the common mode to the feedback, and the
input plates of Ci still go to VCMI. Nothing drives VCMO any more.

2.6 Common-mode feedback slow to settle from power-up
-----------------------------------------------------

The switched-capacitor feedback holds the output level as charge on its
sensing capacitors, which an operating point leaves undefined: the first
operating point with the differential reset put the outputs at 0.86 V. With
56 fF of refresh against 153 fF of sensing, its error fell by a factor of
about 0.8 a cycle, too slowly for a reset of a few cycles. The refresh
capacitors are now 153 fF, equal to the sensing ones. RST is held for 8
cycles from power-up, and the bitstream bench does the same from its
operating point.
At the end of both of its resets the output level then lies within 5.6,
2.6 and 16.5 mV of VCMO and the input level within 1.7, 2.6 and 1.6 mV of
VCMI at typ, slow_cold and fast_hot (bitstream bench, schematic).

2.7 A short comparator clock after the enable
---------------------------------------------

Once the comparator clock was to fall with P1 rather than with CLK, the
enable latch, clocked by CLK, released RSTL 10 ns before P1 rose in the first
enabled cycle. CK would then have risen for those 10 ns and changed D just
after the CLK edge on which the bitstream is sampled. The enable latch is now
clocked by P1, so RSTL falls while P1 holds CK low. The clock generator
bench prints the shortest CK pulse, 504 to 508 ns at the three corners.

2.8 Stability bench with its own capacitor sizes
------------------------------------------------

The ota_ac bench rebuilt the integrator network with its own sizes (Cs1
25.8 um square against the modulator's 22.35 um), so a change of the
modulator did not reach the stability rows. The OTA now sits beside
ts_integrator rather than inside it, and the bench instantiates ts_ota,
ts_integrator, ts_sampler and ts_comparator with the capacitor sizes that
ts_modulator.sp defines at file level. The loop probes sit between each OTA
and its network.

3. Blocks of the first cut
==========================

3.1 Folded-cascode OTA
----------------------

Four sizings of the OTA failed the gain or the phase margin in one of the
two phases before the gain-boosted folded cascode with its own booster
compensation met both in P1 and P2 at every corner.

3.2 Clock generator reset bench
-------------------------------

The first reset bench drove the comparator inputs with no load and ramped
the supply in zero time, so the reset sequence was judged on edges that the
IP never sees. The bench now has 100 fF on the comparator inputs and a
50 ns supply ramp.

4. Layout of the sensor core
============================

4.1 Notches and small pads
--------------------------

The first drawn core had via pads of 0.29 um square, below the least area
of Metal1 to Metal4. Stretched to 0.5 um, they stood 0.1 um out of the
straps and tracks and left notches of 40 to 115 nm beside them (kit DRC,
M1.b, M2.b and M4.b, first cut of the cell). The pads are now 0.38 um
square, and the source and drain straps, the stubs and the tracks are as
wide as the pads, so no step is left between a pad and its wire.

4.2 Source straps short of the strips
-------------------------------------

For a device of 0.15 um width the PCell's Metal1 strips start 20 nm above
the edge of the active area, and the source extensions ended at that edge,
so the straps missed the strips and LVS found the sources open (first cut of
the cell). The extensions now run over the whole strip.

4.3 One MIM device too large
----------------------------

The 10 pF filter as one cap_cmim of 81.6 um square broke the kit's MIM.g
rule, at most 5625 um2 of MIM a device (kit DRC). It is drawn as two
parallel halves of 57.7 um square, which LVS merges into the schematic's
device.

4.4 Supply rejection lost on the extracted netlist
--------------------------------------------------

The first extraction gave a least rejection of 31.3 to 31.6 dB near 0.5 MHz
against 40.2 to 41.3 dB on the schematic (sensor_psrr at the three corners,
extracted). The VSENS track ran beside the VDD track through both channels
(131 fF), PB coupled 62 fF to N0 and 47 fF to A, and BP 107 fF to BC. With
the couplings of PB and BP to nets other than VDD removed from the extracted
netlist, the rejection came back to 42.3 to 42.7 dB, and with those of VSENS
removed only to 32.5 to 34.3 dB (sensor_psrr deck at typ on an edited copy
of the extraction). The mirror gates must follow VDD, and any capacitance to
a net that does not lets the ripple reach their VSG. The router now gives
VSENS the track beside the ground ring with VSS above it, puts PB and BP on
the top tracks beside VDD, and connects CBP in the channel of the band that
holds BP. The extracted rejection is 39.5 to 40.0 dB, and 40.0 to 40.1 dB at
1 MHz (sensor_psrr at the three corners, extracted).

5. Model and decimator
======================

5.1 Sampler load in the model
-----------------------------

The first model took the sampler's load on VSENS as its mean current,
Cs1 f (VSENS - VREFX) / 2, through the sensor's DC output resistance. That
shift is about twice the one that is sampled. A transient of the extracted
sensor driven by an ideal sampler gave 0.79 mV sampled at the end of P1
against a mean shift of 1.62 mV (fast_hot, 125 C), and 0.43 mV against
0.93 mV (slow_cold, -40 C), because the 10 pF filter supplies the kick and
has largely recovered by the end of P1. With the mean load the model's
window held 51 ones at fast_hot against 50 on the transistors. The model
now takes the kick as charge sharing between Cs1 and the sensor's output
capacitance (COUT, from a 1 MHz AC run of the sensor), recovering through
the output resistance for half a period. It gives 0.60 and 0.28 mV, 25 to
35 % below the transient, because the output impedance has two poles. The
mean-load figures in the architecture's budget of the sampler shift
therefore overstate it about twofold.

5.2 Reset release of the decimator at the clock edge
----------------------------------------------------

The decimator takes rst_n from the modulator's synchroniser, and the first
cut released its registers directly from it. The first constraint file
assumed that the release came at least 5 ns after CLK rose. The whole-IP
runs show it 0.43 ns after CLK at fast_hot and 1.07 ns at slow_cold, which
is a removal race on the same edge that takes the first bit. The release is
now retimed by one register on the falling edge of CLK, so every other
register leaves reset 500 ns before the rising edge that takes the first
bit, and the constraint file gives rst_n 0.4 to 5 ns after CLK. RSTN, which
now drives rst_n (Section 5.6), rises 0.52 to 1.26 ns after CLK with the
bench's 2 ns CLK edges (CI run of 78935bd), and earlier with sharper edges
(the datasheet, Section 2).

5.3 Clock edges doubled in the co-simulation
--------------------------------------------

The first co-simulation deck bridged CLK into Icarus with separate low and
high thresholds. Between them the bridge gives an unknown level, and in
Verilog both 0 to X and X to 1 are rising edges, so the decimator counted
two samples a cycle (test deck with a pulse clock). Both thresholds are now
VDD / 2.

5.4 A string parameter that Icarus does not override
----------------------------------------------------

Icarus 13 does not pass a value given with -P on to a parameter of type
string, so the sensor model's table file cannot be named from the command
line. The words testbench names sensor.txt, which the bench writes into its
own run folder.

5.5 Time points added by the co-simulation
------------------------------------------

With the decimator co-simulated, the whole-IP run at typ took 1027
accepted time points a cycle against 648, and 2447 s of one thread against
1493 s (bitstream bench at typ, signoff sim of the tree that added the
co-simulation, against the CI run of d758aa3). The decimator's first word
equalled the bit-true sinc3 of the same bits. Paired 30-cycle runs of the
same deck at typ gave 17,954 accepted points without any XSPICE instance and
28,226 with the bridge alone, with the bridge on CLK alone, and with a bridge
on the constant VREFX alone, so the cost comes with the first event-driven
instance in the circuit and not from the decimator or its edges. ngspice
then solves the operating point with its event-driven algorithm and takes
the transient steps under its event breakpoint rules. No setting that
restores the plain step control was found. The decimator has since left the
transient (Section 5.7).

5.6 No reset port for the decimator
-----------------------------------

ts_top had no output for the synchronised reset, so the first co-simulation
took the decimator's reset from the modulator's internal RSTI. Driven from
RST instead, the decimator's release depends on where in the cycle RST
falls, and its first bit can be a reset bit in place of the forced bit of
the modulator's first cycle. ts_top now has the output RSTN, RSTI through
one inverter, which the whole-IP run loads with 50 fF and feeds to the
co-simulated decimator.

5.7 Cost of the whole-IP run
----------------------------

The bitstream bench at 21bb608 took 4228, 4233 and 3827 Newton iterations
a cycle and 2345, 2335 and 2127 s of one thread at typ, slow_cold and
fast_hot (signoff sim of the bench alone, one corner at a time, idle
machine), 80 to 89% of its 45-minute limit. The CPU time follows the Newton
iterations, not the accepted points, and most iterations fall in the
switching bursts after each clock edge. Four changes were made or tried, one
at a time, each counted with ngspice's rusage.

The decimator left the transient first. It acts on the bitstream alone, so
the bench now plays the run's own CLK, RSTN and BS edges into rtl/ts_sinc3.sv
in Icarus after the transient, and the deck holds no XSPICE instance. The
first run at typ took 2669 iterations and 646.5 accepted points a cycle
(bitstream bench at typ, signoff sim of 12dcdf5 with the operating point
check left out, on a loaded machine).

Every whole-IP run then still started from a failed operating point:
Newton's iteration failed, dynamic gmin stepping reported a singular matrix
at NC of ts_bias, gmin and source stepping failed, and ngspice fell back to
a transient operating point. Operating point decks of the whole IP at typ
showed the cause. 1 GOhm from NC to VSS only moved the singular report to
other nodes, while 1 GOhm from CMC of each OTA to VSS alone let dynamic
gmin stepping complete with no singular report. CMC is held by the
switched-capacitor common-mode feedback as charge alone, so neither it nor
the output common mode has a DC solution. ts_ota now has a sink of 40 pA
on CMC (0.23 nA at fast_hot, where the sink's own leakage sets it), and
ts_bias has a long device beside XM1C that gives NC a path in the
zero-current state. A sink of one unit, 0.85 nA at fast_hot, left the
output common mode 21.0 mV from VCMO at the end of reset at fast_hot,
against the reset_levels bound of 20 mV and 16.5 mV before any sink
(signoff sim of b9e2f85, CI run of 78935bd). The sink is now four units in
series, which gives 18.4 mV (signoff sim of 6d4cb08).

Plain Newton still fails on the whole IP. With the OTAs, the comparator and
the clock generator replaced by fixed sources the operating point converges
at once, and it still fails with CMC held by an ideal source, so the OTAs'
state at DC is what it cannot reach. Dynamic gmin stepping completes from
there, but whether it logs a singular matrix on the way changed with small
changes of the netlist. A first sink biased from 1.4 nA gave clean
whole-IP runs at the three corners, yet its weak bias node made the
operating point of ota_ac and of the model's OTA deck fall back at
slow_cold, and a sink biased from 25 nA logged a singular matrix at the
clock generator's SR stage at fast_hot. In every such case the reported
node was one that floats in P2: the samplers' shorted left plates, the
refresh capacitors' top plates or a gate stack. The bitstream bench now
starts CLK high for its first 0.2 us, inside the power-on reset, so the
operating point is solved in P1, where the sampler's and the DAC's plates
are all driven. With that start and the 25 nA bias, the whole-IP operating
point and the model's OTA deck log neither a singular matrix nor a
fallback at any of the three corners (operating point decks of each, and
the CI run of f61e90e). The deck bench ota_ac still logs one at typ, and
the extracted sensor's DC sweeps in sensor_dc and sensor_supply log them at
internal resistor nodes, which stays an open item (block_operating_points
in signoff/pending). The
model's sensor sweep logged a singular matrix at fast_hot on its first
point, -40 C, and now sweeps downwards from 125 C, which is clean at every
corner. The benches still fail on any singular report or fallback in
their logs, since a later change can bring one back.

The clock generator's delayed phases lagged their phases by a full RC
delay, about 5 ns, so each CLK edge brought four bursts: the edge, the
delayed copy, the other phase and its delayed copy. The lag is now a short
RC of 3 kOhm and 20 fF (0.5 to 1.1 ns in clkgen_reset) and the gap a longer
one of 82 kOhm and 100 fF, so a phase and its copy switch in one burst and
two bursts remain. Runs of the bitstream bench with 30 measured cycles in
place of 256 (extracted sensor, method gear, 44.6 cycles with the power-on
reset and the reset in the window, the first CMC sink in place) gave the
figures below, before and after the change of bc078a3.

.. list-table:: Iterations and accepted points a cycle, 30-cycle runs
   :header-rows: 1

   * - Corner
     - Before, iterations
     - After, iterations
     - Before, points
     - After, points
   * - typ
     - 2552
     - 2062
     - 626
     - 481
   * - fast_hot
     - 2393
     - 1958
     - 578
     - 452

The run at slow_cold before the change was stopped unfinished, and its run
after the change took 2130 iterations and 497 points a cycle. Every row of
clkgen_reset and comparator holds at the three corners (least gap 7.1 ns at
fast_hot, schematic).

Solver settings came last. A paired run repeats the 30-cycle run with one
setting changed, and the setting is kept only where every bit and both
integrators' differential outputs, sampled 2 ns before each rising CLK edge
over the 31 cycles after the reset, agree within 0.1 mV at every corner.
The table below gives the pairs, trap and the tolerance of 1e-3 on the
netlist of bc078a3, the last two rows on that of 40073aa and the others on
that of 3cd162c, each against gear at the default tolerances (reltol =
1e-4, trtol = 7) on the same netlist.

.. list-table:: Paired 30-cycle runs (iterations a cycle; largest x1 and x2 differences)
   :header-rows: 1

   * - Setting
     - typ
     - slow_cold
     - fast_hot
     - Kept
   * - method = trap
     - 2062 to 1604; 0.010, 0.041 mV
     - 2130 to 1668; 0.094, 0.61 mV
     - 1958 to 1545; 0.21, 1.41 mV
     - no
   * - reltol = 1e-3
     - 2062 to 1134; 0.078, 0.48 mV
     - timestep too small in the search run
     - 1958 to 1104; 0.019, 0.21 mV
     - no
   * - reltol = 3e-4
     - 2075 to 1493; 0.029, 0.19 mV
     - 2142 to 1572; 0.019, 0.12 mV
     - 1972 to 1458; 0.004, 0.031 mV
     - no
   * - trtol = 14
     - 2075 to 1712; 0.010, 0.015 mV
     - 2142 to 1791; 0.005, 0.041 mV
     - 1972 to 1656; 0.005, 0.066 mV
     - yes
   * - reltol = 2e-4
     - 2075 to 1680; 0.018, 0.080 mV
     - 2142 to 1767; 0.009, 0.030 mV
     - 1972 to 1630; 0.006, 0.078 mV
     - yes
   * - reltol = 2e-4 and trtol = 14
     - 2075 to 1424; 0.012, 0.023 mV
     - 2142 to 1460; 0.006, 0.013 mV
     - timestep too small in the measured run
     - no
   * - reltol = 2e-4, netlist of 40073aa
     - 2073 to 1680; 0.020, 0.13 mV
     - 2144 to 1768; 0.020, 0.18 mV
     - 1968 to 1627; 0.006, 0.080 mV
     - no
   * - trtol = 14, netlist of 40073aa
     - 2073 to 1711; 0.007, 0.062 mV
     - 2144 to 1790; 0.002, 0.008 mV
     - 1968 to 1654; 0.005, 0.066 mV
     - yes

No setting changed a bit. trap moves integrator 2 by up to 1.41 mV, and the
looser relative tolerances by up to 0.48 mV, so the bound of 0.1 mV
decides. reltol = 2e-4 passed on one netlist and moved integrator 2 by
0.18 mV on the next, after a change of the CMC sink alone, so the state
differences near the bound are not a property of the setting alone.
trtol = 14 passed on both, with at most 0.066 mV, and the bitstream bench
takes it, which removes 16 to 17% of the iterations. The two settings stop
the run at fast_hot together. chgtol = 1e-12 was not tried, because it had turned a +8.3 mV
decision into a wrong bit.

With ideal sources in place of the phase gates of ts_clkgen, the 30-cycle
run at typ took 2078 iterations a cycle against 2075 (netlist of 3cd162c,
operating point left to fall back), so the phases no longer set the cost.
The rest comes from the edges themselves, where the comparator, the DAC
switches, both samplers and both OTAs switch within a few nanoseconds.

The table below gives the whole bitstream bench before and after, from
rusage and the CPU seconds that the bench prints. Before is 21bb608, one
corner at a time on an idle machine. After is 6d4cb08, the three corners
at once on an otherwise idle machine.

.. list-table:: Whole bitstream bench, transistors, before and after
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

The iterations fell by 56 to 58% and the CPU time by 53 to 56%, under the
1,200 s of one thread that was aimed at, and the slowest corner took 18.0
minutes of wall time, so the bench's limit is now 40 minutes. The
iterations a cycle are still 2.3 to 2.5 times the 730 of the
bitstream_iterations row, which stays open.
