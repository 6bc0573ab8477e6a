Kaimir core: loop gain of the readout and reset loops, open-loop gain
* ------------------------------------------------------------------------------
*  loop.sp  Readout and reset loop margins, amplifier gain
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
* The pixel's few nanoamperes reach SUM and move the output by under 20 mV.
VPX   VPX   0     {vdd/2+0.5}
X0PV  VDD VBS 0  0  0  0  0  0  S0PV  B0PV  loopfix va=1 ia=0
X0PI  VDD VBS 0  0  0  0  0  0  S0PI  B0PI  loopfix va=0 ia=1
X31PV VDD VBS HI HI HI HI HI 0  S31PV B31PV loopfix va=1 ia=0
X31PI VDD VBS HI HI HI HI HI 0  S31PI B31PI loopfix va=0 ia=1
XP0V  D0PV  0 VPX S0PV  B0PV  HI 0 0 kaimir_pixel
XP0I  D0PI  0 VPX S0PI  B0PI  HI 0 0 kaimir_pixel
XP31V D31PV 0 VPX S31PV B31PV HI 0 0 kaimir_pixel
XP31I D31PI 0 VPX S31PI B31PI HI 0 0 kaimir_pixel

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

* ---- Open-loop gain at a held output ---------------------------------------------
* ES closes a DC servo that holds the output at TARG, with no capacitor for
* the operating point to wait on. VAC drives INP, and A_OL is the output over
* the differential input that is left, so the servo drops out of the ratio.
.subckt aolfix VDD VBS TARG
RB    VBS   VB    50
IBI   0     IB    5u
VAC   INP   VB    dc 0 ac 1
XA    INP   INN   AO  IB  VDD 0 kaimir_amp
CL    AO    0     2p
ES    INN   VB    AO  TARG 1
.ends aolfix

VTOP  TTOP  0     {vdd-0.35}
VMID  TMID  0     {(vdd/2-0.05+vdd-0.35)/2}
VDDM  VDDM  0     {vdd}
XAT   VDD   VBS   TTOP aolfix
XAM   VDDM  VBS   TMID aolfix

* ---- C_FB bank, one bit at a time ---------------------------------------------------
* SUM is driven and OUT held, so the current in VO is the feedback capacitance
* alone, without the switch junctions to ground. Each bit switches its own
* plate, so every code is the sum of the fixed part and its bits.
VC0   CS0   0     dc {vdd/2} ac 1
VO0   CO0   0     {vdd/2}
XC0   CS0   CO0   VBS 0  0  0  0  0  VDD 0 kaimir_cfb
VC1   CS1   0     dc {vdd/2} ac 1
VO1   CO1   0     {vdd/2}
XC1   CS1   CO1   VBS HI 0  0  0  0  VDD 0 kaimir_cfb
VC2   CS2   0     dc {vdd/2} ac 1
VO2   CO2   0     {vdd/2}
XC2   CS2   CO2   VBS 0  HI 0  0  0  VDD 0 kaimir_cfb
VC4   CS4   0     dc {vdd/2} ac 1
VO4   CO4   0     {vdd/2}
XC4   CS4   CO4   VBS 0  0  HI 0  0  VDD 0 kaimir_cfb
VC8   CS8   0     dc {vdd/2} ac 1
VO8   CO8   0     {vdd/2}
XC8   CS8   CO8   VBS 0  0  0  HI 0  VDD 0 kaimir_cfb
VC16  CS16  0     dc {vdd/2} ac 1
VO16  CO16  0     {vdd/2}
XC16  CS16  CO16  VBS 0  0  0  0  HI VDD 0 kaimir_cfb

* ---- Starting point ----------------------------------------------------------------
* Eight high-gain loops in one matrix defeat gmin and source stepping at
* ss_cold, and the transient fallback leaves the servos unsettled.
.nodeset v(x0v.ao)={vdd/2}  v(x0i.ao)={vdd/2}  v(x31v.ao)={vdd/2} v(x31i.ao)={vdd/2}
.nodeset v(xrv.ao)={vdd/2}  v(xri.ao)={vdd/2}  v(s0v)={vdd/2}  v(s0i)={vdd/2}
.nodeset v(s31v)={vdd/2}     v(s31i)={vdd/2}     v(srv)={vdd/2}  v(sri)={vdd/2}
.nodeset v(xat.ao)={vdd-0.35} v(xam.ao)={(vdd/2-0.05+vdd-0.35)/2}
.nodeset v(xat.inn)={vdd/2} v(xam.inn)={vdd/2}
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
let iamp_ua = -i(vddm)*1e6
let vtop = v(xat.ao)
let vmid = v(xam.ao)
set iamp_s = $&iamp_ua
set vtop_s = $&vtop
set vmid_s = $&vmid
ac dec 40 1 1g

* Open-loop gain at 1 Hz
let aolt = db(v(xat.ao)/(v(xat.inp)-v(xat.inn)))
let aolm = db(v(xam.ao)/(v(xam.inp)-v(xam.inn)))
let aol_top_db = aolt[0]
let aol_mid_db = aolm[0]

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
if length(aolt) > 1
  echo "aol_top_db = $&aol_top_db"
  echo "aol_mid_db = $&aol_mid_db"
  echo "vout_top_v = $vtop_s"
  echo "vout_mid_v = $vmid_s"
  echo "iamp_ua = $iamp_s"
end
* C_FB steps at 10 kHz
ac lin 1 10k 10k
let cbit = vector(6)
let cbit[0] = imag(i(vo0))/(2*pi*10k)
let cbit[1] = imag(i(vo1))/(2*pi*10k)-cbit[0]
let cbit[2] = imag(i(vo2))/(2*pi*10k)-cbit[0]
let cbit[3] = imag(i(vo4))/(2*pi*10k)-cbit[0]
let cbit[4] = imag(i(vo8))/(2*pi*10k)-cbit[0]
let cbit[5] = imag(i(vo16))/(2*pi*10k)-cbit[0]
let cfb = vector(32)
let k = 0
while k < 32
  let cfb[k] = cbit[0]
  let rest = k
  let b = 1
  while b < 6
    if rest % 2 = 1
      let cfb[k] = cfb[k]+cbit[b]
    end
    let rest = floor(rest/2)
    let b = b+1
  end
  let k = k+1
end
let stepmin = 100
let stepmax = 0
let k = 0
while k < 31
  let st = (cfb[k+1]-cfb[k])/cfb[k]*100
  if st < stepmin
    let stepmin = st
  end
  if st > stepmax
    let stepmax = st
  end
  let k = k+1
end
let c0 = cfb[0]*1e12
let c16 = cfb[16]*1e12
let c31 = cfb[31]*1e12
echo "cfb_code0_pf = $&c0"
echo "cfb_code16_pf = $&c16"
echo "cfb_code31_pf = $&c31"
echo "cfb_step_min_pct = $&stepmin"
echo "cfb_step_max_pct = $&stepmax"
.endc
.end
