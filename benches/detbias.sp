Kaimir pixel: detector bias at 10 nA with clocked readout
* ------------------------------------------------------------------------------
*  detbias.sp  Mean detector bias of one pixel, steady frame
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

* ---- Detector ------------------------------------------------------------------
IDET   in     0      10n
RSH    in     0      100meg
XCDET  in     0      cparasitic c=1p

* ---- Pixel, bus and charge amplifier at trim code 16 ---------------------------
XPIX   in     0      vpix bus vbus sel hold gref vcn 0 kaimir_pixel
XBUS   bus    0      cparasitic c=5p
XAMP   vbus   bus    out ibamp vdd 0 kaimir_amp
XRST   bus    out    rst vdd 0 kaimir_rst
XCFB   bus    out    vbus lo lo lo lo hi vdd 0 kaimir_cfb
RTHI   vdd    hi     50
RTLO   lo     0      50
XLOAD  out    0      cparasitic c=2p

* ---- Phases --------------------------------------------------------------------
* Clamp until the CLK rise at 10 us, then the pixel in slot 0 of every 20 us
* frame, as in the injection bench. RST and SEL edges are 10 ns apart.
VRSTS  rsts   0      pulse({vdd} 0 11u 2n 2n 1.008u 2u)
RRST   rsts   rst    50
VSELC  selc   0      pwl(0 {vdd} 10u {vdd} 10.002u 0)
VSELS  sels   selc   pulse(0 {vdd} 11.012u 2n 2n 0.984u 20u)
RSEL   sels   sel    50
VHLDS  hlds   0      pulse(0 {vdd} 10u 2n 2n 3.998u 20u)
RHLD   hlds   hold   50
XWRST  rst    0      cparasitic c=30f
XWSEL  sel    0      cparasitic c=40f
XWHLD  hold   0      cparasitic c=40f

.control
set num_threads=1

* ---- Sequencer timing ----------------------------------------------------------
* The phases above are written out for 2 us slots of 20 us frames.
if abs(t_slot - 2e-6) > 1e-12 or abs(t_frame - 20e-6) > 1e-12
  echo "error: benches/timing.inc no longer has the slots that these phases follow"
  quit 1
end
save v(in)
tran 10n 72.1u

* ---- Frame 3 -------------------------------------------------------------------
* Integration part, from the close of S_P to the next HOLD. Frame 3 already
* reads within 20 uV of frame 5 at 10 nA.
let vdet  = -1
let vin2  = -1
let vin3  = -1
meas tran vdet avg v(in) from=54u to=70u
meas tran vin2 find v(in) at=52u
meas tran vin3 find v(in) at=72u
if vdet = -1 or vin2 = -1 or vin3 = -1
  echo "error: a measure of frame 3 did not run"
  quit 1
end

let vdet_mv  = vdet * 1e3
let drift_mv = (vin3 - vin2) * 1e3
echo "vdet_mv = $&vdet_mv"
echo "vin_drift_mv = $&drift_mv"
.endc
.end
