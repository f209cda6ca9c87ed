# Supply-Insensitive MOS Temperature Sensor on IHP SG13G2

## 1. Design

This IP measures die temperature on a noisy 1.2 V rail shared with logic. A
four-transistor threshold-voltage cell with the improved bias circuit of "A
Low-Power Supply-Insensitive Temperature Sensor in 90nm CMOS Process"
(Section II.B) gives a voltage VSENS that falls by about 1.67 mV/K at typ. A pMOS
mirror biases the cell from its own current in place of an error amplifier,
so VSENS does not follow the supply, and a PTAT current from a
weak-inversion beta multiplier on rppd, added to the output stack, cancels
the curvature of VSENS. A second-order one-bit switched-capacitor
delta-sigma modulator clocked at 1 MHz turns VSENS against the reference
VREFX into a bitstream whose density is a function of temperature, and a
sinc3 decimator at an oversampling ratio of 256 turns the bitstream into one
25-bit word every 256 us. A real-number SystemVerilog model of the sensor
and the modulator, with its parameters from block runs at each corner,
gives the decimated temperature error after the two-point trim.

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
| ts_sinc3 | sinc3 decimator in SystemVerilog, three integrators and three combs of 25 bits, reset release retimed to the falling clock edge |

The top cell ts_top has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V rail shared with logic, and ground |
| CLK | input | 1 MHz clock, P1 follows CLK high |
| RST | input | asynchronous, active high, released at the start of a P1 |
| VREFX | input | reference that VSENS is sampled against (0.50 V) |
| VREFP, VREFN | input | DAC references (0.85 V and 0.25 V) |
| BS | output | bitstream, valid from 150 ns after CLK falls |
| RSTN | output | synchronised reset, active low, for the decimator's rst_n; rises 0.5 to 1.3 ns after the CLK edge that starts the first cycle with 2 ns CLK edges through 1 kOhm, and earlier with sharper edges (datasheet, Section 2) |

The decimator ts_sinc3 has the ports clk, rst_n (asynchronous, active low,
driven by RSTN), bs, dout[24:0] (full scale
2^24) and dvalid, a one-cycle strobe with each new word from the third word
after reset on. The datasheet (doc/datasheet.rst) gives the word's use and
the trim.

## 2. Results

The tables below give the figures of `signoff run` on both configurations,
as run by `.ci/run` on a clean clone of commit f61e90e with an empty HOME on
2026-12-26. The corners are typ (1.2 V, 27 C), slow_cold (1.08 V, -40 C,
slow resistors and capacitors) and fast_hot (1.32 V, 125 C, fast resistors
and capacitors), and samples are 30 fixed-seed mismatch runs at typ. Each
figure is labelled with the netlist that made it: extracted for ts_sensor
simulated from its layout, schematic, transistors for the whole IP (the
extracted sensor with every other block from its schematic), model for the
real-number model with its parameters from block runs at the same corner,
and logic or routed for the decimator.

