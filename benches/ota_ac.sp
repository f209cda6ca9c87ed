* ============================================================================
* ota_ac.sp   Loop gain of both integrators in P1 and P2
* ============================================================================
* Both integrators are built from the modulator's own cells and capacitor
* sizes, with integrator 2's sampler between them and the comparator behind
* them, so every OTA sees its real feedback network and its real next stage.
* Switch gates sit on bench rails. Phase P2 is run first and phase P1 second
* on the same two OTAs, so a mismatch sample is judged on one pair of OTAs.

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param vrefp=0.85 vrefn=0.25 vrefx=0.50 vcmo=0.55 vcmi=0.30
.param rsrc=1k
.param lbreak=1e12
.param rhold=10meg

* The capacitor sizes ws1 to wi2 come from the modulator
.include ip/ts_modulator.sp
.include ip/ts_integrator.sp

* ----------------------------------------------------------------------------
* Supplies, references and phase rails
* ----------------------------------------------------------------------------
* Each block has its own supply source so that its current can be read.
VDD   vdd   0 {vdd}
VDDB  vddb  0 {vdd}
VDD1  vdd1  0 {vdd}
VDD2  vdd2  0 {vdd}

VRP   vrefp_s 0 {vrefp}
RRP   vrefp_s vrefp {rsrc}
VRN   vrefn_s 0 {vrefn}
RRN   vrefn_s vrefn {rsrc}
VRX   vrefx_s 0 {vrefx}
RRX   vrefx_s vrefx {rsrc}
VCO   vcmo_s 0 {vcmo}
RCO   vcmo_s vcmo {rsrc}
VCI   vcmi_s 0 {vcmi}
RCI   vcmi_s vcmi {rsrc}

