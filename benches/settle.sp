Kaimir core: settling of a full-scale packet at trim codes 0 and 31
* ------------------------------------------------------------------------------
*  settle.sp  Packet settling, reset offset and switch resistance
* ------------------------------------------------------------------------------

* ---- Channel slice -----------------------------------------------------------
* Amplifier, reset switch, C_FB bank, 5 pF bus and one pixel whose C_INT
* starts with 1 pC (.ic below). HOLD stays high so the mirror is quiet.
.subckt slice VDD VBS VPX RST SEL HOLD T0 T1 T2 T3 T4
RB    VBS   VB    50
IBI   0     IB    5u
XA    VB    SUM   OUT IB  VDD 0 kaimir_amp
CL    OUT   0     2p
XF    SUM   OUT   VB  T0 T1 T2 T3 T4 VDD 0 kaimir_cfb
XR    SUM   OUT   RST VDD 0 kaimir_rst
XBUS  SUM   0     cparasitic c=5p
XPIX  IN    0     VPX SUM VB SEL HOLD 0 0 kaimir_pixel
RD    IN    0     100meg
CD    IN    0     1p
.ends slice

* ---- Supplies and bias ---------------------------------------------------------
VDD   VDD   0     {vdd}
VBS   VBS   0     {vdd/2}
VPX   VPX   0     {vdd/2+0.5}
VHI   HI    0     {vdd}

* ---- Phases --------------------------------------------------------------------
* Logic swings to VDD, as the level shifters do. RST opens at 1 us, SEL
* closes 200 ns later and the packet is read for 5 us.
VRST  RSTS  0     pulse({vdd} 0 1u 2n 2n 20u 40u)
RRST  RSTS  RST   50
VSEL  SELS  0     pulse(0 {vdd} 1.2u 2n 2n 5u 20u)
RSEL  SELS  SEL   50
VHLD  HOLDS 0     {vdd}
RHLD  HOLDS HOLD  50

X0    VDD VBS VPX RST SEL HOLD 0  0  0  0  0  slice
X31   VDD VBS VPX RST SEL HOLD HI HI HI HI HI slice

* ---- Packet --------------------------------------------------------------------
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
save v(x0.out) v(x31.out) v(rout) v(rsum) v(vbs)
tran 1n 6.4u 0 10n

* Uniform 1 ns grid for the settling time
linearize v(x0.out) v(x31.out) v(rout) v(rsum) v(vbs)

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
  echo "error_pct = $&err"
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
  echo "settling run incomplete"
end
.endc
.end
