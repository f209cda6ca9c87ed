* ============================================================================
* clkgen_reset.sp   Phases and reset release of ts_clkgen
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

.param vcm  = 0.55
.param tclk = 1u
.param tedg = 1.5n

* The supply ramps up from zero, so the operating point has no latch to solve
VDD   VDD   0  pwl(0 0  50n {vdd})
VSS   VSS   0  0

* CLK rises at 0.5 us plus whole periods
VCLK  CLKS  0  pulse(0 {vdd} 0.5u {tedg} {tedg} {tclk/2-tedg} {tclk})
RCLK  CLKS  CLK  1k

* Reset from power-up, released 0.3 ns before a CLK rising edge (mid-crossing
* at 2.50075 us), asserted mid-P2 with DP on, released 0.3 ns after a rising
* edge, asserted 0.3 ns before a rising edge and released mid-P2
VRST  RSTS  0  pwl(0 0  50n {vdd}  2.49970u {vdd}  2.50120u 0
+                  9.24925u 0  9.25075u {vdd}
+                  11.50030u {vdd}  11.50180u 0
+                  17.49970u 0  17.50120u {vdd}
+                  20.24925u {vdd}  20.25075u 0)
RRST  RSTS  RST  1k

* Comparator inputs favour a one, so D = 1 whenever reset is asserted
VINP  SRCP  0  {vcm+0.05}
VINN  SRCN  0  {vcm-0.05}
RSP   SRCP  INP  5k
RSN   SRCN  INN  5k
CIP   INP   0    100f   $ integrator 2 output node
CIN   INN   0    100f   $ integrator 2 output node

* ----------------------------------------------------------------------------
* Device under test, comparator and loads
* ----------------------------------------------------------------------------

XDUT  VDD VSS CLK RST D DB RDY P1 P1B P1D P1DB P2 P2B P2D P2DB CK RSTL
+     RSTI RSTIB DP DPB DN DNB  ts_clkgen
XCMP  VDD VSS INP INN CK RSTL D DB RDY  ts_comparator

CP1   P1    0  80f
CP1B  P1B   0  80f
CP1D  P1D   0  80f
CP1DB P1DB  0  80f
CP2   P2    0  80f
CP2B  P2B   0  80f
CP2D  P2D   0  80f
CP2DB P2DB  0  80f
CRI   RSTI  0  60f
CRIB  RSTIB 0  60f
CDP   DP    0  30f
CDPB  DPB   0  30f
CDN   DN    0  30f
CDNB  DNB   0  30f
CD    D     0  45f    $ BS buffer and wire
CDB   DB    0  5f     $ wire
CCK   CK    0  10f    $ wire
CRL   RSTL  0  5f     $ wire

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
tran 1n 26u
meas tran vsup find v(vdd) at=200n > /dev/null
let half = vsup/2
let tclk = 1e-6

* phase gaps and widths per CLK period
let gap_min = 1
let p1_min  = 1
let p2_min  = 1
let p1d_lag = 1
let p2d_lag = 1
let n = 1
while n le 24
  let t0 = (n + 0.25)*tclk
  meas tran p2f  when v(p2)=$&half  fall=1 td=$&t0 > /dev/null
  meas tran p1r  when v(p1)=$&half  rise=1 td=$&t0 > /dev/null
  meas tran p1f  when v(p1)=$&half  fall=1 td=$&t0 > /dev/null
  meas tran p2r  when v(p2)=$&half  rise=1 td=$&p1f > /dev/null
  meas tran p2n  when v(p2)=$&half  fall=1 td=$&p2r > /dev/null
  meas tran p2df when v(p2d)=$&half fall=1 td=$&t0 > /dev/null
  meas tran p1dr when v(p1d)=$&half rise=1 td=$&t0 > /dev/null
  meas tran p1df when v(p1d)=$&half fall=1 td=$&t0 > /dev/null
  meas tran p2dr when v(p2d)=$&half rise=1 td=$&p1df > /dev/null
  let gap_min = min(gap_min, min(p1r-p2f, p2r-p1f))
  let gap_min = min(gap_min, min(p1dr-p2df, p2dr-p1df))
  let p1_min  = min(p1_min, p1f-p1r)
  let p2_min  = min(p2_min, p2n-p2r)
  let p1d_lag = min(p1d_lag, p1df-p1f)
  let p2d_lag = min(p2d_lag, p2df-p2f)
  let n = n + 1
