* ============================================================================
* sensor_low_supply.sp   Sensor output below the supply range
* ============================================================================

XDUT  VDDS VSS VSENS ts_sensor
VDD   VDDA 0   {vdd}
RVDD  VDDA VDDS 1
VSS   VSS  0   0
RLOAD VSENS 0  1T

.control
dc temp -40 125 5
let low_end = v(vsens)
alter vdd dc = 0.6
dc temp -40 125 5
let sag = dc1.low_end - v(vsens)
let sag_max_mv = 1e3 * vecmax(sag)
let sag_min_mv = 1e3 * vecmin(sag)
echo "sag_0v6_max_mv = $&sag_max_mv"
echo "sag_0v6_min_mv = $&sag_min_mv"
.endc
.end