| Row | Limit | typ | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| Sensor nonlinearity after trim at 0 and 100 C | at most 2.0 C | 0.08 C | 0.62 C | 0.34 C | extracted | met |
| The same in samples | at most 2.0 C | 0.12 C | | | extracted | met |
| Supply shift, 1.08 to 1.32 V | at most 3.0 C | 0.73 C | 0.86 C | 0.71 C | extracted | met |
| The same in samples | at most 3.0 C | 0.73 C | | | extracted | met |
| PSRR, DC to 1 MHz | at least 26 dB | 39.7 dB | 39.5 dB | 40.0 dB | extracted | met |
| Settling after a 10 us ramp | at most 20 us | 2.5 us | 6.9 us | 0 us | extracted sensor, schematic bias | met |
| Settling after a 1 ms ramp | at most 20 us | 0 us | 0 us | 0 us | extracted sensor, schematic bias | met |
| Least sensor, branch or bias current after start-up | at least 1 uA | 1.92 uA | 1.31 uA | 3.02 uA | extracted sensor, schematic bias | met |
| OTA1 DC gain, worse phase | at least 60 dB | 81.1 dB | 83.7 dB | 75.4 dB | schematic | met |
| OTA1 phase margin, worse phase | at least 60 deg | 89.4 deg | 97.2 deg | 87.2 deg | schematic | met |
| OTA2 DC gain, worse phase | at least 60 dB | 81.6 dB | 84.3 dB | 76.3 dB | schematic | met |
| OTA2 phase margin, worse phase | at least 60 deg | 70.6 deg | 72.5 deg | 65.9 deg | schematic | met |
| Common-mode loop phase margin | at least 45 deg | 81.2 deg | 80.9 deg | 82.3 deg | schematic | met |
| OTA1 gain and phase margin in samples | at least 60 dB, 60 deg | 80.9 dB, 89.1 deg | | | schematic | met |
| Integrator 1 density shift in samples | at most 0.02 | 0.0049 | | | schematic | met |
| Density against prediction, 256 cycles from reset | at most 0.02 | 0.00008 | 0.0036 | 0.0050 | transistors | met |
| Power at 1.2 V and 27 C | at most 200 uW | 99.7 uW | | | transistors | met |
| Model density against the transistors, same window | at most 0.01 | 0 | 0 | 0.0039 | model, transistors | met |
| Decimated temperature error after trim at 0 and 100 C | at most 2.5 C | 0.18 C | 0.46 C | 0.32 C | model | met |
| Failed checks of the decimator's testbench | 0 | 0 | | | logic | met |
| Unknown decimator outputs after reset in Icarus | 0 | 0 | | | logic | met |
| Decimator slack, slow and fast libraries, 5 % derate | at least 0 ns | 0.344 ns, 0.115 ns | | | routed | met |
| Decimator routing violations | 0 | 0 | | | routed | met |

Both stretch rows are met on the extracted netlist: the supply shift is
0.86 C at worst against 1.0 C, and the rejection at 1 MHz 40.04 to 40.10 dB
against 40 dB. The drawn core measures 56,159 um2, is clean in the kit's DRC
deck, matches its schematic in LVS, and its own row (nonlinearity, the
configuration signoff/ts_sensor.toml) gives SIGNOFF PASS. The project's own
measurement of LU.b and of the wide-line spacing finds no violation.

The project's own rows are listed below, from the same run.

| Row | Bound | typ | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| Comparator, 1 mV resolved | at most 100 ns | 0.77 ns | 1.59 ns | 0.56 ns | schematic | met |
| Comparator reset clears D = 1 | 1 | 1 | 1 | 1 | schematic | met |
| Reset sequence errors of ts_clkgen | 0 | 0 | 0 | 0 | schematic | met |
| Non-overlap gap | at least 5 ns | 9.0 ns | 12.9 ns | 7.1 ns | schematic | met |
| Integrator 1 density shift at the corners | at most 0.02 | 7e-6 | 6e-6 | 2.1e-5 | schematic | met |
| OTA1 input common mode | 0.25 to 0.35 V | 0.305 V | 0.303 V | 0.312 V | transistors | met |
| OTA2 input common mode | 0.25 to 0.35 V | 0.309 V | 0.305 V | 0.316 V | transistors | met |
| Density corrected by integrator 1's final state | at most 0.005 | 4e-6 | 0.00019 | 6e-6 | transistors | met |
| Common-mode levels at the end of reset | at most 20 mV | 5.9 mV | 2.4 mV | 18.4 mV | transistors | met |
| Least saturation margin of ts_sensor | at least 0.1 V | | 0.135 V | | extracted | met |
| VSENS after a ramp against the operating point | at most 1 mV | 8e-5 mV | 6e-5 mV | 2e-5 mV | extracted sensor, schematic bias | met |
| Sensor output noise, 1 Hz to 1.95 kHz (estimate from .noise) | at most 100 mK | 16.4 mK | 15.0 mK | 17.3 mK | extracted | met |
| RSTN release after the nearest CLK rise, earliest, 2 ns CLK edges | at least 0.4 ns | 0.77 ns | 1.24 ns | 0.52 ns | transistors | met |
| RSTN release after the nearest CLK rise, latest, 2 ns CLK edges | at most 5 ns | 0.77 ns | 1.26 ns | 0.52 ns | transistors | met |
| Last change of BS after a CLK fall | at most 150 ns | 1.8 ns | 3.3 ns | 1.3 ns | transistors | met |
| Accepted time points a cycle, whole-IP run | at most 250 | 410 | 429 | 390 | transistors | missed |
| Newton iterations a cycle, whole-IP run | at most 730 | 1774 | 1836 | 1690 | transistors | missed |

