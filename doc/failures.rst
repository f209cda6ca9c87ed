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
run of 2026-12-25, schematic).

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
(CI run of 2026-12-25, schematic) against the specification's 2.0 C, and a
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
V. The ported cell spans 0.115 to 0.735 V over the three corners and the
temperature range, so a ratio of 3.4 would drive u far beyond 0.7 and the
loop out of its stable range. Cs / Cdac is 1.25 (Cs1 0.75 pF, Cdac1 0.6 pF,
Ci1 3.0 pF), which maps the span to densities between about 0.15 and 0.85
with VREFX at 0.45 V.

2.2 Whole-IP transient stops with 'timestep too small'
------------------------------------------------------

The whole IP stopped after 5 to 30 cycles with 'timestep too small', always
within a few nanoseconds of a clock edge. The node that ngspice names is the
first node in its matrix, so it says nothing of the cause. The failure moved
with any change of options, temperature or netlist, and it stayed with gear
and trapezoidal integration, KLU and the sparse solver, relaxed tolerances,
a smaller maximum step, estimated wire loads on every net of the leaf cells,
a supply fed as a Norton source, the decoupling capacitor removed, the
comparator's inputs driven from the testbench, and the sensor replaced by a
source. The kit's MOS model has no voltage limiting in its Verilog-A
source, which is the likely reason that Newton's iteration, once it fails
across an edge, does not recover at smaller steps.

The fix is in the benches. Time points are forced every 1 ns for 25 ns
after each clock edge by a source that drives only a resistor. Runs of 40
cycles at 27, 27.01 and 27.02 C, which all stopped without them, passed with
points every 0.2, 0.5 and 1 ns, and the whole IP then ran from reset at all
three corners. The forced points add about half to the CPU time of a
cycle. Sparser points (every 2 ns for 12 ns) passed the same 40-cycle runs
but stopped the whole-IP run at typ after 60 cycles and at fast_hot after 8,
so the denser set stays. In the integrator 1 bench a shorter window of 12 ns
made each run slower rather than faster.

The integrator 1 bench stopped in 6 of its 30 mismatch
samples. With points every 1 ns it still stopped in one sample at a clock
edge, and in another its operating point failed, most likely on the
bistable flops of ts_clkgen. It now forces points every 0.25 ns for
the first 5 ns of each edge, and starts from rest with a supply ramp (uic),
so that no operating point is needed. All 30 samples and the three corners
then ran.

2.3 Cs loads the sensor at fast_hot (open)
------------------------------------------

At fast_hot the density is 0.0104 above its prediction, and the density
corrected by integrator 1's final state still 0.0093, against 0.0008 or
less at the other corners. VSENS is lowest there (0.115 V) and the sensor's
current weakest. Each P1 connects Cs, which P2 left at the mid-level of
VSENS and VREFX, to VSENS, so the sampler draws a mean current from the
sensor's output. A 60-cycle run of the whole IP at fast_hot that saved VSENS
gave a mean of 0.1254 V against the 0.1149 V of the unloaded operating
point. That shift of 10.5 mV is worth about 0.011 of density at
Cs / Cdac = 1.25, which accounts for the error. The density row is met, and
the fix (a smaller Cs with the loop rescaled, or a lower output impedance
of the cell) is left to the work that closes the corners.

2.4 Start-up bench stops on the slow ramp
-----------------------------------------

The 1 ms ramp of the start-up bench stopped with 'timestep too small' near
0.8 ms of the ramp at slow_cold and fast_hot. A maximum step
of 50 ns on that ramp lets both corners finish.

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
