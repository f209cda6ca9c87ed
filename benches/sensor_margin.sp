* ============================================================================
* sensor_margin.sp   Saturation margins of the sensor devices
* ============================================================================
* show lists every MOS instance by its full name. measure.margin finds the
* schematic's devices among them by their nets, because the instances of an
* extracted netlist are renumbered while its nets keep their names.

.param rsupply = 1

XDUT  VDDS VSS VSENS ts_sensor
VDD   VDDA 0   {vdd}
RVDD  VDDA VDDS {rsupply}
VSS   VSS  0   0
RLOAD VSENS 0  1T

.control
op
set altshow
show n : vds vdss ids > sensor_margin_op.txt
let vsens = v(vsens)
echo "vsens_v = $&vsens"
.endc
.end
