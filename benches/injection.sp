Kaimir pixel: injection efficiency at 10 and 50 nA with clocked readout
* ------------------------------------------------------------------------------
*  injection.sp  Pixels at 10 and 50 nA read through the amplifier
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

* ---- Detectors -----------------------------------------------------------------
* VSNS carries the current that the detector model draws from IN.
VSNS   in     det    0
IDET   det    0      10n
RSH    det    0      100meg
XCDET  det    0      cparasitic c=1p

* Copies at 10 and 50 nA with a 10 Mohm shunt
VSNS1  in1    det1   0
IDET1  det1   0      10n
RSH1   det1   0      10meg
XCDET1 det1   0      cparasitic c=1p
VSNS2  in2    det2   0
IDET2  det2   0      50n
RSH2   det2   0      10meg
XCDET2 det2   0      cparasitic c=1p

* ---- Pixels, bus and charge amplifier at trim code 16 --------------------------
XPIX   in     0      vpix bus vbus sel hold gref vcn 0 kaimir_pixel
XPIX1  in1    0      vpix bus vbus sel1 hold1 gref vcn 0 kaimir_pixel
XPIX2  in2    0      vpix bus vbus sel2 hold2 gref vcn 0 kaimir_pixel
XBUS   bus    0      cparasitic c=5p
XAMP   vbus   bus    out ibamp vdd 0 kaimir_amp
XRST   bus    out    rst vdd 0 kaimir_rst
XCFB   bus    out    vbus lo lo lo lo hi vdd 0 kaimir_cfb
RTHI   vdd    hi     50
RTLO   lo     0      50
XLOAD  out    0      cparasitic c=2p

* ---- Phases --------------------------------------------------------------------
* Clamp (SEL and RST on, HOLD off) until the CLK rise at 10 us, then the 10 nA
* pixels in slots 0 and 1 and the 50 nA pixel in slot 2 of every 20 us frame.
* RST is the reset phase of every slot, SEL the second half of the pixel's slot
* and HOLD its slot and the next. RST and SEL edges are 10 ns apart.
VRSTS  rsts   0      pulse({vdd} 0 11u 2n 2n 1.008u 2u)
RRST   rsts   rst    50
VSELC  selc   0      pwl(0 {vdd} 10u {vdd} 10.002u 0)
VSELS  sels   selc   pulse(0 {vdd} 11.012u 2n 2n 0.984u 20u)
RSEL   sels   sel    50
VHLDS  hlds   0      pulse(0 {vdd} 10u 2n 2n 3.998u 20u)
RHLD   hlds   hold   50
VSELS1 sels1  selc   pulse(0 {vdd} 13.012u 2n 2n 0.984u 20u)
VSELS2 sels2  selc   pulse(0 {vdd} 15.012u 2n 2n 0.984u 20u)
RSEL1  sels1  sel1   50
RSEL2  sels2  sel2   50
VHLDS1 hlds1  0      pulse(0 {vdd} 12u 2n 2n 3.998u 20u)
VHLDS2 hlds2  0      pulse(0 {vdd} 14u 2n 2n 3.998u 20u)
RHLD1  hlds1  hold1  50
RHLD2  hlds2  hold2  50
XWRST  rst    0      cparasitic c=30f
XWSEL  sel    0      cparasitic c=40f
XWHLD  hold   0      cparasitic c=40f
XWSEL1 sel1   0      cparasitic c=40f
XWHLD1 hold1  0      cparasitic c=40f
XWSEL2 sel2   0      cparasitic c=40f
XWHLD2 hold2  0      cparasitic c=40f

.control
set num_threads=1

* ---- Sequencer timing ----------------------------------------------------------
* The phases above are written out for 2 us slots of 20 us frames.
if abs(t_slot - 2e-6) > 1e-12 or abs(t_frame - 20e-6) > 1e-12
  echo "error: benches/timing.inc no longer has the slots that these phases follow"
  quit 1
end
save v(in) i(vsns) i(vsns1) i(vsns2) v(out) v(vbus) v(xpix.h) v(xpix.p)
tran 10n 196.1u

* ---- Judged frame --------------------------------------------------------------
* Frame 9, from the select end of frame 8 to its own
let iin   = -1
let vin8  = -1
let vin9  = -1
let vopen = -1
let vend  = -1
meas tran iin   avg i(vsns) from=172u to=192u
meas tran vin8  find v(in)  at=172u
meas tran vin9  find v(in)  at=192u
meas tran vopen find v(out) at=191.005u
meas tran vend  find v(out) at=191.996u
if iin < 0 or vopen < 0 or vend < 0
  echo "error: a measure of the judged frame did not run"
  quit 1
end

* ---- Select opening and S_P reclose, frame 8 ------------------------------------
* Island step across the select opening, then the largest excursion of IN
* from its level before S_P recloses, signed by whichever side is larger.
let hsel  = -1
let hopen = -1
let vinsp = -1
let ppre  = -1
let vinhi = 1e3
let vinlo = 1e3
let plo   = 1e3
meas tran hsel  find v(xpix.h) at=171.99u
meas tran hopen find v(xpix.h) at=172.1u
meas tran ppre  find v(xpix.p) at=173.99u
meas tran vinsp find v(in)     at=173.99u
meas tran vinhi max  v(in)     from=174u to=190u
meas tran vinlo min  v(in)     from=174u to=190u
meas tran plo   min  v(xpix.p) from=174u to=176u
if hsel < 0 or hopen < 0 or ppre < 0 or vinhi = 1e3 or vinlo = 1e3 or plo = 1e3
  echo "error: a measure of the S_P reclose did not run"
  quit 1
end

let island_step_mv = (hopen - hsel) * 1e3
let p_drop_mv      = (plo - ppre) * 1e3
let push_hi        = vinhi - vinsp
let push_lo        = vinlo - vinsp
let vin_push_mv    = push_hi * 1e3
if push_hi < -push_lo
  let vin_push_mv = push_lo * 1e3
end
echo "island_step_mv = $&island_step_mv"
echo "p_drop_mv = $&p_drop_mv"
echo "vin_push_mv = $&vin_push_mv"

let eta      = 100 * (1 - abs(iin - 10e-9) / 10e-9)
let iin_na   = iin * 1e9
let drift_mv = (vin9 - vin8) * 1e3
let signal_v = vend - vopen
echo "eta_pct = $&eta"
echo "iin_na = $&iin_na"
echo "vin_drift_mv = $&drift_mv"
echo "signal_v = $&signal_v"

* ---- Copies with a 10 Mohm shunt -----------------------------------------------
* Frame 9 of each copy, from the select end of its frame 8 to its own. Every
* 0.1 mV of mean detector bias is 0.1% of 10 nA here, so the figures also bound
* the push that the reclose of S_P leaves on IN.
let iin1 = -1
let iin2 = -1
meas tran iin1 avg i(vsns1) from=174u to=194u
meas tran iin2 avg i(vsns2) from=176u to=196u
if iin1 < 0 or iin2 < 0
  echo "error: a measure of the 10 Mohm copies did not run"
  quit 1
end

let eta_10na = 100 * (1 - abs(iin1 - 10e-9) / 10e-9)
let eta_50na = 100 * (1 - abs(iin2 - 50e-9) / 50e-9)
let iin1_na  = iin1 * 1e9
let iin2_na  = iin2 * 1e9
echo "eta_10na_10meg_pct = $&eta_10na"
echo "eta_50na_10meg_pct = $&eta_50na"
echo "iin_10na_10meg_na = $&iin1_na"
echo "iin_50na_10meg_na = $&iin2_na"
.endc
.end
