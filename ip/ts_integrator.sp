* ============================================================================
* ts_integrator.sp   Capacitor network of a switched-capacitor integrator
* ============================================================================
* The OTA is placed beside this cell, with its inputs on VGP and VGN, so that
* the stability testbench can break the loop between the two. For D = 1 the
* DAC plate on VGP goes to VREFN and the one on VGN to VREFP, which lowers
* OUTP - OUTN by VDAC Cdac / Ci.

.subckt ts_integrator VDD VSS VGP VGN OUTP OUTN VREFP VREFN VCMO VCMI
+ P1 P1D P1DB P2 RSTI RSTIB DP DPB DN DNB wi=44.7u wd=19.95u

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------
XCIP  VGP OUTN cap_cmim w={wi} l={wi}
XCIN  VGN OUTP cap_cmim w={wi} l={wi}
CBIP  OUTN VSS {0.05*1.5e-3*wi*wi}                     $ estimated bottom-plate parasitic, 5%
CBIN  OUTP VSS {0.05*1.5e-3*wi*wi}

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* The input plates go to VCMI, because a short across Ci would park the pMOS
* pair's gates at 0.55 V, where its tail has no headroom at slow_cold. The
* outputs are shorted to each other, never tied to VCMO, so the common-mode
* feedback sets their level and never drives its own reference.
XRGP  VGP  RSTI  VCMI VSS sg13_lv_nmos w=1u l=0.13u    $ 0.3 V node
XRGN  VGN  RSTI  VCMI VSS sg13_lv_nmos w=1u l=0.13u
XROSN OUTP RSTI  OUTN VSS sg13_lv_nmos w=2u l=0.5u     $ mid-rail: L = 0.5 um for a lower threshold
XROSP OUTP RSTIB OUTN VDD sg13_lv_pmos w=4u l=0.5u

* ----------------------------------------------------------------------------
* DAC capacitors
* ----------------------------------------------------------------------------
XCDP  TP BP cap_cmim w={wd} l={wd}
XCDN  TN BN cap_cmim w={wd} l={wd}
CBDP  BP VSS {0.05*1.5e-3*wd*wd}
CBDN  BN VSS {0.05*1.5e-3*wd*wd}

* Top plates: VCMI in P1, virtual ground in P2
XDTCP TP P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XDTCN TN P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XDTGP TP P2 VGP  VSS sg13_lv_nmos w=1u l=0.13u
XDTGN TN P2 VGN  VSS sg13_lv_nmos w=1u l=0.13u

* Bottom plates: VCMO in P1D
XDBMPN BP P1D  VCMO VSS sg13_lv_nmos w=2u l=0.5u       $ mid-rail transmission gates
XDBMPP BP P1DB VCMO VDD sg13_lv_pmos w=4u l=0.5u
XDBMNN BN P1D  VCMO VSS sg13_lv_nmos w=2u l=0.5u
XDBMNP BN P1DB VCMO VDD sg13_lv_pmos w=4u l=0.5u

* Bottom plates: references in P2D, chosen by D
XDBPR BP DNB VREFP VDD sg13_lv_pmos w=2u l=0.13u       $ 0.85 V: pMOS has full overdrive
XDBPF BP DP  VREFN VSS sg13_lv_nmos w=1u l=0.13u       $ 0.25 V: nMOS has full overdrive
XDBNR BN DPB VREFP VDD sg13_lv_pmos w=2u l=0.13u
XDBNF BN DN  VREFN VSS sg13_lv_nmos w=1u l=0.13u

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
CWGP  VGP  VSS 10f
CWGN  VGN  VSS 10f
CWOP  OUTP VSS 20f
CWON  OUTN VSS 20f
CWTP  TP   VSS 5f
CWTN  TN   VSS 5f
CWBP  BP   VSS 5f
CWBN  BN   VSS 5f

.ends ts_integrator
