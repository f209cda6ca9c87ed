# Supply-Insensitive MOS Temperature Sensor on IHP SG13G2

## 1. Design

This IP measures die temperature on a noisy 1.2 V rail shared with logic. A
four-transistor threshold-voltage cell with the improved bias circuit of "A
Low-Power Supply-Insensitive Temperature Sensor in 90nm CMOS Process"
(Section II.B) gives a voltage VSENS that falls by about 2.4 mV/K. A pMOS
mirror biases the cell from its own current in place of an error amplifier,
so VSENS does not follow the supply. A second-order one-bit switched-capacitor
delta-sigma modulator clocked at 1 MHz turns VSENS against the reference
VREFX into a bitstream whose density is a function of temperature. A sinc3
decimator at an oversampling ratio of 256 is planned after the modulator and
is not built yet.

The IP runs on sg13_lv devices from 1.08 to 1.32 V over -40 to 125 C. Every
block is a hand-written SPICE subcircuit on the kit's devices, with rppd
resistors and cap_cmim capacitors.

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
| ts_sensor | threshold-voltage cell M0 to M4, mirror M5 to M7, cascode MC, start-up, 5 pF output filter |
| ts_bias | beta-multiplier bias on rppd with start-up, VCMO and VCMI from VREFP and VREFN |
| ts_sampler | bottom-plate sampling of the input pair on two cap_cmim Cs |
| ts_ota | gain-boosted folded-cascode OTA, pMOS input, switched-capacitor common-mode feedback |
| ts_comparator | StrongARM comparator, NAND SR latch with reset, output buffers, ready flag |
| ts_clkgen | reset synchroniser, non-overlapping phases with delayed copies, comparator clock, DAC phases gated by D |
| ts_integrator | OTA, Ci pair with reset to VCMI and VCMO, Cdac pair |
| ts_modulator, ts_top | the loop with a1 = 0.2, b2 = 0.4, a2 = 0.5 and Cs / Cdac = 1.25, and the whole IP |

The top cell ts_top has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V rail shared with logic, and ground |
| CLK | input | 1 MHz clock, P1 follows CLK high |
| RST | input | asynchronous, active high, released at the start of a P1 |
| VREFX | input | reference that VSENS is sampled against (0.45 V) |
| VREFP, VREFN | input | DAC references (0.85 V and 0.25 V) |
| BS | output | bitstream, valid from 150 ns after CLK falls |

## 2. Results

RESULTS

## 3. Use

The project needs ngspice 45, python3 with NumPy and pytest, the IHP SG13G2
kit under PDK_ROOT (default /opt/pdk) and `signoff`, the sign-off command
that judges every row of the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is
listed in signoff/pending.

The whole IP at the typical corner and 27 C, printing its density, the
sensor voltage and the other figures of the bitstream bench:

    make run

The measurement tests, the open items and `signoff run` on every
configuration in signoff/:

    make test

`.ci/run` installs what the project uses and runs `make test`.

## 4. Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE file for each cell, and the generator of ts_clkgen |
| benches/ | ngspice testbenches and the bitstream command bench |
| measure/ | trim fit, supply shift, PSRR, start-up, density and offset measurement |
| tests/ | pytest tests of measure/ |
| signoff/ | sign-off configuration, the specification's limits, open items |
| doc/ | design note, design review, design failures |
