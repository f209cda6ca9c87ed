* ============================================================================
* ts_sampler.sp   Bottom-plate input sampler, shorted plates in P2
* ============================================================================
* Left plates (MINUS, bottom plate of the MIM) face the inputs, right plates
* (PLUS) face the OTA's virtual ground. The right-plate switches open on P1
* before the input switches open on P1D, so their charge does not depend on
* the signal. wc and lc set Cs (1.5 fF/um2 plus 40 aF/um of edge).

.subckt ts_sampler VDD VSS INP INN OUTP OUTN VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB
+ wc=25.8u lc=25.8u

* ----------------------------------------------------------------------------
* Sampling capacitors
* ----------------------------------------------------------------------------
XCSP  RP LP  cap_cmim w={wc} l={lc}
XCSN  RN LN  cap_cmim w={wc} l={lc}
CBP   LP VSS {0.05*1.5e-3*wc*lc}                       $ estimated bottom-plate parasitic, 5%
CBN   LN VSS {0.05*1.5e-3*wc*lc}

* ----------------------------------------------------------------------------
* Input switches, P1D
* ----------------------------------------------------------------------------
* Transmission gates: inputs run from 0.2 to 0.8 V. L = 0.5 um lowers both
* thresholds, so mid-rail keeps about 0.2 V of overdrive at slow_cold.
XSIPN LP P1D  INP VSS sg13_lv_nmos w=2u l=0.5u         $ 4 kOhm at 0.55 V, slow_cold
XSIPP LP P1DB INP VDD sg13_lv_pmos w=4u l=0.5u         $ takes the top of the range
XSINN LN P1D  INN VSS sg13_lv_nmos w=2u l=0.5u
XSINP LN P1DB INN VDD sg13_lv_pmos w=4u l=0.5u

* ----------------------------------------------------------------------------
* Right plates to VCMI, P1
* ----------------------------------------------------------------------------
XSCP  RP P1   VCMI VSS sg13_lv_nmos w=1u l=0.13u       $ 0.3 V node: short nMOS has 0.2 V overdrive
XSCN  RN P1   VCMI VSS sg13_lv_nmos w=1u l=0.13u

* ----------------------------------------------------------------------------
* Left plates shorted, P2D
* ----------------------------------------------------------------------------
XSSN  LP P2D  LN VSS sg13_lv_nmos w=2u l=0.5u          $ mid-level of the two inputs
XSSP  LP P2DB LN VDD sg13_lv_pmos w=4u l=0.5u

* ----------------------------------------------------------------------------
* Right plates to the virtual grounds, P2
* ----------------------------------------------------------------------------
XSOP  RP P2   OUTP VSS sg13_lv_nmos w=1u l=0.13u       $ virtual ground sits at 0.3 V
XSON  RN P2   OUTN VSS sg13_lv_nmos w=1u l=0.13u

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
CWRP  RP VSS 5f
CWRN  RN VSS 5f
CWLP  LP VSS 5f
CWLN  LN VSS 5f

.ends ts_sampler
