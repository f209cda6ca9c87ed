* ============================================================================
* ts_clkgen.sp   Phases, reset synchroniser and DAC phases
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt clkgen_inv A Y VDD VSS wn=0.3u wp=0.6u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends clkgen_inv

.subckt clkgen_nor2 A B Y VDD VSS wn=0.3u wp=1.2u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMPA X A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B X   VDD sg13_lv_pmos w={wp} l=0.13u
.ends clkgen_nor2

.subckt clkgen_nor3 A B C Y VDD VSS wn=0.3u wp=1.8u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMPA X1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB X2 B X1  VDD sg13_lv_pmos w={wp} l=0.13u
XMPC Y  C X2  VDD sg13_lv_pmos w={wp} l=0.13u
.ends clkgen_nor3

.subckt clkgen_nand3 A B C Y VDD VSS wn=0.9u wp=0.6u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y  A X1  VSS sg13_lv_nmos w={wn} l=0.13u
XMNB X1 B X2  VSS sg13_lv_nmos w={wn} l=0.13u
XMNC X2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends clkgen_nand3

* Static latch, transparent while G is high, cleared by RST: Q = NOT D and
* QN = D. The feedback is clocked, so no ratioed fight sets the write.
.subckt clkgen_latch D Q QN G GB RST VDD VSS wn=0.3u wp=1.2u wni=0.3u wpi=0.6u
XTNI S  G  D   VSS sg13_lv_nmos w=0.3u l=0.13u       $ minimum switch
XTPI S  GB D   VDD sg13_lv_pmos w=0.3u l=0.13u       $ minimum switch
XNOR S  RST Q  VDD VSS clkgen_nor2 wn={wn} wp={wp}
XINV Q  QN  VDD VSS clkgen_inv wn={wni} wp={wpi}
XTNF S  GB QN  VSS sg13_lv_nmos w=0.3u l=0.13u       $ minimum switch
XTPF S  G  QN  VDD sg13_lv_pmos w=0.3u l=0.13u       $ minimum switch
CWS  S  VSS 1f                                       $ estimated wire
.ends clkgen_latch

* RC delay on the kit's rppd and cap_cmim
.subckt clkgen_delay A Y VSS l=40u b=3 wc=8.2u
XR  A Y VSS rppd w=0.5u l={l} b={b}
XC  Y VSS cap_cmim w={wc} l={wc}
CP  Y VSS 5f                                         $ estimated bottom-plate parasitic
.ends clkgen_delay

* ----------------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------------

.subckt ts_clkgen VDD VSS CLK RST D DB RDY P1 P1B P1D P1DB P2 P2B P2D P2DB CK
+ RSTL RSTI RSTIB DP DPB DN DNB

XCKB  CLK CLKB VDD VSS clkgen_inv wn=0.6u wp=1.2u          $ drives two latches, two gates and wire

* ----------------------------------------------------------------------------
* Reset synchroniser
* ----------------------------------------------------------------------------
* RST clears every stage at once, so RSTI asserts without a clock. SET is an
* SR latch that is set in a CLK low phase once RST has fallen, and the latch
* behind it passes the release on the next rising CLK edge, at the start of
* a P1. A metastable SET has the whole low phase to settle.
XSA   RST   X     SET   VDD VSS clkgen_nor2                  $ minimum logic
XSB   SET   CLKB  X     VDD VSS clkgen_nor2                  $ minimum logic
XREL  X     RSTIB RSTI  CLK CLKB RST VDD VSS clkgen_latch
+     wn=1u wp=4u wni=1u wpi=2u                              $ RSTI and RSTIB drive 60 fF of switch gates

* The enable follows RSTI one period later, so the comparator clock of the
* first cycle after release is lost, and RSTL holds D = 0 until then. The
* second latch opens with P1 rather than CLK, so that RSTL falls while CK is
* held low by P1 and cannot start a short comparator clock.
XENA  RSTI  RELB  REL   CLKB CLK RST VDD VSS clkgen_latch    $ minimum logic
XENB  REL   EN    RSTL  P1 P1B RST VDD VSS clkgen_latch
+     wni=0.6u wpi=1.2u                                      $ RSTL drives the comparator, two gates and wire
CWRL  RSTL  VSS   5f                                         $ wire to the comparator

