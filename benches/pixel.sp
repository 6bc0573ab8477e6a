Kaimir pixel: detector bias over current, leakage and select switch resistance
* ------------------------------------------------------------------------------
*  pixel.sp  Pixel DC bias, leakage and switch resistance
* ------------------------------------------------------------------------------
.include $ROOT/benches/timing.inc

* ---- Supplies and bias ---------------------------------------------------------
VDD    vdd    0      {vdd}
VBSRC  vbsrc  0      {vdd/2}
RBUS   vbsrc  vbus   50
IBIAS  vdd    ibias  5u
RIBIAS vdd    ibias  10meg
XBIAS  ibias  vbus   vpix vpix vtc vcn ibamp ibinj vdd 0 kaimir_bias
XGREF  ibias  vtc    0      gref greft gref greft vdd 0 kaimir_gref
XWVB   vbus   0      cparasitic c=0.5p
XWVP   vpix   0      cparasitic c=0.5p

* ---- Detectors at 2, 10 and 50 nA ----------------------------------------------
IDA    ina    0      2n
RSHA   ina    0      100meg
XCDA   ina    0      cparasitic c=1p
IDB    inb    0      10n
RSHB   inb    0      100meg
XCDB   inb    0      cparasitic c=1p
IDC    inc    0      50n
RSHC   inc    0      100meg
XCDC   inc    0      cparasitic c=1p

* ---- Pixels, bus and charge amplifier at trim code 16 --------------------------
XPA    ina    0      vpix bus vbus sela holda gref vcn 0 kaimir_pixel
XPB    inb    0      vpix bus vbus selb holdb gref vcn 0 kaimir_pixel
XPC    inc    0      vpix bus vbus selc holdc gref vcn 0 kaimir_pixel
XBUS   bus    0      cparasitic c=5p
XAMP   vbus   bus    out ibamp vdd 0 kaimir_amp
XRST   bus    out    rst vdd 0 kaimir_rst
XCFB   bus    out    vbus lo lo lo lo hi vdd 0 kaimir_cfb
RTHI   vdd    hi     50
RTLO   lo     0      50
XLOAD  out    0      cparasitic c=2p

* ---- Phases --------------------------------------------------------------------
* Clamp until the CLK rise at 10 us, then the three pixels in slots 0, 1 and 2
* of every 20 us frame, HOLD covering each pixel's slot and the next.
VRSTS  rsts   0      pulse({vdd} 0 11u 2n 2n 1.008u 2u)
RRST   rsts   rst    50
VCLMP  clmp   0      pwl(0 {vdd} 10u {vdd} 10.002u 0)
VSELA  selas  clmp   pulse(0 {vdd} 11.012u 2n 2n 0.984u 20u)
VSELB  selbs  clmp   pulse(0 {vdd} 13.012u 2n 2n 0.984u 20u)
VSELC  selcs  clmp   pulse(0 {vdd} 15.012u 2n 2n 0.984u 20u)
RSELA  selas  sela   50
RSELB  selbs  selb   50
RSELC  selcs  selc   50
VHLDA  holdas 0      pulse(0 {vdd} 10u 2n 2n 3.998u 20u)
VHLDB  holdbs 0      pulse(0 {vdd} 12u 2n 2n 3.998u 20u)
VHLDC  holdcs 0      pulse(0 {vdd} 14u 2n 2n 3.998u 20u)
RHLDA  holdas holda  50
RHLDB  holdbs holdb  50
RHLDC  holdcs holdc  50
XWRST  rst    0      cparasitic c=30f
XWSA   sela   0      cparasitic c=40f
XWSB   selb   0      cparasitic c=40f
XWSC   selc   0      cparasitic c=40f
XWHA   holda  0      cparasitic c=40f
XWHB   holdb  0      cparasitic c=40f
XWHC   holdc  0      cparasitic c=40f

* ---- Leakage pixel -------------------------------------------------------------
* Mirror off (P at VPIX), select open, L held 0.5 V below H as after a
* full-scale frame. The sources on H and L carry what leaks off C_INT.
XLK    0      0      vpix vbus vbus 0 vdd gref vcn 0 kaimir_pixel
VLKH   xlk.h  0      {vdd/2}
VLKL   xlk.l  0      {vdd/2-0.5}
VLKP   xlk.p  vpix   0

