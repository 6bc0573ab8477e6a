Kaimir core: settling of a full-scale packet from lit and dark pixels
* ------------------------------------------------------------------------------
*  settle.sp  Packet settling, reset offset and switch resistance
* ------------------------------------------------------------------------------

* ---- Lit read path -------------------------------------------------------------
* One imaging pixel as the channel wires it, on its own bias and gate
* reference, with the amplifier, reset switch, C_FB bank, bus and output
* load. The detector keeps its current through the select, so the output
* settles onto a ramp of I / C_FB.
.subckt litslice VDD VBS RST SEL HOLD T0 T1 T2 T3 T4 OUT IN idet=50n
IBI   VDD   IBIAS {5u}
RIBI  VDD   IBIAS 10meg
RB    VBS   VB    50
XBIAS IBIAS VB    VPIX VPIX VTC VCN IBAMP IBINJ VDD 0 kaimir_bias
XGREF IBIAS VTC   0    GREF GREFT GREF GREFT VDD 0 kaimir_gref
XPIX  IN    0     VPIX BUS VB SEL HOLD GREF VCN 0 kaimir_pixel
XA    VB    BUS   OUT  IBAMP VDD 0 kaimir_amp
XR    BUS   OUT   RST  VDD 0 kaimir_rst
XF    BUS   OUT   VB   T0 T1 T2 T3 T4 VDD 0 kaimir_cfb

* Detector
ID    IN    0     {idet}
RD    IN    0     100meg
XCD   IN    0     cparasitic c=1p

* Bus, wire and output loads
XBUS  BUS   0     cparasitic c=5p
XWVB  VB    0     cparasitic c=0.5p
XWVP  VPIX  0     cparasitic c=0.5p
XWGR  GREF  0     cparasitic c=0.3p
XWCN  VCN   0     cparasitic c=0.3p
XWRS  RST   0     cparasitic c=30f
XWSL  SEL   0     cparasitic c=40f
XWHD  HOLD  0     cparasitic c=40f
XWOU  OUT   0     cparasitic c=50f
XCL   OUT   0     cparasitic c=2p
.ends litslice

* ---- Dark read path ------------------------------------------------------------
* Amplifier, reset switch, C_FB bank, 5 pF bus and one pixel whose C_INT
* starts with 1 pC (.ic below). HOLD stays high and there is no detector
* current, so the mirror is quiet and only the amplifier settles.
.subckt darkslice VDD VBS VPX VCN RST SEL HOLD T0 T1 T2 T3 T4
RB    VBS   VB    50
IBI   0     IB    5u
XA    VB    SUM   OUT IB  VDD 0 kaimir_amp
CL    OUT   0     2p
XF    SUM   OUT   VB  T0 T1 T2 T3 T4 VDD 0 kaimir_cfb
XR    SUM   OUT   RST VDD 0 kaimir_rst
XBUS  SUM   0     cparasitic c=5p
XPIX  IN    0     VPX SUM VB SEL HOLD 0 VCN 0 kaimir_pixel
RD    IN    0     100meg
CD    IN    0     1p
.ends darkslice

* ---- Trim code -----------------------------------------------------------------
* The codes that the trim bench picked at each corner (CI runs on 8f820e2
* and c95b427): 14 at tt, 3 at ss_cold and 28 at ff_hot. The MIM corner sets
* the pick, so the code follows the kit's cap_carea.
.param code = {cap_carea > 1.6e-15 ? 3 : (cap_carea < 1.4e-15 ? 28 : 14)}
.param b0   = {code - 2 * floor(code / 2)}
.param b1   = {floor(code / 2) - 2 * floor(code / 4)}
.param b2   = {floor(code / 4) - 2 * floor(code / 8)}
.param b3   = {floor(code / 8) - 2 * floor(code / 16)}
.param b4   = {floor(code / 16)}

* ---- Lit schedule --------------------------------------------------------------
* Supplies ramp in 5 us, the clamp state (SEL high, HOLD low) lasts to 16 us,
* and the pixel integrates for 19 us, so that the sample 0.98 us into the
* select holds the frame's 20 us of detector charge (1 pC at 50 nA). HOLD
* rises one phase before SEL and RST opens 10 ns before it, as in a frame.
* SEL is held for 5 us, and the line that the output settles onto is fitted
* over its last 2 us. At 3.0 V the select is cut to 3.5 us, because the
* ramp would otherwise take the output above VDD - 0.35 V.
.param t_ramp    = 5u
.param t_clamp   = 16u
.param t_hold    = 34u
.param t_sel     = 35u
.param t_end     = {t_sel + (vdd < 3.15 ? 3.5u : 5u)}
.csparam t_sel   = {t_sel}
.csparam t_end   = {t_end}
.csparam code    = {code}
.csparam vsupply = {vdd}

