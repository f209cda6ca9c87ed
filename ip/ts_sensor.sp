* ============================================================================
* ts_sensor.sp   Threshold-voltage temperature sensor with curvature correction
* ============================================================================
* M4 sets node A one threshold above ground. M1, long and so of lower
* threshold, turns the difference of the two thresholds into the loop
* current, and the pMOS mirror M5 to M7 returns that current to the stack
* M3 over M4 and to M0, in place of an error amplifier. VSENS = VGS3 + VGS4
* falls with temperature.
*
* The beta multiplier MB* adds a PTAT current to the stack through MBO,
* which cancels most of the curvature of VSENS. Its cascode level BC also
* biases MC, so the cell has no dead state of its own while the branch
* runs: the branch start-up starts both loops.

.subckt ts_sensor VDD VSS VSENS

* ----------------------------------------------------------------------------
* Mirror
* ----------------------------------------------------------------------------
* One unit is a 10 / 8 um finger: wide enough to keep PB high at slow_cold,
* long for output resistance.
XM5    PB    PB    VDD  VDD  sg13_lv_pmos w=160u  l=8u    ng=16  $ 16 units, reference diode
XM6    VSENS PB    VDD  VDD  sg13_lv_pmos w=100u  l=8u    ng=10  $ 10 units, 0.625 of I1 into the stack
XM7    N0    PB    VDD  VDD  sg13_lv_pmos w=80u   l=8u    ng=8   $ 8 units, 0.5 of I1 into M0

* ----------------------------------------------------------------------------
* Threshold cell
* ----------------------------------------------------------------------------
XM1    D1    A     VSS  VSS  sg13_lv_nmos w=40u   l=10u   ng=8   $ long, low threshold; 8 units of 5 / 10 um
XMC    PB    BC    D1   VSS  sg13_lv_nmos w=20u   l=1u    ng=4   $ cascode: holds D1 while PB follows VDD
XM0    N0    N0    A    VSS  sg13_lv_nmos w=60u   l=10u   ng=12  $ 12 units of M1's finger
XM4    A     A     VSS  VSS  sg13_lv_nmos w=18.8u l=0.65u ng=4   $ near threshold; 4 units of 4.7 / 0.65 um
XM3    VSENS VSENS A    VSS  sg13_lv_nmos w=56.4u l=0.65u ng=12  $ 12 units of M4's finger; sets the slope

* ----------------------------------------------------------------------------
* Curvature correction
* ----------------------------------------------------------------------------
* Weak-inversion beta multiplier, K = 8, 1.3 to 3.0 uA a branch over the
* corners and -40 to 125 C. The cascodes hold BX near the level of BN, so
* the current does not follow VDD.
XMBN1  BN    BN    VSS  VSS  sg13_lv_nmos w=8u    l=4u    ng=4   $ 4 units of 2 / 4 um
XMBN1C BC    BC    BN   VSS  sg13_lv_nmos w=4u    l=1u    ng=1   $ sets BC, the cascode and MC gate level
XMBN2  BX    BN    BR   VSS  sg13_lv_nmos w=64u   l=4u    ng=32  $ 32 units: K = 8
XMBN2C BP    BC    BX   VSS  sg13_lv_nmos w=8u    l=1u    ng=2   $ 2 units of MBN1C's finger: few, to keep BX low
XRB    BR    VSS   VSS  rppd w=0.5u l=79u b=0                    $ 41 kOhm: 1.9 uA a branch at 27 C
XMBP1  BP    BP    VDD  VDD  sg13_lv_pmos w=16u   l=8u    ng=4   $ 4 units of 4 / 8 um, weak inversion
XMBP2  BC    BP    VDD  VDD  sg13_lv_pmos w=16u   l=8u    ng=4   $ equal to MBP1
XMBO   VSENS BP    VDD  VDD  sg13_lv_pmos w=32u   l=8u    ng=8   $ 8 units: 2 x the branch into VSENS, VDSAT 0.13 V

* ----------------------------------------------------------------------------
* Start-up of the correction branch
* ----------------------------------------------------------------------------
* With the branch off, BN sits at VSS, MBSN is off and MBSP pulls BS to
* VDD, so MBSI draws current from BP into BC. Once the branch runs, MBSN
* can sink half a branch current against the 0.1 to 0.4 uA of MBSP, BS
* falls below 25 mV and MBSI is off.
XMBSP  BS    VSS   VDD  VDD  sg13_lv_pmos w=0.3u  l=50u          $ weak pull-up
XMBSN  BS    BN    VSS  VSS  sg13_lv_nmos w=4u    l=4u    ng=2   $ 2 units of MBN1's finger
XMBSI  BP    BS    BC   VSS  sg13_lv_nmos w=1u    l=1u           $ injector

* ----------------------------------------------------------------------------
* Output filter and gate decoupling
* ----------------------------------------------------------------------------
XCF    VSENS VSS   cap_cmim w=81.6u l=81.6u                      $ 10 pF: rejection near 1 MHz
XCPB   PB    VDD   cap_cmim w=31.6u l=31.6u                      $ 1.5 pF: PB follows VDD ripple
XCBP   BP    VDD   cap_cmim w=31.6u l=31.6u                      $ 1.5 pF: BP follows VDD ripple

.ends ts_sensor