end
let gap_min_ns = 1e9*gap_min
let p1_min_ns  = 1e9*p1_min
let p2_min_ns  = 1e9*p2_min
let p1d_lag_ns = 1e9*p1d_lag
let p2d_lag_ns = 1e9*p2d_lag

* comparator clock and DAC phases in enabled cycles; a CK pulse that an
* asserted reset cuts short does not count for its width
let dac = v(dp) + v(dn)
let ck_after_p1d = 1
let ck_to_p2     = 1
let ck_after_p1  = 1
let ck_width     = 1
let rdy_to_p2d   = 1
let dac_lag      = 0
let dac_to_p1    = 1
let n = 1
while n le 24
  let t0 = (n + 0.75)*tclk
  let t1 = t0 + tclk
  meas tran ckmax max v(ck) from=$&t0 to=$&t1 > /dev/null
  if ckmax gt half
    meas tran p1df when v(p1d)=$&half fall=1 td=$&t0 > /dev/null
    meas tran ckr  when v(ck)=$&half  rise=1 td=$&t0 > /dev/null
    meas tran ckf  when v(ck)=$&half  fall=1 td=$&ckr > /dev/null
    meas tran rdyr when v(rdy)=$&half rise=1 td=$&ckr > /dev/null
    meas tran p2r  when v(p2)=$&half  rise=1 td=$&ckr > /dev/null
    meas tran p2dr when v(p2d)=$&half rise=1 td=$&ckr > /dev/null
    meas tran dacr when dac=$&half    rise=1 td=$&ckr > /dev/null
    meas tran dacf when dac=$&half    fall=1 td=$&dacr > /dev/null
    meas tran p1r  when v(p1)=$&half  rise=1 td=$&ckr > /dev/null
    let ck_after_p1d = min(ck_after_p1d, ckr-p1df)
    let ck_to_p2     = min(ck_to_p2, p2r-ckr)
    meas tran rlmax max v(rstl) from=$&ckr to=$&ckf > /dev/null
    if rlmax lt half
      let ck_after_p1 = min(ck_after_p1, ckf-p1r)
      let ck_width    = min(ck_width, ckf-ckr)
    end
    let rdy_to_p2d   = min(rdy_to_p2d, p2dr-rdyr)
    let dac_lag      = max(dac_lag, dacr-p2dr)
    let dac_to_p1    = min(dac_to_p1, p1r-dacf)
  end
  let n = n + 1
end
let ck_after_p1d_ns = 1e9*ck_after_p1d
let ck_to_p2_ns     = 1e9*ck_to_p2
let ck_after_p1_ns  = 1e9*ck_after_p1
let ck_width_ns     = 1e9*ck_width
let rdy_to_p2d_ns   = 1e9*rdy_to_p2d
let dac_lag_ns      = 1e9*dac_lag
let dac_to_p1_ns    = 1e9*dac_to_p1