* ----------------------------------------------------------------------------
* Non-overlapping phases
* ----------------------------------------------------------------------------
* Each phase waits for the delayed copy of the other to fall, one long RC
* delay, and each copy lags its own phase by a short one. Only the falling
* edges need the lag, and a short lag keeps the edges of a phase and its copy
* in one switching burst of the simulator, which sets much of the run time
* of the whole-IP transient. In the whole-IP run each phase is below 6% of
* the supply when its copy leaves 90%, at every corner.
XP1   CLKB  FB2   P1    VDD VSS clkgen_nor2 wn=1u wp=2.5u    $ drives 80 fF
XP1B  P1    P1B   VDD VSS clkgen_inv wn=1u wp=2.5u           $ drives 80 fF and the delay
XD1   P1B   DL1   VSS clkgen_delay l=6u b=0 wc=3.6u          $ 3 kOhm, 20 fF: lag 0.5 to 1.1 ns with the inverters
XP1D  DL1   P1D   VDD VSS clkgen_inv wn=1u wp=2.5u           $ drives 80 fF
XP1DB P1D   P1DB  VDD VSS clkgen_inv wn=1u wp=2.5u           $ drives 80 fF
XF1   P1D   FB1   VSS clkgen_delay                           $ 82 kOhm, 100 fF: gap of 7.1 ns at fast_hot

XP2   CLK   FB1   P2    VDD VSS clkgen_nor2 wn=1u wp=2.5u    $ drives 80 fF
XP2B  P2    P2B   VDD VSS clkgen_inv wn=1u wp=2.5u           $ drives 80 fF and the delay
XD2   P2B   DL2   VSS clkgen_delay l=6u b=0 wc=3.6u          $ as XD1
XP2D  DL2   P2D   VDD VSS clkgen_inv wn=1u wp=2.5u           $ drives 80 fF
XP2DB P2D   P2DB  VDD VSS clkgen_inv wn=1u wp=2.5u           $ drives 80 fF
XF2   P2D   FB2   VSS clkgen_delay                           $ as XF1

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------
* CK rises once P1D has fallen and falls as P1 rises, about nine nanoseconds
* after the rising CLK edge at typ. Precharging the comparator on that edge,
* in the same few hundred picoseconds as the whole clock tree, stopped the
* simulator.
XCK   P1    P1D   RSTL  CK    VDD VSS clkgen_nor3 wn=0.6u wp=2.4u  $ drives 20 fF of comparator and wire

* ----------------------------------------------------------------------------
* DAC phases
* ----------------------------------------------------------------------------
* PG opens in P2D once the comparator is ready, or at once while the enable
* is low, so that the forced D = 0 drives DN. RDY stays high until P1 rises,
* after P2D has fallen. Each NAND also waits for the other side to be off, so
* DP and DN never overlap even if D moves inside P2D.
XGT   RDY   RSTL  GATEB VDD VSS clkgen_nor2                  $ minimum logic
XPG   P2DB  GATEB PG    VDD VSS clkgen_nor2 wn=0.6u wp=2.4u  $ drives two NAND3 inputs
XDPB  PG    D     DNB   DPB   VDD VSS clkgen_nand3 wn=1.5u wp=1u  $ drives 30 fF of pMOS switch gates
XDNB  PG    DB    DPB   DNB   VDD VSS clkgen_nand3 wn=1.5u wp=1u
XDP   DPB   DP    VDD VSS clkgen_inv wn=0.6u wp=1.2u         $ drives 30 fF
XDN   DNB   DN    VDD VSS clkgen_inv wn=0.6u wp=1.2u

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
CWCK  CLK   VSS   5f
CWCB  CLKB  VSS   5f
CWX   X     VSS   2f
CWST  SET   VSS   2f
CWEN  EN    VSS   2f
CWRB  RELB  VSS   2f
CWR   REL   VSS   2f
CWG   GATEB VSS   2f
CWPG  PG    VSS   2f

.ends ts_clkgen
