* ============================================================================
* ts_ota.sp   Gain-boosted folded-cascode OTA with switched-capacitor CMFB
* ============================================================================
* The nMOS cascodes are regulated by small pMOS-input boost amplifiers,
* because the nMOS devices of this kit reach an intrinsic gain of only 30 to
* 50 and a plain folded cascode stays near 60 dB. The boost amplifiers hold
* the folding nodes at VREF, which tracks the saturation voltage of the sinks.
*
* Mirrored devices of one family share one finger width (1 um nMOS, 5 um
* pMOS), since narrow fingers carry up to 30% less current per micron.
*
* Nets CMC (CMFB control) and VBN (refresh level) are probed by the ota_ac
* testbench; keep their names.

.subckt ts_ota VDD VSS INP INN OUTP OUTN IBIAS VCMO P1 P1B P2 P2B

* ----------------------------------------------------------------------------
* Bias from the 5 uA at IBIAS
* ----------------------------------------------------------------------------
* The resistor lifts IBIAS above VBN, and IBIAS then serves as the gate
* level of the VREF follower and of the bias cascodes. The follower and the
* cascodes run at one density, so MB2 and MB4 see the sink drain level VREF.
* The PTAT part of the resistor drop keeps VREF about 35 mV above the sink
* VDSAT from slow_cold to fast_hot.
XRB    IBIAS VBN VSS   rppd         w=0.5u l=25u b=0         $ 13k: more lifts VREF too far at fast_hot
XMB1   VBN   VBN VSS VSS sg13_lv_nmos w=8u   l=4u   ng=8     $ sink replica, 0.625 uA per finger
XMB2   SB2   VBN VSS VSS sg13_lv_nmos w=2u   l=4u   ng=2     $ 1.25 uA for VBP
XMB2C  VBP IBIAS SB2 VSS sg13_lv_nmos w=16u  l=4u            $ follower density: MB2 drain at VREF
XMB3   VBP   VBP VDD VDD sg13_lv_pmos w=10u  l=1u   ng=2     $ pMOS replica, 0.625 uA per finger
XMB4   SB4   VBN VSS VSS sg13_lv_nmos w=1u   l=4u   ng=1     $ 0.625 uA for VCP
XMB4C  VCP IBIAS SB4 VSS sg13_lv_nmos w=8u   l=4u
XMB5   VCP   VCP VDD VDD sg13_lv_pmos w=1u   l=8u            $ long: VCP leaves 0.2 V on the top sources
XMXC   VREF  VBN VSS VSS sg13_lv_nmos w=1u   l=4u   ng=1     $ 0.625 uA, sink density
XMXB   VDD IBIAS VREF VSS sg13_lv_nmos w=8u  l=4u            $ VREF = IBIAS - VGS: 0.16, 0.20, 0.27 V

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
XMT    TAIL  VBP VDD VDD sg13_lv_pmos w=120u l=1u  ng=24     $ 15 uA, low VDSAT for a 0.3 V input at slow_cold
XM1    FN    INP TAIL VDD sg13_lv_pmos w=36u l=1u  ng=6      $ long: low threshold; 36 um2 for about 0.5 mV offset
XM2    FP    INN TAIL VDD sg13_lv_pmos w=36u l=1u  ng=6

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* Each sink carries 7.5 uA from the pair and 2.5 uA for the cascode branch.
* A third of it is steered by the CMFB.
XMSFP  FP    VBN VSS VSS sg13_lv_nmos w=12u  l=4u   ng=12    $ large area: sink offset comparable to the pair
XMSFN  FN    VBN VSS VSS sg13_lv_nmos w=12u  l=4u   ng=12
XMSCP  FP    CMC VSS VSS sg13_lv_nmos w=4u   l=4u   ng=4     $ CMFB share, same fingers as MB1
XMSCN  FN    CMC VSS VSS sg13_lv_nmos w=4u   l=4u   ng=4
XMNCP  OUTP  GBP FP  VSS sg13_lv_nmos w=4u   l=0.5u          $ short: small gate load on the folding node
XMNCN  OUTN  GBN FN  VSS sg13_lv_nmos w=4u   l=0.5u
XMPCP  OUTP  VCP PCP VDD sg13_lv_pmos w=10u  l=1u
XMPCN  OUTN  VCP PCN VDD sg13_lv_pmos w=10u  l=1u
XMPSP  PCP   VBP VDD VDD sg13_lv_pmos w=20u  l=1u   ng=4     $ 2.5 uA
XMPSN  PCN   VBP VDD VDD sg13_lv_pmos w=20u  l=1u   ng=4

