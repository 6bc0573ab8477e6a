Kaimir drivers: level shifters and phase gating behind the sequencer
* ------------------------------------------------------------------------------
*  drivers.sp  Sequencer, level shifters and phase gating
* ------------------------------------------------------------------------------

* ---- Supplies ------------------------------------------------------------------
* Both supplies ramp from 0 V together and are up at 10 us.
VDD   VDD   0     PWL(0 0 10u {vdd})
VDDD  vddd  0     PWL(0 0 10u {vddd})
VBS   VBUSS 0     PWL(0 0 10u {vdd/2})
RBUS  VBUSS VBUS  50

* ---- Logic inputs --------------------------------------------------------------
* The clock runs through the ramp. RST_N is released in the select phase at
* 17.5 us. The sequencer holds the clamp for two more frames, to the rise at
* 58 us, so the blank slot follows and pixel 0 starts at 60 us.
VCK   CKS   0     PULSE(0 {vddd} 0 2n 2n 998n 2u)
RCK   CKS   clk   50
VRS   RSS   0     PWL(0 0 17.5u 0 17.502u {vddd})
RRS   RSS   rst_n 50
VLO   LOS   0     0
RLO   LOS   LO    50
RTEST   LO    test   1k
RMEAS   LO    meas   1k
RTCODE3 LO    tcode3 1k
RTCODE2 LO    tcode2 1k
RTCODE1 LO    tcode1 1k
RTCODE0 LO    tcode0 1k
RTRIM4  LO    trim4  1k
RTRIM3  LO    trim3  1k
RTRIM2  LO    trim2  1k
RTRIM1  LO    trim1  1k
RTRIM0  LO    trim0  1k

* ---- Sequencer -----------------------------------------------------------------
.include $ROOT/netlists/kaimir_seq.sp

* ---- Level shifters ------------------------------------------------------------
XPOR  POR      vddd VDD 0 kaimir_por
XLCL  d_clamp  CLAMPH  POR vddd VDD 0 kaimir_ls
XLS0  d_selen0 SELENH0 POR vddd VDD 0 kaimir_ls
XLS1  d_selen1 SELENH1 POR vddd VDD 0 kaimir_ls
XLS2  d_selen2 SELENH2 POR vddd VDD 0 kaimir_ls
XLS3  d_selen3 SELENH3 POR vddd VDD 0 kaimir_ls
XLS4  d_selen4 SELENH4 POR vddd VDD 0 kaimir_ls
XLS5  d_selen5 SELENH5 POR vddd VDD 0 kaimir_ls
XLS6  d_selen6 SELENH6 POR vddd VDD 0 kaimir_ls
XLS7  d_selen7 SELENH7 POR vddd VDD 0 kaimir_ls
XLS8  d_selen8 SELENH8 POR vddd VDD 0 kaimir_ls
XLH0  d_hold0  HOLD0   POR vddd VDD 0 kaimir_ls
XLH1  d_hold1  HOLD1   POR vddd VDD 0 kaimir_ls
XLH2  d_hold2  HOLD2   POR vddd VDD 0 kaimir_ls
XLH3  d_hold3  HOLD3   POR vddd VDD 0 kaimir_ls
XLH4  d_hold4  HOLD4   POR vddd VDD 0 kaimir_ls
XLH5  d_hold5  HOLD5   POR vddd VDD 0 kaimir_ls
XLH6  d_hold6  HOLD6   POR vddd VDD 0 kaimir_ls
XLH7  d_hold7  HOLD7   POR vddd VDD 0 kaimir_ls
XLH8  d_hold8  HOLD8   POR vddd VDD 0 kaimir_ls
XLIE  d_injen  INJENH  POR vddd VDD 0 kaimir_ls
XLME  d_measen MEASENH POR vddd VDD 0 kaimir_ls
XLC0  d_injcode0 INJCH0 POR vddd VDD 0 kaimir_ls
XLC1  d_injcode1 INJCH1 POR vddd VDD 0 kaimir_ls
XLC2  d_injcode2 INJCH2 POR vddd VDD 0 kaimir_ls
XLC3  d_injcode3 INJCH3 POR vddd VDD 0 kaimir_ls
XLT0  d_trim0  TRIMH0  POR vddd VDD 0 kaimir_ls
XLT1  d_trim1  TRIMH1  POR vddd VDD 0 kaimir_ls
XLT2  d_trim2  TRIMH2  POR vddd VDD 0 kaimir_ls
XLT3  d_trim3  TRIMH3  POR vddd VDD 0 kaimir_ls
XLT4  d_trim4  TRIMH4  POR vddd VDD 0 kaimir_ls

