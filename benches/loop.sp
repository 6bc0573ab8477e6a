Kaimir core: loop gain of the readout and reset loops
* ------------------------------------------------------------------------------
*  loop.sp  Readout and reset loop margins
* ------------------------------------------------------------------------------

* ---- Loop fixture --------------------------------------------------------------
* Middlebrook double injection at the amplifier output. VA and IA select the
* voltage or the current injection of one copy. RDC gives the open readout
* loop its operating point and acts only below about 16 kHz, two decades
* under the crossover. At 1 Gohm the readout copies' operating point failed
* at ss_cold once the pixel copies were added, and the transient fallback left
* their summing nodes up to 1 V off.
.subckt loopfix VDD VBS T0 T1 T2 T3 T4 RST SUM VB va=0 ia=0
RB    VBS   VB    50
IBI   0     IB    5u
XA    VB    SUM   AO  IB  VDD 0 kaimir_amp
CL    AO    0     2p
VINJ  FB    AO    dc 0 ac {va}
IINJ  0     FB    dc 0 ac {ia}
XF    SUM   FB    VB  T0 T1 T2 T3 T4 VDD 0 kaimir_cfb
XR    SUM   FB    RST VDD 0 kaimir_rst
XBUS  SUM   0     cparasitic c=5p
RDC   FB    SUM   10meg
.ends loopfix

* ---- Supplies ------------------------------------------------------------------
VDD   VDD   0     {vdd}
VBS   VBS   0     {vdd/2}
VHI   HI    0     {vdd}

* ---- Readout at code 0, code 31, reset loop -------------------------------------
X0V   VDD VBS 0  0  0  0  0  0  S0V  B0V  loopfix va=1 ia=0
X0I   VDD VBS 0  0  0  0  0  0  S0I  B0I  loopfix va=0 ia=1
X31V  VDD VBS HI HI HI HI HI 0  S31V B31V loopfix va=1 ia=0
X31I  VDD VBS HI HI HI HI HI 0  S31I B31I loopfix va=0 ia=1
XRV   VDD VBS 0  0  0  0  0  HI SRV  BRV  loopfix va=1 ia=0
XRI   VDD VBS 0  0  0  0  0  HI SRI  BRI  loopfix va=0 ia=1

* ---- Readout with the selected pixel ---------------------------------------------
* The pixel's C_INT hangs on SUM through SEL_L, with its other plate on V_BUS
* through SEL_H, as in a select phase. HOLD is low, because a held P has no DC
* level for the operating point; P then sits on H, which SEL_H ties to V_BUS.
* SEL high with HOLD low is the pixel's clamp state, so G sits on GREF (the
* 2 nA gate level) and IN on DCOM, which leaves the path from SUM unchanged.
* The pixel's few nanoamperes reach SUM and move the output by under 20 mV.
VPX   VPX   0     {vdd/2+0.5}
VGR   VGR   0     0.4
* Cascode gate at the bias cell's VCN, 0.82 to 0.95 V (bias bench)
VCN   VCN   0     0.9
X0PV  VDD VBS 0  0  0  0  0  0  S0PV  B0PV  loopfix va=1 ia=0
X0PI  VDD VBS 0  0  0  0  0  0  S0PI  B0PI  loopfix va=0 ia=1
X31PV VDD VBS HI HI HI HI HI 0  S31PV B31PV loopfix va=1 ia=0
X31PI VDD VBS HI HI HI HI HI 0  S31PI B31PI loopfix va=0 ia=1
XP0V  D0PV  0 VPX S0PV  B0PV  HI 0 VGR VCN 0 kaimir_pixel
XP0I  D0PI  0 VPX S0PI  B0PI  HI 0 VGR VCN 0 kaimir_pixel
XP31V D31PV 0 VPX S31PV B31PV HI 0 VGR VCN 0 kaimir_pixel
XP31I D31PI 0 VPX S31PI B31PI HI 0 VGR VCN 0 kaimir_pixel

* Detectors at 2 nA
ID0PV   D0PV  0 2n
ID0PI   D0PI  0 2n
ID31PV  D31PV 0 2n
ID31PI  D31PI 0 2n
RD0PV   D0PV  0 100meg
RD0PI   D0PI  0 100meg
RD31PV  D31PV 0 100meg
RD31PI  D31PI 0 100meg
XCD0PV  D0PV  0 cparasitic c=1p
XCD0PI  D0PI  0 cparasitic c=1p
XCD31PV D31PV 0 cparasitic c=1p
XCD31PI D31PI 0 cparasitic c=1p

* ---- Starting point ----------------------------------------------------------------
* Eight high-gain loops in one matrix defeat gmin and source stepping at
* ss_cold, and the transient fallback leaves the servos unsettled.
.nodeset v(x0v.ao)={vdd/2}  v(x0i.ao)={vdd/2}  v(x31v.ao)={vdd/2} v(x31i.ao)={vdd/2}
.nodeset v(xrv.ao)={vdd/2}  v(xri.ao)={vdd/2}  v(s0v)={vdd/2}  v(s0i)={vdd/2}
.nodeset v(s31v)={vdd/2}     v(s31i)={vdd/2}     v(srv)={vdd/2}  v(sri)={vdd/2}
.nodeset v(x0pv.ao)={vdd/2} v(x0pi.ao)={vdd/2} v(x31pv.ao)={vdd/2} v(x31pi.ao)={vdd/2}
.nodeset v(s0pv)={vdd/2} v(s0pi)={vdd/2} v(s31pv)={vdd/2} v(s31pi)={vdd/2}
.nodeset v(xp0v.g)=0.4  v(xp0i.g)=0.4  v(xp31v.g)=0.4  v(xp31i.g)=0.4
.nodeset v(xp0v.l)={vdd/2} v(xp0i.l)={vdd/2} v(xp31v.l)={vdd/2} v(xp31i.l)={vdd/2}
.nodeset v(d0pv)=0 v(d0pi)=0 v(d31pv)=0 v(d31pi)=0

