* ============================================================================
* sensor_dc.sp   Sensor output over temperature, two-point trim
* ============================================================================

.param rsupply = 1

XDUT  VDDS VSS VSENS ts_sensor
VDD   VDDA 0   {vdd}
RVDD  VDDA VDDS {rsupply}                              $ supply wiring
VSS   VSS  0   0
RLOAD VSENS 0  1T                                      $ sampler input: no DC path

.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
let vsens = v(vsens)
wrdata sensor_dc.dat vsens
meas dc isupply find i(vdd) at=27
let idd = -isupply*1e6
echo "idd_ua = $&idd"
.endc
.end
