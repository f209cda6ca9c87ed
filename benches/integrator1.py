#!/usr/bin/env python3
# ============================================================================
# integrator1.py   Density shift of integrator 1 with VSENS at VREFX
# ============================================================================
# Both sampler inputs sit at VREFX and D alternates, starting at 0, so an
# ideal integrator ends 16 cycles where it started. What is left is the
# charge of offset, injection and capacitor mismatch, which measure.offset
# turns into density. RDY is held high: no comparator is present.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.data import read_table, report
from measure.offset import COLUMNS, measure
from transient import FIRST_EDGE, PERIOD, VREFN, VREFP, VREFX, forced_source, run, simulate

ROOT = Path.cwd()
LEVELS = ["ip/ts_modulator.sp", "ip/ts_integrator.sp"]

RELEASE    = FIRST_EDGE + 1.7e-6
STOP       = 20e-6
CYCLES     = 16
A1         = 0.2

# Forced points from just before each CLK edge through the phase edges that
# follow it at every corner, and through the reset release
BURST = (-1.5e-9, 16e-9)


def deck(header, netlist, vdd):
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    edges = [FIRST_EDGE + k * PERIOD / 2 for k in range(int(STOP / (PERIOD / 2)))]
    windows = [(time + BURST[0], time + BURST[1]) for time in edges + [RELEASE]]
    return f"""* integrator 1 run
.include {header}
.include {netlist}
{includes}

* The supply ramps up and the run starts from rest (uic), because an
* operating point of the first cut's clock generator failed in some
* mismatch samples.
VDD   VDDA 0 pwl(0 0 0.2u {vdd})
RVDD  VDDA VDDI 1
VSS   VSS  0 0
VCLK  CLKS 0 pulse(0 {vdd} {FIRST_EDGE - 1e-9:.9g} 2n 2n {PERIOD / 2 - 2e-9:.9g} {PERIOD:.9g})
RCLK  CLKS CLKI 1k
VRST  RSTS 0 pwl(0 {vdd} {RELEASE:.9g} {vdd} {RELEASE + 2e-9:.9g} 0)
RRST  RSTS RSTI 1k
VD    DS   0 pulse(0 {vdd} {FIRST_EDGE + 3.2e-6:.9g} 2n 2n {PERIOD - 2e-9:.9g} {2 * PERIOD:.9g})
RD    DS   DI 1k
VDB   DBS  0 pulse({vdd} 0 {FIRST_EDGE + 3.2e-6:.9g} 2n 2n {PERIOD - 2e-9:.9g} {2 * PERIOD:.9g})
RDB   DBS  DBI 1k
VRDY  RDYS 0 {vdd}
RRDY  RDYS RDYI 1k
VRX   VRXS 0 {VREFX}
RRX   VRXS VREFX 1k
VRP   VRPS 0 {VREFP}
RRP   VRPS VREFP 1k
VRN   VRNS 0 {VREFN}
RRN   VRNS VREFN 1k

XBIAS VDDI VSS VREFP VREFN IB1 IB2 VCMO VCMI ts_bias
XCLK  VDDI VSS CLKI RSTI DI DBI RDYI P1 P1B P1D P1DB P2 P2B P2D P2DB CK RSTL RSTII
+     RSTIB DP DPB DN DNB ts_clkgen
XS1   VDDI VSS VREFX VREFX G1N G1P VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB ts_sampler
+     wc={{ws1}} lc={{ws1}}
XA1   VDDI VSS G1P G1N O1P O1N IB1 VCMO P1 P1B P2 P2B ts_ota
XI1   VDDI VSS G1P G1N O1P O1N VREFP VREFN VCMO VCMI P1 P1D P1DB P2 RSTII RSTIB
+     DP DPB DN DNB ts_integrator wi={{wi1}} wd={{wd1}}

* integrator 2's sampler and the bias diode of OTA2 as loads
XS2   VDDI VSS O1P O1N G2N G2P VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB ts_sampler
+     wc={{ws2}} lc={{ws2}}
RG2P  G2P VCMI 10k
RG2N  G2N VCMI 10k
RIB2  IB2 VSS 60k

* Forced time points
{forced_source(windows, STOP)}

.control
set wr_singlescale
set wr_vecnames
save v(clki) v(rstii) v(o1p) v(o1n)
tran 2n {STOP:.9g} 0 20n uic
let clk = v(clki)
let rsti = v(rstii)
let o1p = v(o1p)
let o1n = v(o1n)
wrdata integrator1.dat clk rsti o1p o1n
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    simulate(folder, "integrator1", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    table = read_table(folder / "integrator1.dat", COLUMNS)
    report(measure(table, vdd, VREFP, VREFN, A1, CYCLES))


if __name__ == "__main__":
    run(main, "integrator1")
