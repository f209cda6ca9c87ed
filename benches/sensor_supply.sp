* ============================================================================
* sensor_supply.sp   Sensor output over supply and temperature
* ============================================================================

.param rsupply = 1

XDUT  VDDS VSS VSENS ts_sensor
VDD   VDDA 0   {vdd}
RVDD  VDDA VDDS {rsupply}
VSS   VSS  0   0
RLOAD VSENS 0  1T

.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 5 VDD 1.08 1.32 0.04
let vdd = v(vdda)
let vsens = v(vsens)
wrdata sensor_supply.dat vdd vsens
.endc
.end
