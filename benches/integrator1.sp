* ============================================================================
* integrator1.sp   Density shift of integrator 1 with VSENS at VREFX
* ============================================================================
* Both sampler inputs sit at VREFX and D alternates, starting at 0, so an
* ideal integrator ends 16 cycles where it started. What is left is the
* charge of offset, injection and capacitor mismatch, which measure.offset
* turns into density. RDY is held high: no comparator is present.

.param period = 1u
.param edge0  = 0.5u

* The supply ramps up and the run starts from rest (uic). An operating point
* of the flops in ts_clkgen failed in some mismatch samples.
VDD   VDDA 0 pwl(0 0 0.2u {vdd})
RVDD  VDDA VDDI 1
VSS   VSS  0 0
VCLK  CLKS 0 pulse(0 {vdd} {edge0-1n} 2n 2n {period/2-2n} {period})
RCLK  CLKS CLKI 1k
VRST  RSTS 0 pwl(0 {vdd} {edge0+1.7u} {vdd} {edge0+1.702u} 0)
RRST  RSTS RSTI 1k
VD    DS   0 pulse(0 {vdd} {edge0+3.2u} 2n 2n {period-2n} {2*period})
RD    DS   DI 1k
VRDY  RDYS 0 {vdd}
RRDY  RDYS RDYI 1k
VRX   VRXS 0 0.45
RRX   VRXS VREFX 1k
VRP   VRPS 0 0.85
RRP   VRPS VREFP 1k
VRN   VRNS 0 0.25
RRN   VRNS VREFN 1k

* Time points forced for 25 ns after each clock edge, every 0.25 ns for the
* first 5 ns and every 1 ns after. Without them ngspice can stop with
* 'timestep too small' at a clock edge. The source drives a resistor only.
VSTEP STEP 0 pwl(0n 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1
+ 2n 0 2.25n 1 2.5n 0 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1 4n 0 4.25n 1
+ 4.5n 0 4.75n 1 5n 0 6n 1 7n 0 8n 1 9n 0 10n 1 11n 0 12n 1 13n 0 14n 1
+ 15n 0 16n 1 17n 0 18n 1 19n 0 20n 1 21n 0 22n 1 23n 0 498.5n 1 498.75n 0
+ 499n 1 499.25n 0 499.5n 1 499.75n 0 500n 1 500.25n 0 500.5n 1 500.75n 0
+ 501n 1 501.25n 0 501.5n 1 501.75n 0 502n 1 502.25n 0 502.5n 1 502.75n 0
+ 503n 1 503.25n 0 503.5n 1 504.5n 0 505.5n 1 506.5n 0 507.5n 1 508.5n 0
+ 509.5n 1 510.5n 0 511.5n 1 512.5n 0 513.5n 1 514.5n 0 515.5n 1 516.5n 0
+ 517.5n 1 518.5n 0 519.5n 1 520.5n 0 521.5n 1 522.5n 0 998.5n 1 998.75n 0
+ 999n 1 999.25n 0 999.5n 1 999.75n 0 1000n 1) r=0
RSTEP STEP 0 1k

XBIAS VDDI VSS VREFP VREFN IB1 IB2 VCMO VCMI ts_bias
XCLK  VDDI VSS CLKI RSTI DI RDYI P1 P1B P1D P1DB P2 P2B P2D P2DB CK RSTL RSTII RSTIB
+     DP DPB DN DNB ts_clkgen
XS1   VDDI VSS VREFX VREFX G1N G1P VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB ts_sampler
+     wc=22.35u lc=22.35u
XI1   VDDI VSS G1P G1N O1P O1N IB1 VREFP VREFN VCMO VCMI P1 P1B P1D P1DB P2 P2B
+     RSTII RSTIB DP DPB DN DNB ts_integrator wi=44.7u li=44.7u wd=19.95u ld=19.95u

* integrator 2's sampler and the bias diode of OTA2 as loads
XS2   VDDI VSS O1P O1N G2N G2P VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB ts_sampler
+     wc=18.25u lc=18.25u
RG2P  G2P VCMI 10k
RG2N  G2N VCMI 10k
RIB2  IB2 VSS 60k

.include ip/ts_integrator.sp

.control
set wr_singlescale
set wr_vecnames
save v(clki) v(rstii) v(o1p) v(o1n)
tran 2n 20u 0 20n uic
let clk = v(clki)
let rsti = v(rstii)
let o1p = v(o1p)
let o1n = v(o1n)
wrdata integrator1.dat clk rsti o1p o1n
.endc
.end
