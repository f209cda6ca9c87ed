* ============================================================================
* ts_modulator.sp   Second-order one-bit delta-sigma modulator
* ============================================================================
* Boser-Wooley loop with two delaying integrators: a1 = Cdac1/Ci1 = 0.2,
* a2 = Cs2/Ci2 = 0.5, a2 b2 = Cdac2/Ci2 = 0.2. Each sampler's outputs cross
* over to the opposite OTA input, so both integrators are non-inverting for
* their input and inverting for the DAC.

* ----------------------------------------------------------------------------
* Capacitor sizes
* ----------------------------------------------------------------------------
* Sides of the square cap_cmim, at file level so that the testbenches take
* the same values.            Cs1 0.9 pF,  Cdac1 0.6 pF, Ci1 3.0 pF
*                             Cs2 0.5 pF,  Cdac2 0.2 pF, Ci2 1.0 pF
.param ws1 = 24.44u  wd1 = 19.95u  wi1 = 44.7u
.param ws2 = 18.25u  wd2 = 11.5u   wi2 = 25.8u

.subckt ts_modulator VDD VSS VIN VREFX VREFP VREFN CLK RST BS RSTN

* ----------------------------------------------------------------------------
* Bias, levels and clocks
* ----------------------------------------------------------------------------
XBIAS VDD VSS VREFP VREFN IB1 IB2 VCMO VCMI ts_bias
XCLK  VDD VSS CLK RST D DB RDY P1 P1B P1D P1DB P2 P2B P2D P2DB CK RSTL RSTI RSTIB
+     DP DPB DN DNB ts_clkgen

* ----------------------------------------------------------------------------
* Integrator 1
* ----------------------------------------------------------------------------
XS1   VDD VSS VIN VREFX G1N G1P VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB ts_sampler
+     wc={ws1} lc={ws1}
XA1   VDD VSS G1P G1N O1P O1N IB1 VCMO P1 P1B P2 P2B ts_ota
XI1   VDD VSS G1P G1N O1P O1N VREFP VREFN VCMO VCMI P1 P1D P1DB P2 RSTI RSTIB
+     DP DPB DN DNB ts_integrator wi={wi1} wd={wd1}

* ----------------------------------------------------------------------------
* Integrator 2
* ----------------------------------------------------------------------------
XS2   VDD VSS O1P O1N G2N G2P VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB ts_sampler
+     wc={ws2} lc={ws2}
XA2   VDD VSS G2P G2N O2P O2N IB2 VCMO P1 P1B P2 P2B ts_ota
XI2   VDD VSS G2P G2N O2P O2N VREFP VREFN VCMO VCMI P1 P1D P1DB P2 RSTI RSTIB
+     DP DPB DN DNB ts_integrator wi={wi2} wd={wd2}

* ----------------------------------------------------------------------------
* Quantizer
* ----------------------------------------------------------------------------
XCMP  VDD VSS O2P O2N CK RSTL D DB RDY ts_comparator
XBS1  BSB D  VDD VDD sg13_lv_pmos w=1u l=0.13u         $ output buffer
XBS2  BSB D  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBS3  BS  BSB VDD VDD sg13_lv_pmos w=4u l=0.13u        $ drives the decimator and pad wiring
XBS4  BS  BSB VSS VSS sg13_lv_nmos w=2u l=0.13u

* ----------------------------------------------------------------------------
* Reset of the decimator
* ----------------------------------------------------------------------------
* The synchronised reset, so that the decimator's first bit is the forced
* bit of the first cycle
XRN1  RSTN RSTI VDD VDD sg13_lv_pmos w=2u l=0.13u
XRN2  RSTN RSTI VSS VSS sg13_lv_nmos w=1u l=0.13u

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
CWVIN VIN  VSS 20f
CWO1P O1P  VSS 20f
CWO1N O1N  VSS 20f
CWO2P O2P  VSS 20f
CWO2N O2N  VSS 20f
CWD   D    VSS 20f

.ends ts_modulator