* Phase rails start in P2 with D = 1 and are swapped to P1 by the control
* block. The delayed phases share the rails of their phases.
VPH1  ph1  0 0
VPH1B ph1b 0 {vdd}
VPH2  ph2  0 {vdd}
VPH2B ph2b 0 0
VDP   dp   0 {vdd}
VDPB  dpb  0 0
VDN   dn   0 0
VDNB  dnb  0 {vdd}
VRST  rst  0 0
VRSTB rstb 0 {vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The real bias cell feeds both OTAs. Its own VCMO and VCMI stay unloaded;
* the OTAs and switches take the bench levels above.
XBIAS vddb 0 vrefp vrefn ib1 ib2 bias_vcmo bias_vcmi ts_bias

* ----------------------------------------------------------------------------
* Integrator 1
* ----------------------------------------------------------------------------
* Loop probes for Tian's method sit between the OTA inputs and the summing
* nodes: a series voltage source and a shunt current source in each input
* lead, driven in antiphase, give the differential loop gain
* T = (Tv Ti - 1)/(Tv + Ti + 2) from two runs.
XOTA1 vdd1 0 f1p f1n o1p o1n ib1 vcmo ph1 ph1b ph2 ph2b ts_ota
VZ1P  f1p r1p dc 0 ac 0.5
VZ1N  r1n f1n dc 0 ac 0.5
IZ1P  0 r1p dc 0 ac 0
IZ1N  r1n 0 dc 0 ac 0

XI1   vdd1 0 r1p r1n o1p o1n vrefp vrefn vcmo vcmi ph1 ph1 ph1b ph2 rst rstb
+     dp dpb dn dnb ts_integrator wi={wi1} wd={wd1}
XS1   vdd1 0 vrefx vrefx r1n r1p vcmi ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ts_sampler
+     wc={ws1} lc={ws1}

* DC feedback through the break inductors, shifted to the input common mode
LDC1P o1n l1p {lbreak}
VDC1P l1p r1p {vcmo-vcmi}
LDC1N o1p l1n {lbreak}
VDC1N l1n r1n {vcmo-vcmi}

* The sampler's left plates float in P2, so they get a path for the
* operating point that is open at every analysis frequency
RSH1  xs1.lp vrefx 1g

CW1OP o1p 0 20f                                        $ modulator wire loads
CW1ON o1n 0 20f

* ----------------------------------------------------------------------------
* Integrator 2
* ----------------------------------------------------------------------------
XS2   vdd2 0 o1p o1n r2n r2p vcmi ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ts_sampler
+     wc={ws2} lc={ws2}
RSH2  xs2.lp vcmo 1g

XOTA2 vdd2 0 f2p f2n o2p o2n ib2 vcmo ph1 ph1b ph2 ph2b ts_ota
VZ2P  f2p r2p dc 0 ac 0.5
VZ2N  r2n f2n dc 0 ac 0.5
IZ2P  0 r2p dc 0 ac 0
IZ2N  r2n 0 dc 0 ac 0

XI2   vdd2 0 r2p r2n o2p o2n vrefp vrefn vcmo vcmi ph1 ph1 ph1b ph2 rst rstb
+     dp dpb dn dnb ts_integrator wi={wi2} wd={wd2}

LDC2P o2n l2p {lbreak}
VDC2P l2p r2p {vcmo-vcmi}
LDC2N o2p l2n {lbreak}
VDC2N l2n r2n {vcmo-vcmi}

* The comparator is held in precharge, as it is through P1
XCMP  vdd2 0 o2p o2n 0 vdd2 cd cdb crdy ts_comparator
CW2OP o2p 0 20f
CW2ON o2n 0 20f

* ----------------------------------------------------------------------------
* CMFB operating point and common-mode injection
* ----------------------------------------------------------------------------
* The switched-capacitor CMFB's only DC path is a sink of tens of pA, which
* would leave CMC near VSS, so CMC is held by a 10 MOhm resistor from a
* source that copies what the switched network settles to: the refresh
* level VBN plus the output common-mode error. The resistor
* corner sits near 40 kHz, far below the crossover of either loop.
*
* The common-mode loop lies wholly inside ts_ota and has no break point. Its
* return ratio is taken from the two-node reduction of the loop between CMC
* and the outputs: T = -Ha Hb, where Ha = v(out)/v(cmc) with current into
* CMC and Hb = v(cmc)/v(out) with common-mode current into the outputs.
ECM1  hold1 0 vol='v(xota1.vbn) + 0.5*(v(o1p) + v(o1n)) - v(vcmo)'
RCM1  hold1 xota1.cmc {rhold}
ECM2  hold2 0 vol='v(xota2.vbn) + 0.5*(v(o2p) + v(o2n)) - v(vcmo)'
RCM2  hold2 xota2.cmc {rhold}

ICO1P 0 o1p dc 0 ac 0
ICO1N 0 o1n dc 0 ac 0
ICC1  0 xota1.cmc dc 0 ac 0
ICO2P 0 o2p dc 0 ac 0
ICO2N 0 o2n dc 0 ac 0
ICC2  0 xota2.cmc dc 0 ac 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set noaskquit
define db20(x) 20*log10(abs(x))
define lower(a, b) (a + b - abs(a - b))/2

op
let vr = v(vdd)
set vrail = $&vr
setplot const
let phase = 0
while phase < 2
  if phase = 1
    alter vph1  dc = $vrail
    alter vph1b dc = 0
    alter vph2  dc = 0
    alter vph2b dc = $vrail
    alter vdp   dc = 0
    alter vdpb  dc = $vrail
  end
  * with unity DC feedback the differential output equals the offset
  op
  let idd = 1e6*(-i(vdd1) - i(vdd2) - i(vddb))/2
  let vos = 1e3*(v(o1n) - v(o1p))
  set idd{$&phase} = $&idd
  set vos{$&phase} = $&vos

  * run 1: voltage injection at the OTA inputs; a1 and a2 are the open-loop
  * gains with the real load, read at 10 Hz where the break inductors are
  * still open
  alter vz1p acmag = 0.5
  alter vz1n acmag = 0.5
  alter vz2p acmag = 0.5
  alter vz2n acmag = 0.5
  ac dec 20 10 1g
  let tv1 = -(v(r1p) - v(r1n))/(v(f1p) - v(f1n))
  let tv2 = -(v(r2p) - v(r2n))/(v(f2p) - v(f2n))
  let a1  = (v(o1p) - v(o1n))/(v(f1p) - v(f1n))
  let a2  = (v(o2p) - v(o2n))/(v(f2p) - v(f2n))
  set plot_v = $curplot
  alter vz1p acmag = 0
  alter vz1n acmag = 0
  alter vz2p acmag = 0
  alter vz2n acmag = 0

  * run 2: current injection at the OTA inputs
  alter iz1p acmag = 0.5
  alter iz1n acmag = 0.5
  alter iz2p acmag = 0.5
  alter iz2n acmag = 0.5
  ac dec 20 10 1g
  let if1 = -i(vz1p) - i(vz1n)
  let if2 = -i(vz2p) - i(vz2n)
  let ti1 = (1 - if1)/if1
  let ti2 = (1 - if2)/if2
  set plot_i = $curplot
  alter iz1p acmag = 0
  alter iz1n acmag = 0
  alter iz2p acmag = 0
  alter iz2n acmag = 0

  * run 3: common-mode current into the outputs
  alter ico1p acmag = 0.5
  alter ico1n acmag = 0.5
  alter ico2p acmag = 0.5
  alter ico2n acmag = 0.5
  ac dec 20 10 1g
  let hb1 = v(xota1.cmc)/(0.5*(v(o1p) + v(o1n)))
  let hb2 = v(xota2.cmc)/(0.5*(v(o2p) + v(o2n)))
  set plot_b = $curplot
  alter ico1p acmag = 0
  alter ico1n acmag = 0
  alter ico2p acmag = 0
  alter ico2n acmag = 0

  * run 4: current into the CMFB control nodes
  alter icc1 acmag = 1
  alter icc2 acmag = 1
  ac dec 20 10 1g
  let ha1 = 0.5*(v(o1p) + v(o1n))/v(xota1.cmc)
  let ha2 = 0.5*(v(o2p) + v(o2n))/v(xota2.cmc)
  alter icc1 acmag = 0
  alter icc2 acmag = 0

  * loop gains
  let t1  = ({$plot_v}.tv1*{$plot_i}.ti1 - 1)/({$plot_v}.tv1 + {$plot_i}.ti1 + 2)
  let t2  = ({$plot_v}.tv2*{$plot_i}.ti2 - 1)/({$plot_v}.tv2 + {$plot_i}.ti2 + 2)
  let tc1 = -ha1*{$plot_b}.hb1
  let tc2 = -ha2*{$plot_b}.hb2
  let g1    = db20({$plot_v}.a1)
  let g2    = db20({$plot_v}.a2)
  let t1db  = db20(t1)
  let t2db  = db20(t2)
  let tc1db = db20(tc1)
  let tc2db = db20(tc2)
  let t1ph  = 180/pi*cph(t1)
  let t2ph  = 180/pi*cph(t2)
  let tc1ph = 180/pi*cph(tc1)
  let tc2ph = 180/pi*cph(tc2)
  * first fall through 0 dB of each loop, interpolated in log frequency;
  * a plain loop keeps meas from printing extra figures
  let fq  = real(frequency)
  let lim = length(fq) - 1
  let fu1 = 0
  let fu2 = 0
  let fc1 = 0
  let fc2 = 0
  let j = 0
  while j < lim
    if fu1 = 0 & t1db[j] > 0 & t1db[j+1] <= 0
      let x = t1db[j]/(t1db[j] - t1db[j+1])
      let fu1 = fq[j]*(fq[j+1]/fq[j])^x
      let ph1 = t1ph[j] + x*(t1ph[j+1] - t1ph[j])
    end
    if fu2 = 0 & t2db[j] > 0 & t2db[j+1] <= 0
      let x = t2db[j]/(t2db[j] - t2db[j+1])
      let fu2 = fq[j]*(fq[j+1]/fq[j])^x
      let ph2 = t2ph[j] + x*(t2ph[j+1] - t2ph[j])
    end
    if fc1 = 0 & tc1db[j] > 0 & tc1db[j+1] <= 0
      let x = tc1db[j]/(tc1db[j] - tc1db[j+1])
      let fc1 = fq[j]*(fq[j+1]/fq[j])^x
      let phc1 = tc1ph[j] + x*(tc1ph[j+1] - tc1ph[j])
    end
    if fc2 = 0 & tc2db[j] > 0 & tc2db[j+1] <= 0
      let x = tc2db[j]/(tc2db[j] - tc2db[j+1])
      let fc2 = fq[j]*(fq[j+1]/fq[j])^x
      let phc2 = tc2ph[j] + x*(tc2ph[j+1] - tc2ph[j])
    end
    let j = j + 1
  end
  let g1dc = g1[0]
  let g2dc = g2[0]
  let pm1  = 180 + ph1
  let pm2  = 180 + ph2
  let pmc1 = 180 + phc1
  let pmc2 = 180 + phc2
  let fu1m = fu1/1e6
  let fu2m = fu2/1e6
  let fc1m = fc1/1e6
  let fc2m = fc2/1e6
  set g1{$&phase} = $&g1dc
  set g2{$&phase} = $&g2dc
  set pm1{$&phase} = $&pm1
  set pm2{$&phase} = $&pm2
  set pmc1{$&phase} = $&pmc1
  set pmc2{$&phase} = $&pmc2
  set fu1{$&phase} = $&fu1m
  set fu2{$&phase} = $&fu2m
  echo "phase $&phase  gain $&g1dc $&g2dc  pm $&pm1 $&pm2  ugf $&fu1m $&fu2m  cm pm $&pmc1 $&pmc2  cm ugf $&fc1m $&fc2m"
  let phase = phase + 1
end

* Phase 0 is P2 and phase 1 is P1. Each figure is the worse of the two, and
* a unity-gain frequency the lower. idd_ua is one OTA with half the bias cell.
let gain1_db  = lower($g10, $g11)
let gain2_db  = lower($g20, $g21)
let pm1_deg   = lower($pm10, $pm11)
let pm2_deg   = lower($pm20, $pm21)
let cm_pm_deg = lower(lower($pmc10, $pmc11), lower($pmc20, $pmc21))
let ugf1_mhz  = lower($fu10, $fu11)
let ugf2_mhz  = lower($fu20, $fu21)
let idd_ua    = $idd0
let vos1_mv   = $vos0
echo "gain1_db = $&gain1_db"
echo "pm1_deg = $&pm1_deg"
echo "gain2_db = $&gain2_db"
echo "pm2_deg = $&pm2_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "ugf1_mhz = $&ugf1_mhz"
echo "ugf2_mhz = $&ugf2_mhz"
echo "idd_ua = $&idd_ua"
echo "OTA1 input-referred offset in P2 (unity DC feedback), mV: $&vos1_mv"
.endc

.end
