# Supply-Insensitive MOS Temperature Sensor on IHP SG13G2

## 1. Design

This IP measures die temperature on a noisy 1.2 V rail shared with logic. A
four-transistor threshold-voltage cell with the improved bias circuit of "A
Low-Power Supply-Insensitive Temperature Sensor in 90nm CMOS Process"
(Section II.B) gives a voltage VSENS that falls by about 1.7 mV/K. A pMOS
mirror biases the cell from its own current in place of an error amplifier,
so VSENS does not follow the supply, and a PTAT current from a
weak-inversion beta multiplier on rppd, added to the output stack, cancels
the curvature of VSENS. A second-order one-bit switched-capacitor
delta-sigma modulator clocked at 1 MHz turns VSENS against the reference
VREFX into a bitstream whose density is a function of temperature. A sinc3
decimator at an oversampling ratio of 256 is planned after the modulator and
is not built yet.

The IP runs on sg13_lv devices from 1.08 to 1.32 V over -40 to 125 C. Every
block is a hand-written SPICE subcircuit on the kit's devices, with rppd
resistors and cap_cmim capacitors. The sensor core is drawn by a klayout.db
script from the kit's PCells, and its rows are simulated on the netlist
extracted from that layout.

```
 VDD --+-------------------------------------------------------------------+
       |                                                                   |
 +-----------+ VSENS +------------+   +--------------+   +------------+   +--------------+
 | ts_sensor |------>| ts_sampler |-->| integrator 1 |-->| ts_sampler |-->| integrator 2 |--+
 +-----------+ VREFX>+------------+   | ts_ota, DAC  |   +------------+   | ts_ota, DAC  |  |
                                      +--------------+                    +--------------+  |
                                             ^   VREFP, VREFN                    ^           |
 ts_bias: OTA bias, VCMI and VCMO            +-------------- D ------------------+   +-------v-------+
 CLK -> ts_clkgen -> P1, P2, delayed phases, comparator clock, DAC phases ----------> | ts_comparator |-> BS
 RST -> synchronised in ts_clkgen, released at the start of a P1                      +---------------+
```

The cells are listed below.

| Cell | Contents |
|---|---|
| ts_sensor | threshold-voltage cell M0 to M4, mirror M5 to M7, cascode MC, PTAT correction branch with its start-up, 10 pF output filter, drawn |
| ts_bias | beta-multiplier bias on rppd with start-up, VCMO and VCMI from VREFP and VREFN |
| ts_sampler | bottom-plate sampling of the input pair on two cap_cmim Cs |
| ts_ota | gain-boosted folded-cascode OTA, pMOS input, switched-capacitor common-mode feedback |
| ts_comparator | StrongARM comparator, NAND SR latch with reset, output buffers, ready flag |
| ts_clkgen | hand-written from gate subcircuits, 90 transistors: reset synchroniser, non-overlapping phases with delayed copies, comparator clock falling with P1, DAC phases gated by D and RDY |
| ts_integrator | Ci pair with a differential reset and its input plates to VCMI, Cdac pair; the OTA is placed beside it |
| ts_modulator, ts_top | the loop with a1 = 0.2, b2 = 0.4, a2 = 0.5 and Cs / Cdac = 1.5, and the whole IP |

The top cell ts_top has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V rail shared with logic, and ground |
| CLK | input | 1 MHz clock, P1 follows CLK high |
| RST | input | asynchronous, active high, released at the start of a P1 |
| VREFX | input | reference that VSENS is sampled against (0.50 V) |
| VREFP, VREFN | input | DAC references (0.85 V and 0.25 V) |
| BS | output | bitstream, valid from 150 ns after CLK falls |

## 2. Results

