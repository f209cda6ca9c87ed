* ============================================================================
* ts_bias.sp   Constant-gm bias and common-mode reference levels
* ============================================================================
* A beta multiplier on an rppd resistor sets 5 uA at the typical corner.
* The current is PTAT in weak inversion, so it keeps the transconductance
* of the OTAs roughly constant and rises at fast_hot.
*
* Start-up: with the core off, NG is at VSS, so MSN is off and the weak
* MSP pulls ST to VDD. MSI then conducts from PG to NC, pulling the pMOS
* gates down and the nMOS gates up, so the zero-current state is not a DC
* solution. Once the core runs, MSN can sink far more than MSP supplies,
* so ST falls to about 20 mV and MSI is off, its source NC sitting at 0.4 to
* 0.7 V.

.subckt ts_bias VDD VSS VREFP VREFN IB1 IB2 VCMO VCMI

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
XM1    NG   NG  VSS VSS sg13_lv_nmos w=4u   l=2u  ng=2      $ 2 uA per branch
XM1C   NC   NC  NG  VSS sg13_lv_nmos w=4u   l=1u            $ diode cascode sets the level of X
XM2    X    NG  NR  VSS sg13_lv_nmos w=32u  l=2u  ng=16     $ K = 8
XM2C   PG   NC  X   VSS sg13_lv_nmos w=16u  l=1u            $ holds X near NG, so M1 and M2 see one VDS
XR     NR   VSS VSS rppd w=0.5u l=79u b=0                   $ about 40 kOhm sets 2 uA per branch
XM3    PG   PG  VDD VDD sg13_lv_pmos w=4u   l=2u  ng=2
XM4    NC   PG  VDD VDD sg13_lv_pmos w=4u   l=2u  ng=2

* ----------------------------------------------------------------------------
* Outputs into the OTA IBIAS diodes
* ----------------------------------------------------------------------------
XM5    IB1  PG  VDD VDD sg13_lv_pmos w=10u  l=2u  ng=5      $ 2.5 x M3 = 5 uA
XM6    IB2  PG  VDD VDD sg13_lv_pmos w=10u  l=2u  ng=5

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
XMSP   ST   VSS VDD VDD sg13_lv_pmos w=0.3u l=30u           $ weak pull-up, about 0.4 uA
XMSN   ST   NG  VSS VSS sg13_lv_nmos w=2u   l=2u            $ holds ST near 20 mV once the core runs
XMSI   PG   ST  NC  VSS sg13_lv_nmos w=1u   l=1u            $ injector
XMSL   NC   VDD NG  VSS sg13_lv_nmos w=0.15u l=80u         $ 0.07 to 0.11 uA beside XM1C: a DC path for NC at zero current

* ----------------------------------------------------------------------------
* Common-mode levels
* ----------------------------------------------------------------------------
* Twelve equal units between VREFN and VREFP: VCMI is one unit above VREFN
* and VCMO six units. About 0.9 uA flows from the references.
XRD1   VCMI  VREFN VSS rppd w=0.5u l=110u b=0
XRD2   D2    VCMI  VSS rppd w=0.5u l=110u b=0
XRD3   D3    D2    VSS rppd w=0.5u l=110u b=0
XRD4   D4    D3    VSS rppd w=0.5u l=110u b=0
XRD5   D5    D4    VSS rppd w=0.5u l=110u b=0
XRD6   VCMO  D5    VSS rppd w=0.5u l=110u b=0
XRD7   D7    VCMO  VSS rppd w=0.5u l=110u b=0
XRD8   D8    D7    VSS rppd w=0.5u l=110u b=0
XRD9   D9    D8    VSS rppd w=0.5u l=110u b=0
XRD10  D10   D9    VSS rppd w=0.5u l=110u b=0
XRD11  D11   D10   VSS rppd w=0.5u l=110u b=0
XRD12  VREFP D11   VSS rppd w=0.5u l=110u b=0

* decoupling, bottom plate on VSS
XCDO   VCMO  VSS   cap_cmim w=36.5u l=36.5u                 $ 2 pF
XCDI   VCMI  VSS   cap_cmim w=36.5u l=36.5u                 $ 2 pF

.ends ts_bias
