* ============================================================================
* ts_comparator.sp   StrongARM comparator with resettable SR latch
* ============================================================================

.subckt ts_comparator VDD VSS INP INN CK RSTL D DB RDY

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
XM0   TAIL CK   VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=2  $ full gate swing, short for speed
XM1   DIP  INP  TAIL VSS sg13_lv_nmos w=2u   l=0.5u  ng=2  $ long: lower threshold at slow_cold, about 20 fF input
XM2   DIN  INN  TAIL VSS sg13_lv_nmos w=2u   l=0.5u  ng=2  $ matched to XM1

* cross-coupled latch
XM3   LN   LP   DIP  VSS sg13_lv_nmos w=1u   l=0.13u ng=1  $ regeneration gm
XM4   LP   LN   DIN  VSS sg13_lv_nmos w=1u   l=0.13u ng=1  $ matched to XM3
XM5   LN   LP   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1  $ regeneration gm
XM6   LP   LN   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1  $ matched to XM5

* precharge
XM7   LN   CK   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ small: precharge has the whole low phase
XM8   LP   CK   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ small
XM9   DIP  CK   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ clears the previous decision
XM10  DIN  CK   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ clears the previous decision

* ----------------------------------------------------------------------------
* Decision inverters
* ----------------------------------------------------------------------------
* Both latch nodes see the same load so that no offset is added.

XM11  SETH LN   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ light load on the latch
XM12  SETH LN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ light load on the latch
XM13  RESH LP   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ matched to XM11
XM14  RESH LP   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ matched to XM12

* ----------------------------------------------------------------------------
* Reset inverter
* ----------------------------------------------------------------------------

XM15  RSTLB RSTL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum logic
XM16  RSTLB RSTL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum logic

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* The set input is gated by RSTLB as well, so that RSTL clears D even while
* the StrongARM holds a one.

* SB = NAND(SETH, RSTLB)
XM17  SB   SETH VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum logic
XM18  SB   RSTLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum logic
XM19  SB   SETH SBX  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two in series
XM20  SBX  RSTLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two in series

* RB = NAND(RESH, RSTLB)
XM21  RB   RESH VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum logic
XM22  RB   RSTLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum logic
XM23  RB   RESH RBX  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two in series
XM24  RBX  RSTLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two in series

* Q = NAND(SB, QB)
XM25  Q    SB   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum logic
XM26  Q    QB   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum logic
XM27  Q    SB   QX   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two in series
XM28  QX   QB   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two in series

* QB = NAND(RB, Q, RSTLB)
XM29  QB   RB   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum logic
XM30  QB   Q    VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum logic
XM31  QB   RSTLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum logic
XM32  QB   RB   QBX1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1  $ three in series
XM33  QBX1 Q    QBX2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1  $ three in series
XM34  QBX2 RSTLB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1  $ three in series

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

XM35  QI   Q    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ taper to the output stage
XM36  QI   Q    VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1  $ taper to the output stage
XM37  D    QI   VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ drives 50 fF
XM38  D    QI   VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=2  $ drives 50 fF

XM39  QBI  QB   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ matched to XM35
XM40  QBI  QB   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1  $ matched to XM36
XM41  DB   QBI  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ matched to XM37
XM42  DB   QBI  VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=2  $ matched to XM38

* ----------------------------------------------------------------------------
* Ready
* ----------------------------------------------------------------------------
* RDY compares the decision with the buffered outputs, so it cannot rise
* before D or DB has crossed mid-rail.

* RDYB = NOT(SETH & D | RESH & DB)
XM43  RDYB SETH RDX1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two in series
XM44  RDX1 D    VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two in series
XM45  RDYB RESH RDX2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two in series
XM46  RDX2 DB   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two in series
XM47  RDX3 SETH VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ two in series
XM48  RDX3 D    VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ two in series
XM49  RDYB RESH RDX3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ two in series
XM50  RDYB DB   RDX3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ two in series

XM51  RDY  RDYB VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ drives the clock generator input
XM52  RDY  RDYB VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ drives the clock generator input

.ends ts_comparator
