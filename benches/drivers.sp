Kaimir drivers: level shifters and phase gating behind the sequencer
* ------------------------------------------------------------------------------
*  drivers.sp  Sequencer, level shifters and phase gating
* ------------------------------------------------------------------------------

.include $ROOT/benches/timing.inc

* ---- Supplies ------------------------------------------------------------------
VDD   VDD   0     PWL(0 0 {t_ramp} {vdd})
VDDD  vddd  0     PWL(0 0 {t_ramp} {vddd})
VBS   VBUSS 0     PWL(0 0 {t_ramp} {vdd/2})
RBUS  VBUSS VBUS  50

* ---- Logic inputs --------------------------------------------------------------
VCK   CKS   0     PULSE(0 {vddd} {t_clk0} 2n 2n {t_phase - 2n} {t_slot})
RCK   CKS   clk   50
VRS   RSS   0     PWL(0 0 {t_rstn} 0 {t_rstn + 2n} {vddd})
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
+    xnov.clkh xnov.psx d_clamp d_valid
+    d_selen0 d_selen1 d_selen2 d_selen3 d_selen4 d_selen5 d_selen6 d_selen7 d_selen8
+    d_hold0 d_hold1 d_hold2 d_hold3 d_hold4 d_hold5 d_hold6 d_hold7 d_hold8 i(VDD) i(VDDD)

* The frame bench's steps, so that the time points per slot carry over.
* The run covers the clamp and two frames read after it.
set xtrtol=3
let tstop = t_read + 2 * t_frame + 1u
tran 5n $&tstop 0 10n
let tlast = time[length(time) - 1]
if tlast < tstop - 1n
  echo "error: transient stopped at $&tlast s"
  quit 1
end

* ---- Thresholds ----------------------------------------------------------------
let tup = t_ramp + 5u
let vfinal = -1
let vdddf  = -1
meas tran vfinal find v(VDD) at=$&tup
meas tran vdddf  find v(vddd) at=$&tup
if vfinal < 0 or vdddf < 0
  echo "error: supply measures did not run"
  quit 1
end
let vth  = 0.1 * vfinal
let vmid = 0.5 * vfinal
let vin  = 0.5 * vdddf

* ---- Time points ---------------------------------------------------------------
let tread2 = t_read + 2 * t_frame
let window = (time ge t_read) and (time lt tread2)
let points_per_slot = mean(window) * length(window) / (2 * slots)

* ---- Power-up ------------------------------------------------------------------
* Every output stays low until POR falls. The clamp state then sets every SEL
* and RST to the clamp's end and keeps every HOLD, INJ_EN and MEAS_EN low
* until the first frame read.
let porrel = v(POR) - 0.5 * v(VDD)
let tpor = -1
meas tran tpor when porrel=0 fall=1 from=0.2u
if tpor < 0
  echo "error: the power-up detector never released"
  quit 1
end
let por_vddd = -1
meas tran por_vddd find v(vddd) at=$&tpor
if por_vddd < 0
  echo "error: the VDDD at the release was not measured"
  quit 1
end
let ramp_out = 0
foreach n RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 INJENH MEASENH INJCH0 INJCH1 INJCH2 INJCH3 TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4
  let omax = -99
  meas tran omax max v($n) from=0 to=$&tpor
  if omax = -99
    echo "error: power-up measure of $n did not run"
    quit 1
  end
  if omax > ramp_out
    let ramp_out = omax
  end
end
let a = t_ramp + 2u
let b = t_clamp_end - 0.1u
let clamp_low = 99
foreach n RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
  let omin = 99
  meas tran omin min v($n) from=$&a to=$&b
  if omin = 99
    echo "error: clamp measure of $n did not run"
    quit 1
  end
  if omin < clamp_low
    let clamp_low = omin
  end
end
let b = t_read - 0.1u
let clamp_hold = 0
foreach n HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 INJENH MEASENH
  let omax = -99
  meas tran omax max v($n) from=0 to=$&b
  if omax = -99
    echo "error: clamp measure of $n did not run"
    quit 1
  end
  if omax > clamp_hold
    let clamp_hold = omax
  end
end
let sel_on = -1
meas tran sel_on when v(SEL0)=$&vth rise=1
if sel_on < 0
  echo "error: SEL0 never rose"
  quit 1
