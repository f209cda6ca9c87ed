* ============================================================================
* sensor_psrr.sp   Supply rejection of the sensor output
* ============================================================================
* The sampler's Cs hangs on VSENS through its input switch in P1, so 1 pF
* loads the output as in operation.

.param rsupply = 1

XDUT  VDDS VSS VSENS ts_sensor
VDD   VDDA 0   dc {vdd} ac 1
RVDD  VDDA VDDS {rsupply}
VSS   VSS  0   0
XCS   VSENS CSB cap_cmim w=25.8u l=25.8u               $ sampler load, 1 pF
RCS   CSB 0    2k                                      $ switch and reference impedance

.control
set wr_singlescale
set wr_vecnames
foreach temperature -40 27 125
  option temp=$temperature
  ac dec 20 1 10meg
  let gain = mag(v(vsens))
  wrdata sensor_psrr_{$temperature}.dat gain
end
.endc
.end