VDDR  vddr  0     pwl(0 0 {t_ramp} {vdd})
VBSR  vbsr  0     pwl(0 0 {t_ramp} {vdd/2})
VSLR  selr  0     pwl(0 0 {t_ramp} {vdd} {t_clamp} {vdd} {t_clamp+2n} 0 {t_sel} 0 {t_sel+2n} {vdd})
VHDR  holdr 0     pwl(0 0 {t_hold} 0 {t_hold+2n} {vdd})
VRSR  rstr  0     pwl(0 0 {t_ramp} {vdd} {t_sel-10n} {vdd} {t_sel-8n} 0)
VT0   tr0   0     pwl(0 0 {t_ramp} {b0*vdd})
VT1   tr1   0     pwl(0 0 {t_ramp} {b1*vdd})
VT2   tr2   0     pwl(0 0 {t_ramp} {b2*vdd})
VT3   tr3   0     pwl(0 0 {t_ramp} {b3*vdd})
VT4   tr4   0     pwl(0 0 {t_ramp} {b4*vdd})

* 50 and 25 nA pixels, each driven through 50 Ohm
RS50  selr  sel50  50
RH50  holdr hold50 50
RR50  rstr  rst50  50
X50   vddr vbsr rst50 sel50 hold50 tr0 tr1 tr2 tr3 tr4 out50 in50 litslice idet=50n
RS25  selr  sel25  50
RH25  holdr hold25 50
RR25  rstr  rst25  50
X25   vddr vbsr rst25 sel25 hold25 tr0 tr1 tr2 tr3 tr4 out25 in25 litslice idet=25n

* ---- Dark schedule -------------------------------------------------------------
* Logic swings to VDD, as the level shifters do. RST opens at 1 us, SEL
* closes 200 ns later and the packet is read for 5 us.
VDD   VDD   0     {vdd}
VBS   VBS   0     {vdd/2}
VPX   VPX   0     {vdd/2+0.5}
* Cascode gate at the bias cell's VCN, 0.82 to 0.95 V (bias bench)
VCN   VCN   0     0.9
VHI   HI    0     {vdd}
VRST  RSTS  0     pulse({vdd} 0 1u 2n 2n 20u 40u)
RRST  RSTS  RST   50
VSEL  SELS  0     pulse(0 {vdd} 1.2u 2n 2n 5u 20u)
RSEL  SELS  SEL   50
VHLD  HOLDS 0     {vdd}
RHLD  HOLDS HOLD  50

X0    VDD VBS VPX VCN RST SEL HOLD 0  0  0  0  0  darkslice
X31   VDD VBS VPX VCN RST SEL HOLD HI HI HI HI HI darkslice

* H above L by 0.5 V on 2 pF, so the output steps up. P starts at VPIX to
* keep the mirror off, as it is with no detector current.
.ic v(x0.xpix.h)={vdd/2+0.5} v(x0.xpix.l)={vdd/2} v(x0.xpix.p)={vdd/2+0.5}
.ic v(x31.xpix.h)={vdd/2+0.5} v(x31.xpix.l)={vdd/2} v(x31.xpix.p)={vdd/2+0.5}

* ---- Reset switch resistance at V_BUS -------------------------------------------
VRS   RSUM  0     {vdd/2}
IRS   0     ROUT  10u
XRT   RSUM  ROUT  HI  VDD 0 kaimir_rst

.control
set num_threads=1
save v(x0.out) v(x31.out) v(rout) v(rsum) v(vbs) v(out50) v(out25) v(in50) v(in25) v(vbsr)
+ v(x50.xpix.d)
tran 1n $&t_end 0 10n

* Uniform 1 ns grid for the fits and the settling times
linearize v(x0.out) v(x31.out) v(rout) v(rsum) v(vbs) v(out50) v(out25) v(in50) v(in25) v(vbsr)
+ v(x50.xpix.d)

* ---- Lit pixels ----------------------------------------------------------------
let tsel = $&t_sel
let tend = $&t_end
let tsample = tsel + 0.98u
let tpre = tsel - 1n
let tfit = tend - 2u
meas tran pre50  find v(out50) at=$&tpre
meas tran pre25  find v(out25) at=$&tpre
meas tran smp50  find v(out50) at=$&tsample
meas tran smp25  find v(out25) at=$&tsample
meas tran top50  max  v(out50) from=$&tsel to=$&tend
meas tran insmp  find v(in50)  at=$&tsample
meas tran inend  find v(in50)  at=$&tend
meas tran vbl    find v(vbsr)  at=$&tsample
meas tran vd     find v(x50.xpix.d) at=$&tpre

