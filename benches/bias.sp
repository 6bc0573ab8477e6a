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
XB    IBIAS VBUS VPIX VPIX VTC IBAMP IBINJ VDD 0 kaimir_bias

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

* ---- VPIX loop gain ------------------------------------------------------------
* Middlebrook double injection between a copy of the regulator's output and
* its feedback input, one copy for each injection and load, on the tail bias of
* the cell. Each copy has its own 8 nA reference current, because REF is a high
* impedance that the tail couples into, and a shared one would join the loops.
.subckt vpixloop VBUS NB VDD va=0 ia=0 iload=0
IRF   VDD   REF   8n
XRG   REF   VBUS  FB    OUT   NB VDD 0 kaimir_bias_vpix
VINJ  FB    OUT   dc 0 ac {va}
IINJ  0     FB    dc 0 ac {ia}
ILD   OUT   0     {iload}
XCW   OUT   0     cparasitic c=0.5p
.ends vpixloop

XL0V  VBUS    IBIAS VDDL vpixloop va=1 ia=0 iload=0
XL0I  VBUS    IBIAS VDDL vpixloop va=0 ia=1 iload=0
XL2V  VBUS    IBIAS VDDL vpixloop va=1 ia=0 iload=2u
XL2I  VBUS    IBIAS VDDL vpixloop va=0 ia=1 iload=2u

.control
set num_threads=1

* Levels at no load and 60 nA into VTC
op
let power = -i(vdd) * v(vdd) * 1e3
let vtcv  = v(vtc)
let iamp  = i(via) * 1e6
let iinj  = i(vii) * 1e9
let err   = (v(vpix) - v(vr)) * 1e3
set power = "$&power"
set vtcv  = "$&vtcv"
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

* Loop gain at no load and at 2 uA
ac dec 20 10 1g
let tv0 = -v(xl0v.out)/v(xl0v.fb)
let ti0 = i(v.xl0i.vinj)/(1-i(v.xl0i.vinj))
let t0  = (tv0*ti0-1)/(tv0+ti0+2)
let tv2 = -v(xl2v.out)/v(xl2v.fb)
let ti2 = i(v.xl2i.vinj)/(1-i(v.xl2i.vinj))
let t2  = (tv2*ti2-1)/(tv2+ti2+2)
let db0 = db(t0)
let db2 = db(t2)
let ph0 = 180 / pi * cph(t0)
let ph2 = 180 / pi * cph(t2)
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
let a0 = db0[0]

echo "vpix_err_mv = $errw"
echo "vtc_v = $vtcv"
echo "ibamp_ua = $iamp"
echo "vpix_pm_deg = $&pm"
echo "power_mw = $power"
echo "info: iinj $iinj err0 $err0 err2 $err2 vtc0 $vtc0 a0 $&a0 fc0 $&fc0 fc2 $&fc2 pm0 $&pm0 pm2 $&pm2"
.endc
.end
