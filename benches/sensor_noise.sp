* ============================================================================
* sensor_noise.sp   Output noise of the sensor, an estimate from .noise
* ============================================================================
* The band ends at half the output word rate of the decimator, 1 MHz / 512.
* ngspice's .noise does not run with KLU, so this deck selects the sparse
* solver itself.

.param rsupply = 1

XDUT  VDDS VSS VSENS ts_sensor
VDD   VDDA 0   dc {vdd}
RVDD  VDDA VDDS {rsupply}
VSS   VSS  0   0
VIN   VIN  0   dc 0 ac 1
RIN   VIN  0   1k
RLOAD VSENS 0  1T

.control
option sparse
noise v(vsens) VIN dec 20 1 1953
setplot noise2
let vn_uv = onoise_total * 1e6
echo "vn_uv = $&vn_uv"

dc temp 0 100 100
let slope = (v(vsens)[1] - v(vsens)[0]) / 100
let noise_mk = noise2.vn_uv * 1e-3 / abs(slope)
echo "noise_mk = $&noise_mk"
.endc
.end
