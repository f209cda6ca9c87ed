* ============================================================================
* ts_sensor.sp   Four-transistor threshold-voltage temperature sensor
* ============================================================================
* M4 sets node A one threshold above ground. M1, long and so of lower
* threshold, turns the difference of the two thresholds into the loop
* current, and the pMOS mirror M5 to M7 returns that current to the stack
* M3 over M4 and to M0, in place of an error amplifier. VSENS = VGS3 + VGS4
* falls with temperature. The cell has a second, dead state with no current,
* which the start-up branch leaves.

.subckt ts_sensor VDD VSS VSENS

* ----------------------------------------------------------------------------
* Mirror
* ----------------------------------------------------------------------------
XM5   PB   PB   VDD  VDD  sg13_lv_pmos w=25u l=4u     $ reference diode; L = 4 um for output resistance
XM6   VSENS PB  VDD  VDD  sg13_lv_pmos w=16u l=4u     $ 0.64 of I1 into the stack
XM7   N0   PB   VDD  VDD  sg13_lv_pmos w=12.5u l=4u   $ 0.5 of I1 into M0

* ----------------------------------------------------------------------------
* Threshold cell
* ----------------------------------------------------------------------------
XM1   D1   A    VSS  VSS  sg13_lv_nmos w=20u l=10u    $ narrow for its length, low threshold, saturated
XMC   PB   N0   D1   VSS  sg13_lv_nmos w=10u l=1u     $ cascode: holds D1 while PB follows VDD
XM0   N0   N0   A    VSS  sg13_lv_nmos w=30u l=10u    $ saturated; low VGS keeps M7 and the cascode in saturation
XM4   A    A    VSS  VSS  sg13_lv_nmos w=9.4u l=0.65u $ wide, near threshold, higher threshold than M1
XM3   VSENS VSENS A  VSS  sg13_lv_nmos w=32u l=0.5u   $ wide, near threshold; lifts the slope to 2.3 mV/K

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* M8 copies the cell current into SU against a weak pull-down of 0.2 uA.
* With no cell current SU sits at VSS and MS3 feeds the stack. Once the cell
* conducts, SU rises to VDD and MS3 is off.
XM8   SU   PB   VDD  VDD  sg13_lv_pmos w=8u l=4u      $ 0.3 of I1, well above the pull-down
XMS3  VSENS SU  VDD  VDD  sg13_lv_pmos w=0.3u l=2u    $ long: small leakage into VSENS when off
XMW1  SU   VDD  W1   VSS  sg13_lv_nmos w=0.15u l=10u  $ four in series: 40 um of weak pull-down
XMW2  W1   VDD  W2   VSS  sg13_lv_nmos w=0.15u l=10u
XMW3  W2   VDD  W3   VSS  sg13_lv_nmos w=0.15u l=10u
XMW4  W3   VDD  VSS  VSS  sg13_lv_nmos w=0.15u l=10u
XCSU  SU   VDD  cap_cmim w=5.8u l=5.8u              $ 50 fF: SU follows VDD steps, MS3 stays off

* ----------------------------------------------------------------------------
* Output filter
* ----------------------------------------------------------------------------
XCF   VSENS VSS cap_cmim w=57.7u l=57.7u              $ 5 pF: rejection at 1 MHz, absorbs the Cs kick

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
CWPB  PB   VSS  10f
CWA   A    VSS  5f
CWN0  N0   VSS  5f
CWVS  VSENS VSS 10f

.ends ts_sensor
