* ============================================================================
* integrator1.sp   Density shift of integrator 1 with VSENS at VREFX
* ============================================================================
* Both sampler inputs sit at VREFX and D alternates, starting at 0, so an
* ideal integrator ends 16 cycles where it started. What is left is the
* charge of offset, injection and capacitor mismatch, which measure.offset
* turns into density. RDY is held high: no comparator is present.

.param period = 1u
.param edge0  = 0.5u

* The supply ramps up and the run starts from rest (uic), because an
* operating point of the first cut's clock generator failed in some
* mismatch samples.
VDD   VDDA 0 pwl(0 0 0.2u {vdd})
RVDD  VDDA VDDI 1
VSS   VSS  0 0
VCLK  CLKS 0 pulse(0 {vdd} {edge0-1n} 2n 2n {period/2-2n} {period})
RCLK  CLKS CLKI 1k
VRST  RSTS 0 pwl(0 {vdd} {edge0+1.7u} {vdd} {edge0+1.702u} 0)
RRST  RSTS RSTI 1k
VD    DS   0 pulse(0 {vdd} {edge0+3.2u} 2n 2n {period-2n} {2*period})
RD    DS   DI 1k
VDB   DBS  0 pulse({vdd} 0 {edge0+3.2u} 2n 2n {period-2n} {2*period})
RDB   DBS  DBI 1k
VRDY  RDYS 0 {vdd}
RRDY  RDYS RDYI 1k
VRX   VRXS 0 0.50
RRX   VRXS VREFX 1k
VRP   VRPS 0 0.85
RRP   VRPS VREFP 1k
VRN   VRNS 0 0.25
RRN   VRNS VREFN 1k


XBIAS VDDI VSS VREFP VREFN IB1 IB2 VCMO VCMI ts_bias
XCLK  VDDI VSS CLKI RSTI DI DBI RDYI P1 P1B P1D P1DB P2 P2B P2D P2DB CK RSTL RSTII
+     RSTIB DP DPB DN DNB ts_clkgen
XS1   VDDI VSS VREFX VREFX G1N G1P VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB ts_sampler
+     wc={ws1} lc={ws1}
XA1   VDDI VSS G1P G1N O1P O1N IB1 VCMO P1 P1B P2 P2B ts_ota
XI1   VDDI VSS G1P G1N O1P O1N VREFP VREFN VCMO VCMI P1 P1D P1DB P2 RSTII RSTIB
+     DP DPB DN DNB ts_integrator wi={wi1} wd={wd1}

* integrator 2's sampler and the bias diode of OTA2 as loads
XS2   VDDI VSS O1P O1N G2N G2P VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB ts_sampler
+     wc={ws2} lc={ws2}
RG2P  G2P VCMI 10k
RG2N  G2N VCMI 10k
RIB2  IB2 VSS 60k

.include ip/ts_modulator.sp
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
