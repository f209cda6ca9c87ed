* ============================================================================
* comparator.sp   Decision time and reset of ts_comparator
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

.param vcm   = 0.55
.param vdiff = 1m

VDD   VDD   0  {vdd}
VSS   VSS   0  0

* Differential input alternates sign every cycle, so D toggles at each
* decision and the previous decision is always the opposite one.
VINP  SRCP  0  pwl(0 {vcm+vdiff/2}  0.8u {vcm+vdiff/2}  0.801u {vcm-vdiff/2}
+                  1.8u {vcm-vdiff/2}  1.801u {vcm+vdiff/2}  2.8u {vcm+vdiff/2}
+                  2.801u {vcm-vdiff/2}  3.8u {vcm-vdiff/2}  3.801u {vcm+vdiff/2})
VINN  SRCN  0  pwl(0 {vcm-vdiff/2}  0.8u {vcm-vdiff/2}  0.801u {vcm+vdiff/2}
+                  1.8u {vcm+vdiff/2}  1.801u {vcm-vdiff/2}  2.8u {vcm-vdiff/2}
+                  2.801u {vcm+vdiff/2}  3.8u {vcm+vdiff/2}  3.801u {vcm-vdiff/2})
RSP   SRCP  INP   5k    $ integrator 2 output
RSN   SRCN  INN   5k

VCK   CKS   0  pulse(0 {vdd} 100n 1n 1n 450n 1u)
RCK   CKS   CK    1k

* RSTL clears D at the start, again with the StrongARM precharged, and again
* while the StrongARM evaluates a one
VRST  RSTS  0  pwl(0 {vdd}  50n {vdd}  51n 0  4.7u 0  4.701u {vdd}  4.8u {vdd}
+                  4.801u 0  5.05u 0  5.051u {vdd}  5.4u {vdd}  5.401u 0)
RRST  RSTS  RSTL  1k

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

XDUT  VDD VSS INP INN CK RSTL D DB RDY  ts_comparator

CLD   D     0  50f    $ clock generator input, BS buffer and wire
CLDB  DB    0  50f    $ same as D, so both outputs are timed alike
CLR   RDY   0  10f    $ clock generator input and wire

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
tran 0.1n 5.6u
meas tran vsup find v(vdd) at=10n > /dev/null
let half = vsup/2

* decision time per cycle
meas tran pos0 trig v(ck) val=$&half td=0.05u rise=1 targ v(d)  val=$&half td=0.05u rise=1 > /dev/null
meas tran neg1 trig v(ck) val=$&half td=1.05u rise=1 targ v(db) val=$&half td=1.05u rise=1 > /dev/null
meas tran pos2 trig v(ck) val=$&half td=2.05u rise=1 targ v(d)  val=$&half td=2.05u rise=1 > /dev/null
meas tran neg3 trig v(ck) val=$&half td=3.05u rise=1 targ v(db) val=$&half td=3.05u rise=1 > /dev/null

let resolve_pos_ns = 1e9*max(pos0, pos2)
let resolve_neg_ns = 1e9*max(neg1, neg3)
let resolve_ns     = max(resolve_pos_ns, resolve_neg_ns)

* ready delay, and its margin after the output edge
meas tran rdy0 trig v(ck) val=$&half td=0.05u rise=1 targ v(rdy) val=$&half td=0.05u rise=1 > /dev/null
meas tran rdy1 trig v(ck) val=$&half td=1.05u rise=1 targ v(rdy) val=$&half td=1.05u rise=1 > /dev/null
meas tran rdy2 trig v(ck) val=$&half td=2.05u rise=1 targ v(rdy) val=$&half td=2.05u rise=1 > /dev/null
meas tran rdy3 trig v(ck) val=$&half td=3.05u rise=1 targ v(rdy) val=$&half td=3.05u rise=1 > /dev/null
let rdy_ns      = 1e9*max(max(rdy0, rdy1), max(rdy2, rdy3))
let rdy_after_d_ns = 1e9*min(min(rdy0-pos0, rdy1-neg1), min(rdy2-pos2, rdy3-neg3))

* differential kickback at the inputs
let kick = abs((v(inp)-v(inn)) - (v(srcp)-v(srcn)))
meas tran kick_max max kick from=0.1u to=4u > /dev/null
let kickback_mv = 1e3*kick_max

* reset checks
meas tran d_set   find v(d)  at=4.69u > /dev/null
meas tran d_clr   find v(d)  at=4.79u > /dev/null
meas tran db_clr  find v(db) at=4.79u > /dev/null
meas tran d_held  find v(d)  at=5.05u > /dev/null
meas tran d_eval  find v(d)  at=5.35u > /dev/null
meas tran sa_eval find v(xdut.ln) at=5.35u > /dev/null
let high = 0.8*vsup
let low  = 0.2*vsup
let reset_ok = (d_set gt high) & (d_clr lt low) & (db_clr gt high) & (d_held lt low) & (d_eval lt low) & (sa_eval lt low)

echo "resolve_ns = $&resolve_ns"
echo "resolve_pos_ns = $&resolve_pos_ns"
echo "resolve_neg_ns = $&resolve_neg_ns"
echo "rdy_ns = $&rdy_ns"
echo "rdy_after_d_ns = $&rdy_after_d_ns"
echo "kickback_mv = $&kickback_mv"
echo "reset_ok = $&reset_ok"
.endc

.end