* ---- Phase gating --------------------------------------------------------------
XNOV  clk CLAMPH SELENH0 SELENH1 SELENH2 SELENH3 SELENH4 SELENH5 SELENH6 SELENH7
+     SELENH8 RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 POR vddd VDD 0 kaimir_nov

* ---- Loads ---------------------------------------------------------------------
* Reset switch, each pixel's select pair and hold switch, and the channel's
* estimated wires
XRST  VBUS  VBUS  RST VDD 0 kaimir_rst
XWR   RST   0     cparasitic c=30f
XSH0  VBUS  SEL0  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL0  VBUS  SEL0  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSP0  VBUS  HOLD0 VBUS VDD sg13_hv_pmos w=0.6u l=0.6u
XWS0  SEL0  0     cparasitic c=40f
XWH0  HOLD0 0     cparasitic c=40f
XSH1  VBUS  SEL1  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL1  VBUS  SEL1  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSP1  VBUS  HOLD1 VBUS VDD sg13_hv_pmos w=0.6u l=0.6u
XWS1  SEL1  0     cparasitic c=40f
XWH1  HOLD1 0     cparasitic c=40f
XSH2  VBUS  SEL2  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL2  VBUS  SEL2  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSP2  VBUS  HOLD2 VBUS VDD sg13_hv_pmos w=0.6u l=0.6u
XWS2  SEL2  0     cparasitic c=40f
XWH2  HOLD2 0     cparasitic c=40f
XSH3  VBUS  SEL3  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL3  VBUS  SEL3  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSP3  VBUS  HOLD3 VBUS VDD sg13_hv_pmos w=0.6u l=0.6u
XWS3  SEL3  0     cparasitic c=40f
XWH3  HOLD3 0     cparasitic c=40f
XSH4  VBUS  SEL4  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL4  VBUS  SEL4  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSP4  VBUS  HOLD4 VBUS VDD sg13_hv_pmos w=0.6u l=0.6u
XWS4  SEL4  0     cparasitic c=40f
XWH4  HOLD4 0     cparasitic c=40f
XSH5  VBUS  SEL5  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL5  VBUS  SEL5  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSP5  VBUS  HOLD5 VBUS VDD sg13_hv_pmos w=0.6u l=0.6u
XWS5  SEL5  0     cparasitic c=40f
XWH5  HOLD5 0     cparasitic c=40f
XSH6  VBUS  SEL6  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL6  VBUS  SEL6  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSP6  VBUS  HOLD6 VBUS VDD sg13_hv_pmos w=0.6u l=0.6u
XWS6  SEL6  0     cparasitic c=40f
XWH6  HOLD6 0     cparasitic c=40f
XSH7  VBUS  SEL7  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL7  VBUS  SEL7  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSP7  VBUS  HOLD7 VBUS VDD sg13_hv_pmos w=0.6u l=0.6u
XWS7  SEL7  0     cparasitic c=40f
XWH7  HOLD7 0     cparasitic c=40f
XSH8  VBUS  SEL8  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL8  VBUS  SEL8  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSP8  VBUS  HOLD8 VBUS VDD sg13_hv_pmos w=0.6u l=0.6u
XWS8  SEL8  0     cparasitic c=40f
XWH8  HOLD8 0     cparasitic c=40f

.control
set num_threads=1
save VDD vddd clk POR RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+    HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 CLAMPH
+    SELENH0 SELENH1 SELENH2 SELENH3 SELENH4 SELENH5 SELENH6 SELENH7 SELENH8
+    INJENH MEASENH INJCH0 INJCH1 INJCH2 INJCH3 TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4
+    xnov.clkh xnov.psx d_clamp d_valid d_selen0 d_selen1 d_selen2 d_selen3 d_selen4
+    d_selen5 d_selen6 d_selen7 d_selen8 d_hold0 d_hold8 i(VDD) i(VDDD)

