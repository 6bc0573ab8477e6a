Kaimir bias cell: VPIX accuracy, VTC, amplifier current, VPIX loop margin
* ------------------------------------------------------------------------------
*  bias.sp  Bias cell DC levels, power and VPIX loop
* ------------------------------------------------------------------------------

* ---- Supplies and inputs -------------------------------------------------------
VDD   VDD   0     {vdd}
VDDL  VDDL  0     {vdd}
VBS   VBUSS 0     {vdd/2}
RBUS  VBUSS VBUS  50
IBS   VDD   IBIAS 5u
RBS   VDD   IBIAS 10meg

* ---- Device under test ---------------------------------------------------------
* The VPIX regulator's feedback input is reached through the loop probe below
XB    IBIAS VBUS VPIX FB VTC VCN IBAMP IBINJ VDD 0 kaimir_bias

* Amplifier and injector input diodes
VIA   IBAMP IBAMPL 0
XLA   IBAMPL IBAMPL 0 0 sg13_hv_nmos w=10u l=2u
VII   IBINJ IBINJL 0
XLI   IBINJL IBINJL 0 0 sg13_hv_nmos w=30u l=10u ng=10

* Pixel load on VPIX, test pixel into VTC
ILD   VPIX  0     0
XCPX  VPIX  0     cparasitic c=0.5p
ITC   VDDL  VTC   60n

* Pixel-size PMOS diode on an exact 2 nA
IREF  VDDL  VR    2n
XMR   VBUS  VBUS  VR VR sg13_hv_pmos w=5u l=10u

* ---- VPIX loop probe -----------------------------------------------------------
* Middlebrook's double injection at FB in the closed loop. VINJ carries the
* voltage injection and IINJ the current injection, one at a time.
VINJ  FB    VPIX  dc 0 ac 1
IINJ  0     FB    dc 0 ac 0

.control
set num_threads=1

* Levels at no load and 60 nA into VTC
op
let power = -i(vdd) * v(vdd) * 1e3
let vtcv  = v(vtc)
let vcnv  = v(vcn)
let iamp  = i(via) * 1e6
let iinj  = i(vii) * 1e9
let err   = (v(vpix) - v(vr)) * 1e3
set power = "$&power"
set vtcv  = "$&vtcv"
set vcnv  = "$&vcnv"
set iamp  = "$&iamp"
set iinj  = "$&iinj"
set err0  = "$&err"
alter ITC dc = 0
op
let vtc0 = v(vtc)
set vtc0 = "$&vtc0"

* Full pixel load
alter ILD dc = 2u
op
let err2 = (v(vpix) - v(vr)) * 1e3
let err0 = $err0
let errw = err0
if abs(err2) > abs(err0)
  let errw = err2
end
set errw = "$&errw"
set err2 = "$&err2"

* ---- VPIX loop gain ------------------------------------------------------------
* Four sweeps: voltage then current injection, at 2 uA and then at no load.
* The return ratios combine as T = (Tv Ti - 1) / (Tv + Ti + 2).
ac dec 40 10 1g
let tv2 = -v(vpix)/v(fb)
set sweep2 = "$curplot"
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
let ti2 = i(vinj)/(1-i(vinj))
let tv2 = {$sweep2}.tv2
let t2  = (tv2*ti2-1)/(tv2+ti2+2)
let db2 = db(t2)
let ph2 = 180 / pi * cph(t2)
set sweep4 = "$curplot"

alter ILD dc = 0
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 1g
let tv0 = -v(vpix)/v(fb)
set sweep0 = "$curplot"
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
let ti0 = i(vinj)/(1-i(vinj))
let tv0 = {$sweep0}.tv0
let t0  = (tv0*ti0-1)/(tv0+ti0+2)
let db0 = db(t0)
let ph0 = 180 / pi * cph(t0)
let db2 = {$sweep4}.db2
let ph2 = {$sweep4}.ph2

* Crossover and phase margin
let fc0 = -1
let fc2 = -1
meas ac fc0 when db0 = 0 fall=1
meas ac fc2 when db2 = 0 fall=1
if fc0 < 0 or fc2 < 0
  echo "error: no VPIX loop crossover"
  quit 1
end
meas ac pc0 find ph0 at=fc0
meas ac pc2 find ph2 at=fc2
let pm0 = 180 + pc0
let pm2 = 180 + pc2
let pm  = pm0
if pm2 < pm
  let pm = pm2
end

* Gain margin
* Taken as the largest loop gain wherever the phase lags by 180 degrees or
* more, so a return to 0 dB there counts as well as the first crossing.
let lag0 = ph0 le -180
let lag2 = ph2 le -180
if vecmax(lag0) < 1 or vecmax(lag2) < 1
  echo "error: VPIX loop phase never reaches -180 deg"
  quit 1
end
let gm0 = -vecmax(db0 * lag0 - 1000 * (1 - lag0))
let gm2 = -vecmax(db2 * lag2 - 1000 * (1 - lag2))
let gm  = gm0
if gm2 < gm
  let gm = gm2
end

let a0 = db0[0]
let a2 = db2[0]

echo "vpix_err_mv = $errw"
echo "vtc_v = $vtcv"
echo "vcn_v = $vcnv"
echo "ibamp_ua = $iamp"
echo "vpix_pm_deg = $&pm"
echo "vpix_gm_db = $&gm"
echo "power_mw = $power"
echo "info: iinj $iinj err0 $err0 err2 $err2 vtc0 $vtc0"
echo "info: a0 $&a0 a2 $&a2 fc0 $&fc0 fc2 $&fc2 pm0 $&pm0 pm2 $&pm2 gm0 $&gm0 gm2 $&gm2"
.endc
.end
