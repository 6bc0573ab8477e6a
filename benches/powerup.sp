Kaimir drivers: shifter outputs and switch gates held low through the supply ramp
* ------------------------------------------------------------------------------
*  powerup.sp  Driver outputs during the supply ramp
* ------------------------------------------------------------------------------

* ---- Supplies ------------------------------------------------------------------
* Both supplies ramp from 0 V together. The ramp time is set in the control
* section, one run each for 1, 5 and 50 us.
.csparam vddc  = {vdd}
.csparam vdddc = {vddd}
VDD   VDD   0     PWL(0 0 5u {vdd})
VDDD  vddd  0     PWL(0 0 5u {vddd})
VBS   VBUSS 0     PWL(0 0 5u {vdd/2})
RBUS  VBUSS VBUS  50

* ---- Logic inputs --------------------------------------------------------------
* Every input is high from the start, which is the clamp state for CLAMP and
* the select enables and the worst case for every other shifter. The clock
* runs through the ramp.
VCK   CKS   0     PULSE(0 1.2 0 2n 2n 998n 2u)
RCK   CKS   clk   50
VHI   HIS   0     1.2
RHI   HIS   hi    50

* ---- Sequencer's output buffers on VDDD ----------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
XBCL  d_clamp  hi vddd 0 sg13g2_buf_1
XBS0  d_selen0 hi vddd 0 sg13g2_buf_1
XBS1  d_selen1 hi vddd 0 sg13g2_buf_1
XBS2  d_selen2 hi vddd 0 sg13g2_buf_1
XBS3  d_selen3 hi vddd 0 sg13g2_buf_1
XBS4  d_selen4 hi vddd 0 sg13g2_buf_1
XBS5  d_selen5 hi vddd 0 sg13g2_buf_1
XBS6  d_selen6 hi vddd 0 sg13g2_buf_1
XBS7  d_selen7 hi vddd 0 sg13g2_buf_1
XBS8  d_selen8 hi vddd 0 sg13g2_buf_1
XBH0  d_hold0  hi vddd 0 sg13g2_buf_1
XBH1  d_hold1  hi vddd 0 sg13g2_buf_1
XBH2  d_hold2  hi vddd 0 sg13g2_buf_1
XBH3  d_hold3  hi vddd 0 sg13g2_buf_1
XBH4  d_hold4  hi vddd 0 sg13g2_buf_1
XBH5  d_hold5  hi vddd 0 sg13g2_buf_1
XBH6  d_hold6  hi vddd 0 sg13g2_buf_1
XBH7  d_hold7  hi vddd 0 sg13g2_buf_1
XBH8  d_hold8  hi vddd 0 sg13g2_buf_1
XBIE  d_injen  hi vddd 0 sg13g2_buf_1
XBME  d_measen hi vddd 0 sg13g2_buf_1
XBC0  d_injcode0 hi vddd 0 sg13g2_buf_1
XBC1  d_injcode1 hi vddd 0 sg13g2_buf_1
XBC2  d_injcode2 hi vddd 0 sg13g2_buf_1
XBC3  d_injcode3 hi vddd 0 sg13g2_buf_1
XBT0  d_trim0  hi vddd 0 sg13g2_buf_1
XBT1  d_trim1  hi vddd 0 sg13g2_buf_1
XBT2  d_trim2  hi vddd 0 sg13g2_buf_1
XBT3  d_trim3  hi vddd 0 sg13g2_buf_1
XBT4  d_trim4  hi vddd 0 sg13g2_buf_1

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
* Reset switch and each pixel's select pair, with the channel's estimated wires
XRST  VBUS  VBUS  RST VDD 0 kaimir_rst
XWR   RST   0     cparasitic c=30f
XWB   VBUS  0     cparasitic c=0.5p
XSH0  VBUS  SEL0  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL0  VBUS  SEL0  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XWS0  SEL0  0     cparasitic c=40f
XSH1  VBUS  SEL1  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL1  VBUS  SEL1  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XWS1  SEL1  0     cparasitic c=40f
XSH2  VBUS  SEL2  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL2  VBUS  SEL2  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XWS2  SEL2  0     cparasitic c=40f
XSH3  VBUS  SEL3  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL3  VBUS  SEL3  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XWS3  SEL3  0     cparasitic c=40f
XSH4  VBUS  SEL4  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL4  VBUS  SEL4  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XWS4  SEL4  0     cparasitic c=40f
XSH5  VBUS  SEL5  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL5  VBUS  SEL5  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XWS5  SEL5  0     cparasitic c=40f
XSH6  VBUS  SEL6  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL6  VBUS  SEL6  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XWS6  SEL6  0     cparasitic c=40f
XSH7  VBUS  SEL7  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL7  VBUS  SEL7  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XWS7  SEL7  0     cparasitic c=40f
XSH8  VBUS  SEL8  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XSL8  VBUS  SEL8  VBUS 0   sg13_hv_nmos w=8u   l=0.45u ng=2
XWS8  SEL8  0     cparasitic c=40f