end
let sel_on_vddd = -1
meas tran sel_on_vddd find v(vddd) at=$&sel_on
if sel_on_vddd < 0
  echo "error: the VDDD at the first SEL was not measured"
  quit 1
end

* ---- Sequencer order -----------------------------------------------------------
* CLAMP falls at the first read, every SELEN at the clamp's end, and in each
* frame read SELEN[k] and HOLD[k] rise at slot k and fall one and two slots
* later. VALID stays low to the first valid frame. An edge more than 20 ns off
* clears seq_ok, and an edge that never comes stops the deck.
let seq_ok = 1
let t = -1
meas tran t when v(d_clamp)=$&vin fall=1 from=$&t_rstn
if t < 0
  echo "error: CLAMP never fell"
  quit 1
end
if abs(t - t_read) > 20n
  echo "info: CLAMP fell at $&t s"
  let seq_ok = 0
end
let a = t_clamp_end + t_phase
foreach k 0 1 2 3 4 5 6 7 8
  let t = -1
  meas tran t when v(d_selen$k)=$&vin fall=1 from=$&t_rstn
  if t < 0
    echo "error: SELEN$k never left the clamp"
    quit 1
  end
  if abs(t - t_clamp_end) > 20n
    echo "info: SELEN$k left the clamp at $&t s"
    let seq_ok = 0
  end
  foreach f 1 2
    let ts = t_read + ($f - 1) * t_frame + $k * t_slot
    let t = -1
    meas tran t when v(d_selen$k)=$&vin rise=$f from=$&a
    if t < 0
      echo "error: SELEN$k rise $f never came"
      quit 1
    end
    if abs(t - ts) > 20n
      echo "info: SELEN$k rise $f at $&t s"
      let seq_ok = 0
    end
    let t = -1
    meas tran t when v(d_selen$k)=$&vin fall=$f from=$&a
    if t < 0
      echo "error: SELEN$k fall $f never came"
      quit 1
    end
    if abs(t - ts - t_slot) > 20n
      echo "info: SELEN$k fall $f at $&t s"
      let seq_ok = 0
    end
    let t = -1
    meas tran t when v(d_hold$k)=$&vin rise=$f from=$&a
    if t < 0
      echo "error: HOLD$k rise $f never came"
      quit 1
    end
    if abs(t - ts) > 20n
      echo "info: HOLD$k rise $f at $&t s"
      let seq_ok = 0
    end
    let t = -1
    meas tran t when v(d_hold$k)=$&vin fall=$f from=$&a
    if t < 0
      echo "error: HOLD$k fall $f never came"
      quit 1
    end
    if abs(t - ts - 2 * t_slot) > 20n
      echo "info: HOLD$k fall $f at $&t s"
      let seq_ok = 0
    end
  end
end
let b = tstop
if t_valid < tstop
  let b = t_valid
end
let vmax = -99
meas tran vmax max v(d_valid) from=$&t_rstn to=$&b
if vmax = -99
  echo "error: the VALID measure did not run"
  quit 1
end
if vmax > vin
  echo "info: VALID rose before the first valid frame"
  let seq_ok = 0
end

* Clamp state at the switch gates
if clamp_low < 0.9 * vfinal or clamp_hold > 0.3
  echo "info: clamp state not held at the gates"
  let seq_ok = 0
end

* ---- Level shifter delay -------------------------------------------------------
* SELEN of slot 1 of the first frame read, from the 1.2 V input to the VDD
* output, both at half swing
let a = t_read + t_slot - t_phase
let c = t_read + t_slot + t_phase
let ta = -1
let tb = -1
let tc = -1
let td = -1
meas tran ta when v(d_selen1)=$&vin rise=1 from=$&a
meas tran tb when v(SELENH1)=$&vmid rise=1 from=$&a
meas tran tc when v(d_selen1)=$&vin fall=1 from=$&c
meas tran td when v(SELENH1)=$&vmid fall=1 from=$&c
if ta < 0 or tb < 0 or tc < 0 or td < 0
  echo "error: a shifter delay measure did not run"
  quit 1
end
let ls_rise_ns = (tb - ta) * 1e9
let ls_fall_ns = (td - tc) * 1e9
let ta = -1
let tb = -1
let tc = -1
let td = -1
meas tran ta when v(clk)=$&vin rise=1 from=$&a
meas tran tb when v(xnov.clkh)=$&vmid rise=1 from=$&a
meas tran tc when v(clk)=$&vin fall=1 from=$&a
meas tran td when v(xnov.clkh)=$&vmid fall=1 from=$&a
if ta < 0 or tb < 0 or tc < 0 or td < 0
  echo "error: a clock shifter delay measure did not run"
  quit 1