* The frame bench's steps, so that the time points per slot carry over
set xtrtol=3
tran 5n 101u 0 10n

* ---- Thresholds ----------------------------------------------------------------
meas tran vfinal find v(VDD) at=15u
meas tran vdddf  find v(vddd) at=15u
let vth  = 0.1 * vfinal
let vmid = 0.5 * vfinal
let vin  = 0.5 * vdddf

* ---- Time points ---------------------------------------------------------------
let window = (time ge 60u) and (time lt 100u)
let points_per_slot = mean(window) * length(window) / 20

* ---- Power-up ------------------------------------------------------------------
* Every output stays low until POR falls, then the clamp state sets every SEL
* and RST and leaves every HOLD low.
let porrel = v(POR) - 0.5 * v(VDD)
let tpor = 0
meas tran tpor when porrel=0 fall=1 from=0.2u
meas tran por_vddd find v(vddd) at=$&tpor
let ramp_out = 0
foreach n RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 INJENH MEASENH INJCH0 INJCH1 INJCH2 INJCH3 TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4
  meas tran omax max v($n) from=0 to=$&tpor
  if omax > ramp_out
    let ramp_out = omax
  end
end
let clamp_low = 99
foreach n RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
  meas tran omin min v($n) from=12u to=57.9u
  if omin < clamp_low
    let clamp_low = omin
  end
end
let clamp_hold = 0
foreach n HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 INJENH MEASENH
  meas tran omax max v($n) from=0 to=59.9u
  if omax > clamp_hold
    let clamp_hold = omax
  end
end
let sel_on = -1
meas tran sel_on when v(SEL0)=$&vth rise=1
meas tran sel_on_vddd find v(vddd) at=$&sel_on

* ---- Sequencer order -----------------------------------------------------------
* Each SELEN and HOLD must turn on at its own slot and SELEN off one slot
* later. A missing .vvp would leave every output at 0.
let seq_ok = 1
let t = -1
meas tran t when v(d_clamp)=$&vin fall=1
if abs(t - 60u) > 20n
  let seq_ok = 0
end
foreach k 0 1 2 3 4 5 6 7 8
  let ts = 60u + 2u * $k
  let t = -1
  meas tran t when v(d_selen$k)=$&vin rise=1 from=59u
  if abs(t - ts) > 20n
    let seq_ok = 0
  end
  let t = -1
  meas tran t when v(d_selen$k)=$&vin fall=1 from=59u
  if abs(t - ts - 2u) > 20n
    let seq_ok = 0
  end
end
let t = -1
meas tran t when v(d_hold0)=$&vin fall=1 from=59u
if abs(t - 64u) > 20n
  let seq_ok = 0
end
let t = -1
meas tran t when v(d_hold8)=$&vin fall=1 from=59u
if abs(t - 80u) > 20n
  let seq_ok = 0
end
meas tran vmax max v(d_valid) from=58u to=100u
if vmax > vin
  let seq_ok = 0
end

* ---- Level shifter delay -------------------------------------------------------
* SELEN of slot 1, from the 1.2 V input to the VDD output, both at half swing
meas tran ta when v(d_selen1)=$&vin rise=1 from=61u
meas tran tb when v(SELENH1)=$&vmid rise=1 from=61u
meas tran tc when v(d_selen1)=$&vin fall=1 from=63u
meas tran td when v(SELENH1)=$&vmid fall=1 from=63u
let ls_rise_ns = (tb - ta) * 1e9
let ls_fall_ns = (td - tc) * 1e9
meas tran ta when v(clk)=$&vin rise=1 from=61u
meas tran tb when v(xnov.clkh)=$&vmid rise=1 from=61u
meas tran tc when v(clk)=$&vin fall=1 from=61u
meas tran td when v(xnov.clkh)=$&vmid fall=1 from=61u
let clk_rise_ns = (tb - ta) * 1e9
let clk_fall_ns = (td - tc) * 1e9