* ---- Switch resistance pixel ---------------------------------------------------
* Select closed with H and L held at V_BUS, 10 uA through each switch.
XRN    0      0      vpix rnbus rnvb vdd 0 gref vcn 0 kaimir_pixel
VRNH   xrn.h  0      {vdd/2}
VRNL   xrn.l  0      {vdd/2}
IRNH   0      rnvb   10u
IRNL   0      rnbus  10u

.control
set num_threads=1

* ---- Sequencer timing ----------------------------------------------------------
* The phases above are written out for 2 us slots of 20 us frames.
if abs(t_slot - 2e-6) > 1e-12 or abs(t_frame - 20e-6) > 1e-12
  echo "error: benches/timing.inc no longer has the slots that these phases follow"
  quit 1
end

* ---- Leakage and switch resistance ---------------------------------------------
op
let leak_h_pa  = abs(i(vlkh)) * 1e12
let leak_l_pa  = abs(i(vlkl)) * 1e12
let ron_selh_kohm = (v(rnvb)  - v(xrn.h)) / 10u / 1e3
let ron_sell_kohm = (v(rnbus) - v(xrn.l)) / 10u / 1e3
echo "leak_h_pa = $&leak_h_pa"
echo "leak_l_pa = $&leak_l_pa"
echo "ron_selh_kohm = $&ron_selh_kohm"
echo "ron_sell_kohm = $&ron_sell_kohm"

* ---- Steady readout ------------------------------------------------------------
save v(ina) v(inb) v(inc)
tran 10n 156.1u

* Frame 6 of each pixel, from the close of S_P to its next HOLD
let va = -1
let vb = -1
let vc = -1
let a5 = -1
let a6 = -1
meas tran va avg v(ina) from=134u to=150u
meas tran vb avg v(inb) from=136u to=152u
meas tran vc avg v(inc) from=138u to=154u
meas tran a5 find v(ina) at=132u
meas tran a6 find v(ina) at=152u
if va = -1 or vb = -1 or vc = -1 or a5 = -1 or a6 = -1
  echo "error: a measure of frame 6 did not run"
  quit 1
end

* Largest excursion of IN after S_P recloses, signed by the larger side. These
* are printed for information only, since the charge that the push costs is
* judged by the injection bench's copies with a 10 Mohm shunt.
let sa = 1e3
let sb = 1e3
let sc = 1e3
let ha = 1e3
let la = 1e3
let hb = 1e3
let lb = 1e3
let hc = 1e3
let lc = 1e3
meas tran sa find v(ina) at=133.99u
meas tran sb find v(inb) at=135.99u
meas tran sc find v(inc) at=137.99u
meas tran ha max  v(ina) from=134u to=150u
meas tran la min  v(ina) from=134u to=150u
meas tran hb max  v(inb) from=136u to=152u
meas tran lb min  v(inb) from=136u to=152u
meas tran hc max  v(inc) from=138u to=154u
meas tran lc min  v(inc) from=138u to=154u
if sa = 1e3 or sb = 1e3 or sc = 1e3 or ha = 1e3 or la = 1e3 or hb = 1e3 or lb = 1e3 or hc = 1e3 or lc = 1e3
  echo "error: a measure of the S_P reclose did not run"
  quit 1
end

let pa = (ha - sa) * 1e3
if ha - sa < sa - la
  let pa = (la - sa) * 1e3
end
let pb = (hb - sb) * 1e3
if hb - sb < sb - lb
  let pb = (lb - sb) * 1e3
end
let pc = (hc - sc) * 1e3
if hc - sc < sc - lc
  let pc = (lc - sc) * 1e3
end

let vdet_2na_mv  = va * 1e3
let vdet_10na_mv = vb * 1e3
let vdet_50na_mv = vc * 1e3
let drift_mv     = (a6 - a5) * 1e3
echo "vdet_2na_mv = $&vdet_2na_mv"
echo "vdet_10na_mv = $&vdet_10na_mv"
echo "vdet_50na_mv = $&vdet_50na_mv"
echo "vin_drift_2na_mv = $&drift_mv"
echo "vin_push_2na_mv = $&pa"
echo "vin_push_10na_mv = $&pb"
echo "vin_push_50na_mv = $&pc"
.endc
.end