end
let clk_rise_ns = (tb - ta) * 1e9
let clk_fall_ns = (td - tc) * 1e9

* ---- Break-before-make ---------------------------------------------------------
* Both orders in every slot of both frames read, at 10% of VDD on each gate.
* The select enable that rises with a clock edge must find the gating already
* shut. An edge outside its own slot clears seq_ok and leaves the slot out of
* the gap.
let gap = 1
let margin = 1
foreach f 0 1
  foreach k 0 1 2 3 4 5 6 7 8
    let ts = t_read + $f * t_frame + $k * t_slot
    let te = ts + t_slot
    let a = ts + t_phase / 2
    let b = ts + 1.5 * t_phase
    let c = ts - 0.1u
    let ta = -1
    let tb = -1
    let tc = -1
    let td = -1
    meas tran ta when v(RST)=$&vth fall=1 from=$&a
    meas tran tb when v(SEL$k)=$&vth rise=1 from=$&a
    meas tran tc when v(SEL$k)=$&vth fall=1 from=$&b
    meas tran td when v(RST)=$&vth rise=1 from=$&b
    if ta < 0 or tb < 0 or tc < 0 or td < 0
      echo "error: a break-before-make measure of SEL$k did not run"
      quit 1
    end
    let ta2 = -1
    let tb2 = -1
    meas tran ta2 when v(xnov.psx)=$&vmid fall=1 from=$&c
    meas tran tb2 when v(SELENH$k)=$&vmid rise=1 from=$&c
    if ta2 < 0 or tb2 < 0
      echo "error: the race measure of SELENH$k did not run"
      quit 1
    end
    let inslot = (ta le te) and (tb le te) and (tc le te + t_phase) and (td le te + t_phase)
    let inslot = inslot and (ta2 le te) and (tb2 le te)
    if inslot
      if tb - ta < gap
        let gap = tb - ta
      end
      if td - tc < gap
        let gap = td - tc
      end
      if tb2 - ta2 < margin
        let margin = tb2 - ta2
      end
    else
      echo "info: a RST, SEL$k or SELENH$k edge falls outside slot $k of read frame $f"
      let seq_ok = 0
    end
  end
end

* ---- Glitches ------------------------------------------------------------------
* Each SEL off its rail outside its own select phases, from the clamp's end to
* the end of the run, and RST inside every select phase
let sel_glitch = 0
foreach k 0 1 2 3 4 5 6 7 8
  let g = abs(v(SEL$k))
  let s0 = t_read + $k * t_slot + t_phase
  let s1 = s0 + t_frame
  let a = t_clamp_end + 50n
  foreach w 0 1 2
    if $w = 0
      let b = s0 - 10n
    end
    if $w = 1
      let a = s0 + t_phase + 10n
      let b = s1 - 10n
    end
    if $w = 2
      let a = s1 + t_phase + 10n
      let b = tstop - 0.1u
    end
    let gmax = -1
    meas tran gmax max g from=$&a to=$&b
    if gmax < 0
      echo "error: a glitch measure of SEL$k did not run"
      quit 1
    end
    if gmax > sel_glitch
      let sel_glitch = gmax
    end
  end
end
let g = abs(v(RST))
let rst_glitch = 0
foreach f 0 1
  foreach k 0 1 2 3 4 5 6 7 8
    let a = t_read + $f * t_frame + $k * t_slot + t_phase + 0.1u
    let b = a + t_phase - 0.11u
    let gmax = -1
    meas tran gmax max g from=$&a to=$&b
    if gmax < 0
      echo "error: a glitch measure of RST did not run"
      quit 1
    end
    if gmax > rst_glitch
      let rst_glitch = gmax
    end
  end
end

* ---- Power ---------------------------------------------------------------------
let a = t_read + t_frame
let b = a + t_frame
let ivdd  = 1
let ivddd = 1
meas tran ivdd  avg i(VDD)  from=$&a to=$&b
meas tran ivddd avg i(VDDD) from=$&a to=$&b
if ivdd = 1 or ivddd = 1
  echo "error: a supply current measure did not run"
  quit 1
end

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