.control
op

* Operating point check
* At ss_cold the operating point can fall back to a transient one, so every
* readout copy's summing node must sit within 50 mV of V_BUS.
let sums = vector(10)
let sums[0] = v(s0v)
let sums[1] = v(s0i)
let sums[2] = v(s31v)
let sums[3] = v(s31i)
let sums[4] = v(srv)
let sums[5] = v(sri)
let sums[6] = v(s0pv)
let sums[7] = v(s0pi)
let sums[8] = v(s31pv)
let sums[9] = v(s31pi)
let sumerr = vecmax(abs(sums - v(vbs)))*1e3
echo "sum_offset_mv = $&sumerr"
set opok = 1
if sumerr > 50
  set opok = 0
  echo "error: a summing node is off V_BUS at the operating point"
end
ac dec 40 1 1g

* Return ratios
let tv0  = -v(x0v.ao)/v(x0v.fb)
let ti0  = i(v.x0i.vinj)/(1-i(v.x0i.vinj))
let t0   = (tv0*ti0-1)/(tv0+ti0+2)
let tv31 = -v(x31v.ao)/v(x31v.fb)
let ti31 = i(v.x31i.vinj)/(1-i(v.x31i.vinj))
let t31  = (tv31*ti31-1)/(tv31+ti31+2)
let tvr  = -v(xrv.ao)/v(xrv.fb)
let tir  = i(v.xri.vinj)/(1-i(v.xri.vinj))
let tr   = (tvr*tir-1)/(tvr+tir+2)
let tvp0  = -v(x0pv.ao)/v(x0pv.fb)
let tip0  = i(v.x0pi.vinj)/(1-i(v.x0pi.vinj))
let tp0   = (tvp0*tip0-1)/(tvp0+tip0+2)
let tvp31 = -v(x31pv.ao)/v(x31pv.fb)
let tip31 = i(v.x31pi.vinj)/(1-i(v.x31pi.vinj))
let tp31  = (tvp31*tip31-1)/(tvp31+tip31+2)

* Loop gain for the datasheet
set wr_singlescale
set wr_vecnames
let loop_code0_db = db(t0)
let loop_code0_deg = cph(t0)*180/pi
let loop_code31_db = db(t31)
let loop_code31_deg = cph(t31)*180/pi
let loop_reset_db = db(tr)
let loop_reset_deg = cph(tr)*180/pi
let loop_pixel_code0_db = db(tp0)
let loop_pixel_code0_deg = cph(tp0)*180/pi
let loop_pixel_code31_db = db(tp31)
let loop_pixel_code31_deg = cph(tp31)*180/pi
wrdata loop_gain.txt loop_code0_db loop_code0_deg loop_code31_db loop_code31_deg
+ loop_reset_db loop_reset_deg loop_pixel_code0_db loop_pixel_code0_deg
+ loop_pixel_code31_db loop_pixel_code31_deg

* Crossing of |T| = 1, first from below 1 GHz
let fr = real(frequency)
let n = length(fr)
let pm = vector(5)
let ugf = vector(5)
let found = vector(5)
let found = found*0
let k = 0
while k < 5
  if k = 0
    let tm = mag(t0)
    let tp = cph(t0)*180/pi
  end
  if k = 1
    let tm = mag(t31)
    let tp = cph(t31)*180/pi
  end
  if k = 2
    let tm = mag(tr)
    let tp = cph(tr)*180/pi
  end
  if k = 3
    let tm = mag(tp0)
    let tp = cph(tp0)*180/pi
  end
  if k = 4
    let tm = mag(tp31)
    let tp = cph(tp31)*180/pi
  end
  let j = 1
  while j < n
    if found[k] = 0
      if tm[j] < 1
        if tm[j-1] >= 1
          let a = (log(tm[j-1]))/(log(tm[j-1])-log(tm[j]))
          let ugf[k] = exp(log(fr[j-1])+a*(log(fr[j])-log(fr[j-1])))
          let pm[k] = 180+tp[j-1]+a*(tp[j]-tp[j-1])
          let found[k] = 1
        end
      end
    end
    let j = j+1
  end
  let k = k+1
end

* Print only what ran
if found[0]*found[1]*found[2]*found[3]*found[4]*$opok = 1
  let worst = vecmin(pm)
  echo "pm_deg = $&worst"
  let p0 = pm[0]
  let p31 = pm[1]
  let pr = pm[2]
  let pp0 = pm[3]
  let pp31 = pm[4]
  let u0 = ugf[0]/1e6
  let ur = ugf[2]/1e6
  let up0 = ugf[3]/1e6
  echo "pm_code0_deg = $&p0"
  echo "pm_code31_deg = $&p31"
  echo "pm_reset_deg = $&pr"
  echo "pm_pixel_code0_deg = $&pp0"
  echo "pm_pixel_code31_deg = $&pp31"
  echo "ugf_code0_mhz = $&u0"
  echo "ugf_reset_mhz = $&ur"
  echo "ugf_pixel_code0_mhz = $&up0"
else
  echo "loop crossing not found"
end
.endc
.end
