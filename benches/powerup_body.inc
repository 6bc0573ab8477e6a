* ------------------------------------------------------------------------------
*  powerup_body.inc  Drivers through one supply ramp, sequencer in reset
* ------------------------------------------------------------------------------
.include $ROOT/benches/timing.inc

* ---- Supplies ------------------------------------------------------------------
* Both supplies ramp from 0 V together over {ramp}. d_cosim cannot restart the
* sequencer for a second transient in one deck, so each ramp has a deck.
.csparam ramp_s = {ramp}
VDD   VDD   0     PWL(0 0 {ramp} {vdd})
VDDD  vddd  0     PWL(0 0 {ramp} {vddd})
VBS   VBUSS 0     PWL(0 0 {ramp} {vdd/2})
RBUS  VBUSS VBUS  50

* ---- Logic inputs --------------------------------------------------------------
* RST_N is held low for the whole run, so the sequencer stays in reset while the
* clock runs through the ramp.
VCK   CKS   0     PULSE(0 1.2 0 2n 2n {t_phase - 2n} {t_slot})
RCK   CKS   clk   50
VRS   RSS   0     0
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

let tr = ramp_s
let tstop = tr + 8u
tran 5n $&tstop 0 20n
let tlast = time[length(time) - 1]
if tlast < tstop - 1n
  echo "error: transient stopped at $&tlast s"
  quit 1
end

* Release of the power-up detector
* The last fall of POR through VDD/2 must come before the end of the run, and
* POR must be low at the end.
let porrel = v(POR) - 0.5 * v(VDD)
let tpor = -1
meas tran tpor when porrel=0 fall=last
if tpor < 0
  echo "error: power-up detector never releases"
  quit 1
end
let tend = tstop - 10n
let porafter = 99
let vpor = -1
let vddd_por = -1
meas tran porafter find v(POR) at=$&tend
meas tran vpor find v(VDD) at=$&tpor
meas tran vddd_por find v(vddd) at=$&tpor
if porafter = 99 or vpor < 0 or vddd_por < 0
  echo "error: a release measure did not run"
  quit 1
end

* Every output until the release
let out = 0
foreach n CLAMPH SELENH0 SELENH1 SELENH2 SELENH3 SELENH4 SELENH5 SELENH6 SELENH7 SELENH8 HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 INJENH MEASENH INJCH0 INJCH1 INJCH2 INJCH3 TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
  let omax = -99
  meas tran omax max v($n) from=0 to=$&tpor
  if omax = -99
    echo "error: the measure of $n before the release did not run"
    quit 1
  end
  if omax > out
    let out = omax
  end
end

* Only the clamp state after the release
* HOLD, the test-mode outputs and the trim bits stay low from the release to
* the end of the run, past the end of the ramp.
foreach n HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 INJENH MEASENH INJCH0 INJCH1 INJCH2 INJCH3 TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4
  let omax = -99
  meas tran omax max v($n) from=$&tpor to=$&tend
  if omax = -99
    echo "error: the measure of $n after the release did not run"
    quit 1
  end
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
  let omin = 99
  meas tran omin min v($n) from=$&settled to=$&tend
  if omin = 99
    echo "error: the clamp measure of $n did not run"
    quit 1
  end
  if omin < low
    let low = omin
  end
end
let vf = v(VDD)[length(time) - 1]
let low = low / vf

echo "info: release at $&vpor V (VDDD $&vddd_por V) outputs $&out V POR at the end $&porafter V SEL and RST $&low of VDD"
if low < 0.9 or porafter > 0.1 * vf
  echo "error: clamp state not reached"
  quit 1
end

let ramp_hold_v = out
let por_vddd_v  = vddd_por
echo "ramp_hold_v = $&ramp_hold_v"
echo "por_vddd_v = $&por_vddd_v"
rusage time
.endc