if length(inend) > 0
  * Line over the last 2 us of the select
  let w = (time ge tfit) * (time le tend)
  let nw = mean(w)
  let mt = mean(w * time) / nw
  let m50 = mean(w * v(out50)) / nw
  let m25 = mean(w * v(out25)) / nw
  let stt = mean(w * (time - mt) * (time - mt)) / nw
  let k50 = mean(w * (time - mt) * (v(out50) - m50)) / nw / stt
  let k25 = mean(w * (time - mt) * (v(out25) - m25)) / nw / stt
  let line50 = m50 + k50 * (time - mt)
  let line25 = m25 + k25 * (time - mt)

  * Error at the sample against the line, in % of the 50 nA step
  let fit50 = m50 + k50 * (tsample - mt)
  let fit25 = m25 + k25 * (tsample - mt)
  let step50 = fit50 - pre50
  let dev50 = smp50 - fit50
  let dev25 = smp25 - fit25
  let err50 = abs(dev50) / step50 * 100
  let err25 = abs(dev25) / step50 * 100

  * SEL closing to the last exit from the 0.1% band
  let sel = (time gt tsel) * (time le tend)
  let far50 = sel * (abs(v(out50) - line50) gt 1e-3 * step50)
  let far25 = sel * (abs(v(out25) - line25) gt 1e-3 * step50)
  let ts50 = (vecmax(far50 * time) - tsel) * 1e9
  let ts25 = (vecmax(far25 * time) - tsel) * 1e9
  if ts50 < 0
    let ts50 = 0
  end
  if ts25 < 0
    let ts25 = 0
  end

  let dev50mv = dev50 * 1e3
  let dev25mv = dev25 * 1e3
  let intail = (insmp - inend) * 1e3
  let slope50 = k50 / 1e6
  let top = top50
  let headroom = $&vsupply - 0.35 - top
  let step = step50
  let codenow = $&code

  * The fit holds only where the amplifier keeps its gain
  if headroom > 0
    echo "error_pct = $&err50"
    echo "error_25na_pct = $&err25"
  else
    echo "output above VDD - 0.35 V in the select: no lit error"
  end
  echo "error_mv = $&dev50mv"
  echo "error_25na_mv = $&dev25mv"
  echo "t_settle_ns = $&ts50"
  echo "t_settle_25na_ns = $&ts25"
  echo "step_v = $&step"
  echo "slope_v_per_us = $&slope50"
  echo "vin_tail_mv = $&intail"
  echo "vout_top_v = $&top"
  echo "trim_code = $&codenow"
  echo "cascode_source_v = $&vd"

  * Waveform for the datasheet
  set wr_singlescale
  set wr_vecnames
  let lit_50na_v = v(out50) - v(vbsr)
  let lit_line_v = line50 - v(vbsr)
  wrdata settle_lit_wave.txt lit_50na_v lit_line_v
else
  echo "lit settling run incomplete"
end

* ---- Dark pixels ---------------------------------------------------------------
* Switch resistance
meas tran vrt find v(rout) at=0.5u
meas tran vrs find v(rsum) at=0.5u

* Output levels: in reset, before select, 1 us and 5 us into select
meas tran r0  find v(x0.out)  at=0.95u
meas tran p0  find v(x0.out)  at=1.19u
meas tran a0  find v(x0.out)  at=2.2u
meas tran b0  find v(x0.out)  at=6.2u
meas tran r31 find v(x31.out) at=0.95u
meas tran p31 find v(x31.out) at=1.19u
meas tran a31 find v(x31.out) at=2.2u
meas tran b31 find v(x31.out) at=6.2u

* Slew rate, largest rise in the first 0.5 us of select
let d0 = deriv(v(x0.out))
meas tran sr0 max d0 from=1.2u to=1.7u

if length(b31) > 0
  let ron = (vrt-vrs)/10u/1e3
  let err0 = abs(a0-b0)/(b0-p0)*100
  let err31 = abs(a31-b31)/(b31-p31)*100
  let err = err0
  if err31 > err
    let err = err31
  end
  let off0 = (p0-r0)*1e3
  let off31 = (p31-r31)*1e3
  let off = off0
  if abs(off31) > abs(off)
    let off = off31
  end
  let st0 = b0-p0

  * Settling time, SEL closing to the last exit from the 0.1% band
  * The window ends before SEL opens at 6.2 us.
  let late = (time gt 1.2u) * (time lt 6.15u)
  let out0 = late * (abs(v(x0.out)-b0) gt 1e-3*abs(b0-p0))
  let out31 = late * (abs(v(x31.out)-b31) gt 1e-3*abs(b31-p31))
  let ts0 = (vecmax(out0*time)-1.2u)*1e9
  let ts31 = (vecmax(out31*time)-1.2u)*1e9
  echo "t_settle_code0_ns = $&ts0"
  echo "t_settle_code31_ns = $&ts31"
  let st31 = b31-p31
  let sr = sr0/1e6
  echo "error_dark_pct = $&err"
  echo "error_code0_pct = $&err0"
  echo "error_code31_pct = $&err31"
  echo "step_code0_v = $&st0"
  echo "step_code31_v = $&st31"
  echo "slew_v_per_us = $&sr"
  echo "rst_offset_mv = $&off"
  echo "rst_ron_kohm = $&ron"

  * Waveform for the datasheet
  set wr_singlescale
  set wr_vecnames
  let settle_code0_v = v(x0.out) - v(vbs)
  let settle_code31_v = v(x31.out) - v(vbs)
  wrdata settle_wave.txt settle_code0_v settle_code31_v
else
  echo "dark settling run incomplete"
end
.endc
.end
