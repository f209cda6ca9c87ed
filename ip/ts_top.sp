* ============================================================================
* ts_top.sp   Temperature sensor IP, sensor and modulator
* ============================================================================

.subckt ts_top VDD VSS CLK RST VREFX VREFP VREFN BS RSTN
XSENS VDD VSS VSENS ts_sensor
XMOD  VDD VSS VSENS VREFX VREFP VREFN CLK RST BS RSTN ts_modulator
XCDEC VDD VSS cap_cmim w=115u l=115u                   $ 20 pF local decoupling: clock edges draw mA
CWVS  VSENS VSS 30f                                    $ estimated wire to the sampler
.ends ts_top
