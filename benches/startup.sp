* ============================================================================
* startup.sp   Sensor and bias start-up under supply ramps
* ============================================================================
* The OTAs sit in a static P1 state with their inputs at VCMI, so IB1 and IB2
* see the OTAs' own bias diodes. IOTA measures IB1; ISENSE the sensor's
* whole supply current.

.param tramp = 10u
.param tend  = 40u

VDD   VDDA 0 pwl(0 0 {tramp} {vdd})
RVDD  VDDA VDDS 1
VSS   VSS  0 0
VREFP VRP  0 pwl(0 0 {tramp} 0.85)
RREFP VRP  VREFP 1k
VREFN VRN  0 pwl(0 0 {tramp} 0.25)
RREFN VRN  VREFN 1k

* sensor
VIS   VDDS VDDSEN 0
XSENS VDDSEN VSS VSENS ts_sensor

* bias and its loads
XBIAS VDDS VSS VREFP VREFN IB1M IB2 VCMO VCMI ts_bias
VIB1  IB1M IB1 0
XOTA1 VDDS VSS VCMI VCMI O1P O1N IB1 VCMO VDDS VSS VSS VDDS ts_ota
XOTA2 VDDS VSS VCMI VCMI O2P O2N IB2 VCMO VDDS VSS VSS VDDS ts_ota

.control
set wr_singlescale
set wr_vecnames

tran 20n 40u 0 100n
let vsens = v(vsens)
let ibias = i(vib1)
let icore = i(vis)
wrdata startup_fast.dat vsens ibias icore

alterparam tramp = 1m
alterparam tend = 1.04m
reset
tran 200n 1.04m 0 50n
let vsens = v(vsens)
let ibias = i(vib1)
let icore = i(vis)
wrdata startup_slow.dat vsens ibias icore
.endc
.end