.control
set num_threads=1
save VDD vddd POR RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 CLAMPH
+    SELENH0 SELENH1 SELENH2 SELENH3 SELENH4 SELENH5 SELENH6 SELENH7 SELENH8
+    HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8
+    INJENH MEASENH INJCH0 INJCH1 INJCH2 INJCH3 TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4

let hold_out = 0
foreach ramp 1u 5u 50u
  let tr   = $ramp
  let vf   = vddc
  let vdf  = vdddc
  let vbf  = vddc / 2
  alter @VDD[pwl]  = [ 0 0 $&tr $&vf ]
  alter @VDDD[pwl] = [ 0 0 $&tr $&vdf ]
  alter @VBS[pwl]  = [ 0 0 $&tr $&vbf ]
  let tstop = tr + 8u
  tran 5n $&tstop 0 20n
  let tlast = time[length(time) - 1]
  if tlast < tstop - 1n
    echo "error: transient stopped at $&tlast s in the $ramp ramp"
    quit 1
  end

* Release of the power-up detector
* The last fall of POR through VDD/2 must come before the end of the run, and
* POR must be low at the end.
  let porrel = v(POR) - 0.5 * v(VDD)
  let tpor = -1
  meas tran tpor when porrel=0 fall=last
  if tpor < 0
    echo "error: power-up detector never releases at a $ramp ramp"
    quit 1
  end
  let tend = tstop - 10n
  let porafter = 99
  meas tran porafter find v(POR) at=$&tend
  meas tran vpor find v(VDD) at=$&tpor
  meas tran vddd_por find v(vddd) at=$&tpor

* Every output until the release
  let out = 0
  foreach n CLAMPH SELENH0 SELENH1 SELENH2 SELENH3 SELENH4 SELENH5 SELENH6 SELENH7 SELENH8 HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 INJENH MEASENH INJCH0 INJCH1 INJCH2 INJCH3 TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
    let omax = 99
    meas tran omax max v($n) from=0 to=$&tpor
    if omax > out
      let out = omax
    end
  end

* Clamp state after the release
* Every SEL and RST must be set once the ramp is over, so the hold is not a
* dead shifter.
  let settled = tr + 6u
  let low = 99
  foreach n RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
    let omin = -1
    meas tran omin min v($n) from=$&settled to=$&tend
    if omin < low
      let low = omin
    end
  end
  let low = low / vf

  echo "info: ramp $ramp release at $&vpor V (VDDD $&vddd_por V) outputs $&out V POR at the end $&porafter V SEL and RST $&low of VDD"
  if low < 0.9 or porafter > 0.1 * vf
    echo "error: clamp state not reached after the $ramp ramp"
    quit 1
  end
  if out > hold_out
    let hold_out = out
  end
end

echo "ramp_hold_v = $&hold_out"
rusage time
.endc

.end