* ----------------------------------------------------------------------------
* Boost amplifiers
* ----------------------------------------------------------------------------
* The folding node drives the output-side input, so the amplifier inverts:
* a rising folding node lowers the cascode gate.
XMATP  ATP   VBP VDD VDD sg13_lv_pmos w=5u   l=1u   ng=1     $ 0.625 uA
XMA1P  AMP  VREF ATP VDD sg13_lv_pmos w=2u   l=1u
XMA2P  GBP    FP ATP VDD sg13_lv_pmos w=2u   l=1u
XMAM1P AMP   AMP VSS VSS sg13_lv_nmos w=1u   l=2u            $ long: boost gain about 30
XMAM2P GBP   AMP VSS VSS sg13_lv_nmos w=1u   l=2u

XMATN  ATN   VBP VDD VDD sg13_lv_pmos w=5u   l=1u   ng=1
XMA1N  AMN  VREF ATN VDD sg13_lv_pmos w=2u   l=1u
XMA2N  GBN    FN ATN VDD sg13_lv_pmos w=2u   l=1u
XMAM1N AMN   AMN VSS VSS sg13_lv_nmos w=1u   l=2u
XMAM2N GBN   AMN VSS VSS sg13_lv_nmos w=1u   l=2u

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* The refresh capacitors take VCMO - VBN in P1 and are put across the
* sensing capacitors in P2, so CMC settles where the output common mode
* equals VCMO. Switches on the VBN and CMC side sit near 0.3 V and are nMOS
* only, which keeps pMOS junction leakage off the floating CMC node.
XCCP   CMC   OUTP  cap_cmim w=10u l=10u                      $ 153 fF sensing
XCCN   CMC   OUTN  cap_cmim w=10u l=10u
CPCP   OUTP  VSS   7.5f                                      $ estimated bottom-plate parasitic
CPCN   OUTN  VSS   7.5f                                      $ estimated bottom-plate parasitic
XCRP   RTP   RBP   cap_cmim w=10u l=10u                      $ 153 fF refresh, equal to sensing: settles from power-up within reset
XCRN   RTN   RBN   cap_cmim w=10u l=10u
CPRP   RBP   VSS   7.5f                                      $ estimated bottom-plate parasitic
CPRN   RBN   VSS   7.5f                                      $ estimated bottom-plate parasitic

XSN1P  RBP   P1  VCMO VSS sg13_lv_nmos w=0.5u l=0.5u         $ L=0.5: lower threshold at 0.55 V, slow_cold
XSP1P  RBP   P1B VCMO VDD sg13_lv_pmos w=1u   l=0.5u
XST1P  RTP   P1  VBN  VSS sg13_lv_nmos w=0.5u l=0.5u
XSN2P  RBP   P2  OUTP VSS sg13_lv_nmos w=0.5u l=0.5u
XSP2P  RBP   P2B OUTP VDD sg13_lv_pmos w=1u   l=0.5u
XST2P  RTP   P2  CMC  VSS sg13_lv_nmos w=0.5u l=0.5u

XSN1N  RBN   P1  VCMO VSS sg13_lv_nmos w=0.5u l=0.5u
XSP1N  RBN   P1B VCMO VDD sg13_lv_pmos w=1u   l=0.5u
XST1N  RTN   P1  VBN  VSS sg13_lv_nmos w=0.5u l=0.5u
XSN2N  RBN   P2  OUTN VSS sg13_lv_nmos w=0.5u l=0.5u
XSP2N  RBN   P2B OUTN VDD sg13_lv_pmos w=1u   l=0.5u
XST2N  RTN   P2  CMC  VSS sg13_lv_nmos w=0.5u l=0.5u

* ----------------------------------------------------------------------------
* DC path of CMC
* ----------------------------------------------------------------------------
* The switched-capacitor loop holds CMC as charge only, so the operating
* point has no solution for it or for the output common mode, and the
* solver's gmin and source stepping fail on every whole-IP run. A sink of
* 40 pA (0.23 nA at fast_hot, where leakage sets it) gives CMC the path to
* VSS that junction leakage gives it on silicon: at DC the sinks turn off
* and the outputs rise to VDD, a state with one solution. In running, the
* refresh capacitors, 6.5 MOhm at 1 MHz, make up the charge with a
* common-mode shift of about 1 mV at fast_hot. CMC is common to both
* sides, so the sink does not reach the differential path. Its gate bias
* comes from a branch of 17 to 40 nA, because a branch of 1 nA left a node
* that the operating point of the block benches could not solve at
* slow_cold.
XMLB   VBL   VBP VDD VDD sg13_lv_pmos w=1.5u  l=10u          $ 25 nA from the pMOS replica at typ
XMLD   VBL   VBL VSS VSS sg13_lv_nmos w=12u   l=20u  ng=80   $ 80 units of the sink's width
XMLK1  CMC   VBL LK1 VSS sg13_lv_nmos w=0.15u l=80u          $ four units in series, each four times the length
XMLK2  LK1   VBL LK2 VSS sg13_lv_nmos w=0.15u l=80u
XMLK3  LK2   VBL LK3 VSS sg13_lv_nmos w=0.15u l=80u
XMLK4  LK3   VBL VSS VSS sg13_lv_nmos w=0.15u l=80u

.ends ts_ota