* ---- Break-before-make ---------------------------------------------------------
* Both orders in every slot of both frames, at 10% of VDD on each gate. The
* select enable that rises with a clock edge must find the gating already shut.
let gap = 1
let margin = 1
foreach f 0 1
  foreach k 0 1 2 3 4 5 6 7 8
    let ts = 60u + 20u * $f + 2u * $k
    let a = ts + 0.5u
    let b = ts + 1.5u
    let ta = -1
    let tb = 1
    meas tran ta when v(RST)=$&vth fall=1 from=$&a
    meas tran tb when v(SEL$k)=$&vth rise=1 from=$&a
    if tb - ta < gap
      let gap = tb - ta
    end
    let tc = -1
    let td = 1
    meas tran tc when v(SEL$k)=$&vth fall=1 from=$&b
    meas tran td when v(RST)=$&vth rise=1 from=$&b
    if td - tc < gap
      let gap = td - tc
    end
    let c = ts - 0.1u
    let tc = 1
    let td = -1
    meas tran tc when v(xnov.psx)=$&vmid fall=1 from=$&c
    meas tran td when v(SELENH$k)=$&vmid rise=1 from=$&c
    if td - tc < margin
      let margin = td - tc
    end
  end
end

* ---- Glitches ------------------------------------------------------------------
* Each SEL outside its own select phase, from the clamp's end to 101 us, and RST
* inside every select phase
let sel_glitch = 0
foreach k 0 1 2 3 4 5 6 7 8
  let ts = 60u + 2u * $k
  let a = 58.05u
  let b = ts + 0.99u
  meas tran gmax max v(SEL$k) from=$&a to=$&b
  if gmax > sel_glitch
    let sel_glitch = gmax
  end
  let a = ts + 2.01u
  let b = ts + 20.99u
  if b > 100.9u
    let b = 100.9u
  end
  meas tran gmax max v(SEL$k) from=$&a to=$&b
  if gmax > sel_glitch
    let sel_glitch = gmax
  end
end
let rst_glitch = 0
foreach f 0 1
  foreach k 0 1 2 3 4 5 6 7 8
    let a = 60u + 20u * $f + 2u * $k + 1.1u
    let b = a + 0.89u
    meas tran gmax max v(RST) from=$&a to=$&b
    if gmax > rst_glitch
      let rst_glitch = gmax
    end
  end
end

* ---- Power ---------------------------------------------------------------------
meas tran ivdd  avg i(VDD)  from=80u to=100u
meas tran ivddd avg i(VDDD) from=80u to=100u

let gap_ns          = gap * 1e9
let race_margin_ns  = margin * 1e9
let seq_runs        = seq_ok
let por_vddd_v      = por_vddd
let ramp_out_v      = ramp_out
let clamp_low_v     = clamp_low
let clamp_hold_v    = clamp_hold
let sel_on_vddd_v   = sel_on_vddd
let sel_glitch_v    = sel_glitch
let rst_glitch_v    = rst_glitch
let power_uw        = -ivdd * vfinal * 1e6
let power_vddd_uw   = -ivddd * vdddf * 1e6
echo "gap_ns = $&gap_ns"
echo "race_margin_ns = $&race_margin_ns"
echo "ls_rise_ns = $&ls_rise_ns"
echo "ls_fall_ns = $&ls_fall_ns"
echo "clk_rise_ns = $&clk_rise_ns"
echo "clk_fall_ns = $&clk_fall_ns"
echo "seq_runs = $&seq_runs"
echo "por_vddd_v = $&por_vddd_v"
echo "ramp_out_v = $&ramp_out_v"
echo "clamp_low_v = $&clamp_low_v"
echo "clamp_hold_v = $&clamp_hold_v"
echo "sel_on_vddd_v = $&sel_on_vddd_v"
echo "sel_glitch_v = $&sel_glitch_v"
echo "rst_glitch_v = $&rst_glitch_v"
echo "power_uw = $&power_uw"
echo "power_vddd_uw = $&power_vddd_uw"
echo "points_per_slot = $&points_per_slot"
rusage time
.endc

.end