The whole-IP run took 1088, 1120 and 1016 s of one ngspice thread at typ,
slow_cold and fast_hot (printed by the bitstream bench, not gated), while
the other benches of the run shared the eight cores, and the whole CI run
took 25.8 minutes, under the 30 minutes that the architecture aims at. The
run cost less than half of what it did at 21bb608 (3,827 to 4,233 Newton
iterations a cycle and 2,127 to 2,345 s), but its iterations a cycle are
still 2.3 to 2.5 times the 730 that fit the architecture's 480 s a corner,
and both rows on the run's cost stay open (Design Failures of the
Temperature Sensor, Section 5.7). In the same run the decimator, played in
Icarus on the run's own edges, gives a first word equal to the bit-true
sinc3 of the same 256 bits at every corner, and the model's window holds
as many ones as the transistors' at typ and slow_cold (131 and 203) and
one fewer at fast_hot (50 against 51). The three planted faults of
signoff/tsense.toml (a start-up pull-up, a slip in the width of the
correction's output device, a comb delay register) and the layout fault of
signoff/ts_sensor.toml are each caught. At typ the run gives VSENS = 0.509
V, a density of 0.5117 against a prediction of 0.5116, and swings of
0.129 V and 0.072 V a side on integrators 1 and 2. The range crossings are
recorded in doc/crossings.md (`make crossings` on commit df85dd3, before the
fast start-up ramp got its 20 ns step), where every row is met at all four
crossings. Every open item, with its reason, is in
signoff/pending, which `make test` prints.

## 3. Use

The project needs ngspice 45, Icarus Verilog 13, Yosys, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), KLayout with
the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), python3 with NumPy,
pytest and the klayout module (and matplotlib for `make plots`), and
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

`.ci/run` installs what the project uses, the Python packages into a
virtual environment under build/venv, and runs `make test`. Two targets
run outside CI and write records that are committed: `make crossings` runs
each block's shortest bench at the crossings of the supply, temperature,
process and passive ranges into doc/crossings.md, and `make plots` draws
doc/ts_sensor_layout.png from the layout and the datasheet's curves from a
`signoff sim` run of sensor_dc, sensor_psrr and model_trim at the three
corners.

## 4. Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE file for each cell |
| layout/ | the klayout.db script that draws ts_sensor, and rules.py, the own measurement of LU.b and wide-line spacing |
| benches/ | ngspice testbenches, the bitstream, integrator 1, model_trim and sinc3 command benches, the harness that plays the whole-IP run's edges into the decimator, and the crossings configuration |
| measure/ | trim fit, supply shift, PSRR, start-up, saturation margin, density, reset levels, offset, decimated trim and bit-true sinc3 measurement, and the datasheet's plots |
| model/ | the real-number model of the sensor and modulator, its testbenches, and the block runs and Icarus runs that feed it |
| rtl/ | the sinc3 decimator, its self-checking testbench around the model and its reset test |
| flow/ | the decimator's OpenROAD flow configuration, constraints and flow script |
| tests/ | pytest tests of measure/, model/, the benches' parsers and the rule measurement, their cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the IP and of the drawn core, the specification's limits, open items |
| doc/ | datasheet with its curves, design note, design review, design failures, range crossings, layout picture |
