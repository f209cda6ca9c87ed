* ============================================================================
* bias_dc.sp   Operating point and start-up of the bias cell
* ============================================================================
* Each output drives a copy of the OTA's IBIAS input (28 kOhm over an nMOS
* diode of eight 1 um fingers). Two more copies of the cell sit on supplies
* ramped from 0 V in 10 us and in 1 ms, and their output current is read
* 20 us after each ramp ends. idd_ua is the cell's own current besides the
* two outputs.

.param vrefp=0.85 vrefn=0.25 rsrc=1k

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VDD   vdd   0 {vdd}
VRP   vrefp_s 0 {vrefp}
RRP   vrefp_s vrefp {rsrc}
VRN   vrefn_s 0 {vrefn}
RRN   vrefn_s vrefn {rsrc}

* the ramped copies have their own references, so iref_ua reads XB alone
VDDF  vddf  0 pwl(0 0 10u {vdd})
VDDS  vdds  0 pwl(0 0 1m {vdd})
VRP2  vrefp_r 0 {vrefp}
VRN2  vrefn_r 0 {vrefn}

* ----------------------------------------------------------------------------
* IBIAS input of ts_ota
* ----------------------------------------------------------------------------
.subckt ibias_load in
VM in a 0
XR a d 0 rppd w=0.5u l=55u b=0
XM d d 0 0 sg13_lv_nmos w=8u l=4u ng=8
.ends

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
XB    vdd  0 vrefp vrefn ib1  ib2  vcmo  vcmi  ts_bias
XL1   ib1  ibias_load
XL2   ib2  ibias_load

XBF   vddf 0 vrefp_r vrefn_r ib1f ib2f vcmof vcmif ts_bias
XLF1  ib1f ibias_load
XLF2  ib2f ibias_load

XBS   vdds 0 vrefp_r vrefn_r ib1s ib2s vcmos vcmis ts_bias
XLS1  ib1s ibias_load
XLS2  ib2s ibias_load

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set noaskquit
op
let ib1_ua  = 1e6*i(v.xl1.vm)
let ib2_ua  = 1e6*i(v.xl2.vm)
let vcmo_v  = v(vcmo)
let vcmi_v  = v(vcmi)
let idd_ua  = -1e6*i(vdd) - ib1_ua - ib2_ua
let iref_ua = -1e6*i(vrp)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "vcmo_v = $&vcmo_v"
echo "vcmi_v = $&vcmi_v"
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"

tran 0.2u 1.02m 0 2u
let ifast = 1e6*i(v.xlf1.vm)
let islow = 1e6*i(v.xls1.vm)
meas tran ib_fast_ramp_ua find ifast at=30u
meas tran ib_slow_ramp_ua find islow at=1.02m
.endc

.end
