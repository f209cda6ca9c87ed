* ============================================================================
* startup.sp   Sensor and bias start-up under supply ramps
* ============================================================================
* The OTAs sit in a static P1 state with their inputs at VCMI, so IB1 and IB2
* see the OTAs' own bias diodes. IOTA measures IB1; ISENSE the sensor's
* whole supply current.
*
* The correction branch current is read as the voltage on its resistor BR
* over a replica of that resistor, so that it needs no device inside the
* cell and still reads right on an extracted netlist. Keep XRREP equal to
* XRB of ts_sensor.
*
* The supply and references carry a DC value beside their ramps: the
* operating point before the ramps uses it, each transient starts from 0 V.

.param tramp = 10u
.param tend  = 40u
.param vrep  = 0.08

VDD   VDDA 0 dc {vdd} pwl(0 0 {tramp} {vdd})
RVDD  VDDA VDDS 1
VSS   VSS  0 0
VREFP VRP  0 dc 0.85 pwl(0 0 {tramp} 0.85)
RREFP VRP  VREFP 1k
VREFN VRN  0 dc 0.25 pwl(0 0 {tramp} 0.25)
RREFN VRN  VREFN 1k

* sensor
VIS   VDDS VDDSEN 0
XSENS VDDSEN VSS VSENS ts_sensor

* replica of the branch resistor
VREP  NREP VSS {vrep}
XRREP NREP VSS VSS rppd w=0.5u l=79u b=0

* bias and its loads
XBIAS VDDS VSS VREFP VREFN IB1M IB2 VCMO VCMI ts_bias
VIB1  IB1M IB1 0
XOTA1 VDDS VSS VCMI VCMI O1P O1N IB1 VCMO VDDS VSS VSS VDDS ts_ota
XOTA2 VDDS VSS VCMI VCMI O2P O2N IB2 VCMO VDDS VSS VSS VDDS ts_ota

.control
set wr_singlescale
set wr_vecnames

* operating point of the same corner
op
let vsens = v(vsens)
wrdata startup_op.dat vsens

tran 20n 40u 0 20n
let vsens = v(vsens)
let ibias = i(vib1)
let icore = i(vis)
let ibranch = -v(xsens.br) * i(vrep) / v(nrep)
wrdata startup_fast.dat vsens ibias icore ibranch

alterparam tramp = 1m
alterparam tend = 1.04m
reset
tran 200n 1.04m 0 50n
let vsens = v(vsens)
let ibias = i(vib1)
let icore = i(vis)
let ibranch = -v(xsens.br) * i(vrep) / v(nrep)
wrdata startup_slow.dat vsens ibias icore ibranch
.endc
.end