The table below gives the figures of `signoff run signoff/tsense.toml` as
run by `.ci/run` on a clean clone on 2026-12-25. Each figure is the worst of
the three corners (typ 1.2 V 27 C, slow_cold 1.08 V -40 C, fast_hot 1.32 V
125 C) unless a corner is named, and samples are 30 fixed-seed mismatch runs
at typ. No block is drawn yet, so every figure is from the schematic, and
the whole-IP rows are from all blocks as transistors.

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| Sensor nonlinearity after trim at 0 and 100 C | at most 2.0 C | 5.32 C (typ), 5.46 C in samples | schematic | missed |
| Supply shift, 1.08 to 1.32 V | at most 3.0 C | 1.52 C (fast_hot), 1.51 C in samples | schematic | met |
| PSRR, DC to 1 MHz | at least 26 dB | 34.2 dB (slow_cold) | schematic | met |
| Start-up after a 10 us and a 1 ms ramp | at most 20 us | 0.03 us (slow_cold), 0 us | schematic | met |
| Least core or bias current after start-up | at least 1 uA | 3.37 uA (slow_cold) | schematic | met |
| OTA1 and OTA2 DC gain, worse phase | at least 60 dB | 76.1 and 76.4 dB (fast_hot) | schematic | met |
| OTA1 and OTA2 phase margin, worse phase | at least 60 deg | 90.0 and 66.4 deg (fast_hot) | schematic | met |
| Common-mode loop phase margin | at least 45 deg | 86.7 deg (slow_cold) | schematic | met |
| OTA1 gain and phase margin in samples | at least 60 dB, 60 deg | 81.2 dB, 92.3 deg | schematic | met |
| Integrator 1 density shift in samples | at most 0.02 | 0.0055 | schematic | met |
| Density against prediction, 256 cycles from reset | at most 0.02 | 0.0025 (typ), 0.0008 (slow_cold), 0.0104 (fast_hot) | transistors | met |
| Power at 1.2 V and 27 C | at most 200 uW | 91.5 uW | transistors | met |
| Model agreement, temperature error, decimator rows | | not built | | pending |

The project's own rows are listed below, from the same run.

| Row | Bound | Result | Status |
|---|---|---|---|
| Comparator, 1 mV resolved | at most 100 ns | 1.59 ns (slow_cold) | met |
| Comparator reset clears D = 1 | 1 | 1 at every corner | met |
| Reset sequence errors of ts_clkgen | 0 | 0 at every corner | met |
| Non-overlap gap | at least 5 ns | 7.7 ns (fast_hot) | met |
| Integrator 1 density shift at the corners | at most 0.02 | 1.7e-5 (fast_hot) | met |
| OTA1 and OTA2 input common mode | 0.25 to 0.35 V | 0.303 to 0.311 V | met |
| Density corrected by integrator 1's final state | at most 0.005 | 0.0001 (typ), 0.0008 (slow_cold), 0.0093 (fast_hot) | missed at fast_hot |
| CPU time of the whole-IP run | at most 480 s | 1807 s (typ), 1788 s (slow_cold), 1797 s (fast_hot) | missed |

The whole-IP run at typ gives VSENS = 0.474 V, a density of 0.5273 against a
prediction of 0.5248, and swings of 0.160 V and 0.082 V a side on
integrators 1 and 2. The CPU time is that of one ngspice thread for the
whole IP, a 9-cycle run that finds a cycle with D = 1 and the measured run
of 265 cycles, which asserts RST in that cycle and releases it before the
256-cycle window, measured while the other benches of the run share the
eight cores. The same runs took 1371 to 1582 s in two earlier CI runs of the
same circuits, and the whole CI run took 29 to 38 minutes on 8 cores against
the 30 minutes that it aims at. At fast_hot most of the density error comes
from the load that the sampler puts on VSENS (design failures, Section 2.3).
The stretch rows are missed: the supply shift is 1.52 C against 1.0 C, and
PSRR at 1 MHz is 34.9 dB at slow_cold against 40 dB. Every open item, with
its reason, is in signoff/pending, which `make test` prints.

## 3. Use

The project needs ngspice 45, KLayout with the IHP SG13G2 kit under PDK_ROOT
(default /opt/pdk), python3 with NumPy, pytest and the klayout module, and
`signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every item that failed is listed in signoff/pending.

The whole IP at the typical corner and 27 C, printing its density, the
sensor voltage and the other figures of the bitstream bench:

    make run

The layout of the sensor core, written to build/layout/ts_sensor.gds, and
the project's own measurement of LU.b and of the spacing beside wide lines
on it:

    make layout
    make rules

The measurement tests, the rule measurement, the open items and `signoff
run` on every configuration in signoff/:

    make test

`.ci/run` installs what the project uses and runs `make test`. Two targets
run outside CI and write records that are committed: `make crossings` runs
each block's shortest bench at the crossings of the supply, temperature,
process and passive ranges into doc/crossings.md, and `make plots` draws
doc/ts_sensor_layout.png from the layout.

## 4. Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE file for each cell |
| layout/ | the klayout.db script that draws ts_sensor, and rules.py, the own measurement of LU.b and wide-line spacing |
| benches/ | ngspice testbenches, the bitstream and integrator 1 command benches, and the crossings configuration |
| measure/ | trim fit, supply shift, PSRR, start-up, saturation margin, density, reset levels and offset measurement |
| tests/ | pytest tests of measure/ and of the rule measurement, their cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the IP and of the drawn core, the specification's limits, open items |
| doc/ | design note, design review, design failures, range crossings, layout picture |