* reset release checks
* release j is searched from the fall of RST, and ends at the next assertion
let relrst = vector(3)
let relrst[0] = 2.5e-6
let relrst[1] = 11.5e-6
let relrst[2] = 20.25e-6
let relend = vector(3)
let relend[0] = 9.25e-6
let relend[1] = 17.5e-6
let relend[2] = 26e-6
let release_in_p1 = 1
let first_ck_suppressed = 1
let first_dac_is_dn = 1
let ck_resumes = 1
let dp_resumes = 1
let j = 0
while j lt 3
  let ta = relrst[j]
  let tb = relend[j]
  meas tran rimin min v(rsti) from=$&ta to=$&tb > /dev/null
  if rimin lt half
    meas tran trel when v(rsti)=$&half fall=1 td=$&ta > /dev/null
    * last CLK rising edge before the release, and RSTI low to the end
    let kedge = floor((trel - 0.5*tclk)/tclk)
    let tedge = (kedge + 0.5)*tclk - 20e-9
    meas tran tclkr when v(clk)=$&half rise=1 td=$&tedge > /dev/null
    let tlow = trel + 5e-9
    meas tran rimax max v(rsti) from=$&tlow to=$&tb > /dev/null
    if (trel - tclkr) gt 20e-9
      let release_in_p1 = 0
    end
    if (trel - tclkr) lt 0
      let release_in_p1 = 0
    end
    if rimax gt half
      let release_in_p1 = 0
    end
    * first cycle after the release, then the second
    let c1a = tclkr + 5e-9
    let c1b = tclkr + tclk - 5e-9
    let c2a = c1b + 10e-9
    let c2b = c1b + tclk
    meas tran ck1 max v(ck) from=$&c1a to=$&c1b > /dev/null
    meas tran dn1 max v(dn) from=$&c1a to=$&c1b > /dev/null
    meas tran dp1 max v(dp) from=$&c1a to=$&c1b > /dev/null
    meas tran ck2 max v(ck) from=$&c2a to=$&c2b > /dev/null
    meas tran dp2 max v(dp) from=$&c2a to=$&c2b > /dev/null
    if ck1 gt half
      let first_ck_suppressed = 0
    end
    if dn1 lt half
      let first_dac_is_dn = 0
    end
    if dp1 gt half
      let first_dac_is_dn = 0
    end
    if ck2 lt half
      let ck_resumes = 0
    end
    if dp2 lt half
      let dp_resumes = 0
    end
  else
    let release_in_p1 = 0
    let first_ck_suppressed = 0
    let first_dac_is_dn = 0
    let ck_resumes = 0
    let dp_resumes = 0
  end
  let j = j + 1
end

* prompt assertion of RSTI
meas tran ra1 trig v(rst) val=$&half rise=1 td=9e-6 targ v(rsti) val=$&half rise=1 td=9e-6 > /dev/null
meas tran ra2 trig v(rst) val=$&half rise=1 td=17e-6 targ v(rsti) val=$&half rise=1 td=17e-6 > /dev/null
let rsti_assert_ns = 1e9*max(ra1, ra2)

* DAC overlap summed over the run
let both = (v(dp) gt half) & (v(dn) gt half)
meas tran overlap integ both from=0 to=26e-6 > /dev/null
let dac_overlap_ns = 1e9*overlap

let reset_errors = 5 - release_in_p1 - first_ck_suppressed - first_dac_is_dn - ck_resumes - dp_resumes

echo "gap_min_ns = $&gap_min_ns"
echo "p1_min_ns = $&p1_min_ns"
echo "p2_min_ns = $&p2_min_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
echo "ck_after_p1d_ns = $&ck_after_p1d_ns"
echo "ck_to_p2_ns = $&ck_to_p2_ns"
echo "ck_after_p1_ns = $&ck_after_p1_ns"
echo "ck_width_ns = $&ck_width_ns"
echo "rdy_to_p2d_ns = $&rdy_to_p2d_ns"
echo "dac_lag_ns = $&dac_lag_ns"
echo "dac_to_p1_ns = $&dac_to_p1_ns"
echo "rsti_assert_ns = $&rsti_assert_ns"
echo "release_in_p1 = $&release_in_p1"
echo "first_ck_suppressed = $&first_ck_suppressed"
echo "first_dac_is_dn = $&first_dac_is_dn"
echo "ck_resumes = $&ck_resumes"
echo "dp_resumes = $&dp_resumes"
echo "dac_overlap_ns = $&dac_overlap_ns"
echo "reset_errors = $&reset_errors"
.endc

.end
