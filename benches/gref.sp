Kaimir gate references: GREF accuracy and follower loop margins
* ------------------------------------------------------------------------------
*  gref.sp  Gate-reference follower loops and GREF level
* ------------------------------------------------------------------------------

* ---- Supplies and bias ---------------------------------------------------------
VDD    vdd    0      {vdd}
VDDL   vddl   0      {vdd}
VBSRC  vbsrc  0      {vdd/2}
RBUS   vbsrc  vbus   50
IBIAS  vdd    ibias  5u
RIBIAS vdd    ibias  10meg
XBIAS  ibias  vbus   vpix vpix vtc vcn ibamp ibinj vdd 0 kaimir_bias
XWVB   vbus   0      cparasitic c=0.5p
XWVP   vpix   0      cparasitic c=0.5p

* ---- Device under test ---------------------------------------------------------
* Both feedback inputs are reached through the loop probes below
XGREF  ibias  vtc    0      gref greft fbg fbt vdd 0 kaimir_gref
XWGR   gref   0      cparasitic c=0.3p

* ---- Clamp state ---------------------------------------------------------------
* SEL high and HOLD low, with RST closed so that BUS sits at V_BUS
VSEL   sels   0      {vdd}
RSEL   sels   sel    50
VHOLD  holds  0      0
RHOLD  holds  hold   50

* ---- Imaging pixels on GREF, test pixel on GREFT -------------------------------
* Detectors at 2 nA on pixels 0 to 3 and 8, 50 nA on pixels 4 to 7
ID0    in0    0      2n
ID1    in1    0      2n
ID2    in2    0      2n
ID3    in3    0      2n
ID4    in4    0      50n
ID5    in5    0      50n
ID6    in6    0      50n
ID7    in7    0      50n
ID8    in8    0      2n
RSH0   in0    0      100meg
RSH1   in1    0      100meg
RSH2   in2    0      100meg
RSH3   in3    0      100meg
RSH4   in4    0      100meg
RSH5   in5    0      100meg
RSH6   in6    0      100meg
RSH7   in7    0      100meg
RSH8   in8    0      100meg
XCD0   in0    0      cparasitic c=1p
XCD1   in1    0      cparasitic c=1p
XCD2   in2    0      cparasitic c=1p
XCD3   in3    0      cparasitic c=1p
XCD4   in4    0      cparasitic c=1p
XCD5   in5    0      cparasitic c=1p
XCD6   in6    0      cparasitic c=1p
XCD7   in7    0      cparasitic c=1p
XCD8   in8    0      cparasitic c=1p

XPIX0  in0    0      vpix vbus vbus sel hold gref  vcn 0 kaimir_pixel
XPIX1  in1    0      vpix vbus vbus sel hold gref  vcn 0 kaimir_pixel
XPIX2  in2    0      vpix vbus vbus sel hold gref  vcn 0 kaimir_pixel
XPIX3  in3    0      vpix vbus vbus sel hold gref  vcn 0 kaimir_pixel
XPIX4  in4    0      vpix vbus vbus sel hold gref  vcn 0 kaimir_pixel
XPIX5  in5    0      vpix vbus vbus sel hold gref  vcn 0 kaimir_pixel
XPIX6  in6    0      vpix vbus vbus sel hold gref  vcn 0 kaimir_pixel
XPIX7  in7    0      vpix vbus vbus sel hold gref  vcn 0 kaimir_pixel
XPIX8  in8    vtc    vpix vbus vbus sel hold greft vpix 0 kaimir_pixel

* ---- Pixel-size M_N1 replicas on an exact 2 nA ---------------------------------
IRG    vddl   rg     2n
XMRG   rg     rg     0   0 sg13_hv_nmos w=10u l=10u ng=2
IRT    vddl   rt     2n
XMRT   rt     rt     vtc 0 sg13_hv_nmos w=10u l=10u ng=2

* ---- Loop probes ---------------------------------------------------------------
* Middlebrook's double injection at FBG and FBT in the closed loop. Each VINJ
* carries a voltage injection and each IINJ a current injection, one at a time.
VINJG  fbg    gref   dc 0 ac 1
IINJG  0      fbg    dc 0 ac 0
VINJT  fbt    greft  dc 0 ac 0
IINJT  0      fbt    dc 0 ac 0

.control
set num_threads=1

* ---- GREF level ----------------------------------------------------------------
op
let errg = (v(gref)  - v(rg)) * 1e3
let errt = (v(greft) - v(rt)) * 1e3
let errw = errg
if abs(errt) > abs(errg)
  let errw = errt
end
let lvg = v(gref)
let lvt = v(greft)
let reg = (v(xgref.rg) - v(rg)) * 1e3
let ret = (v(xgref.rt) - v(rt)) * 1e3
let flg = (v(gref)  - v(xgref.rg)) * 1e3
let flt = (v(greft) - v(xgref.rt)) * 1e3
set reg  = "$&reg"
set ret  = "$&ret"
set flg  = "$&flg"
set flt  = "$&flt"
set errg = "$&errg"
set errt = "$&errt"
set errw = "$&errw"
set lvg  = "$&lvg"
set lvt  = "$&lvt"

* ---- GREF loop gain ------------------------------------------------------------
* Voltage then current injection. The return ratios combine as
* T = (Tv Ti - 1) / (Tv + Ti + 2). The sweeps run to 10 GHz because the phase
* reaches -180 degrees only near 1 GHz, about 40 dB below unity gain.
ac dec 40 10 10g
let tvg = -v(gref)/v(fbg)
set sweepg = "$curplot"
alter @vinjg[acmag] = 0
alter @iinjg[acmag] = 1
ac dec 40 10 10g
let tig = i(vinjg)/(1-i(vinjg))
let tvg = {$sweepg}.tvg
let tg  = (tvg*tig-1)/(tvg+tig+2)
let dbg = db(tg)
let phg = 180 / pi * cph(tg)
set sweepgi = "$curplot"

* ---- GREFT loop gain -----------------------------------------------------------
alter @iinjg[acmag] = 0
alter @vinjt[acmag] = 1
ac dec 40 10 10g
let tvt = -v(greft)/v(fbt)
set sweept = "$curplot"
alter @vinjt[acmag] = 0
alter @iinjt[acmag] = 1
ac dec 40 10 10g
let tit = i(vinjt)/(1-i(vinjt))
let tvt = {$sweept}.tvt
let tt  = (tvt*tit-1)/(tvt+tit+2)
let dbt = db(tt)
let pht = 180 / pi * cph(tt)
let dbg = {$sweepgi}.dbg
let phg = {$sweepgi}.phg

* ---- Crossover and phase margin ------------------------------------------------
let fcg = -1
let fct = -1
meas ac fcg when dbg = 0 fall=1
meas ac fct when dbt = 0 fall=1
if fcg < 0 or fct < 0
  echo "error: no follower loop crossover"
  quit 1
end
let pcg = 1e3
let pct = 1e3
meas ac pcg find phg at=fcg
meas ac pct find pht at=fct
if pcg = 1e3 or pct = 1e3
  echo "error: no follower phase at crossover"
  quit 1
end
let pmg = 180 + pcg
let pmt = 180 + pct
let pm  = pmg
if pmt < pm
  let pm = pmt
end

* ---- Gain margin ---------------------------------------------------------------
* Taken as the largest loop gain wherever the phase lags by 180 degrees or
* more, so a return to 0 dB there counts as well as the first crossing.
let lagg = phg le -180
let lagt = pht le -180
if vecmax(lagg) < 1 or vecmax(lagt) < 1
  echo "error: follower loop phase never reaches -180 deg"
  quit 1
end
let gmg = -vecmax(dbg * lagg - 1000 * (1 - lagg))
let gmt = -vecmax(dbt * lagt - 1000 * (1 - lagt))
let gm  = gmg
if gmt < gm
  let gm = gmt
end

let ag = dbg[0]
let at = dbt[0]

echo "gref_err_mv = $errw"
echo "gref_pm_deg = $&pm"
echo "gref_gm_db = $&gm"
echo "info: gref $lvg V greft $lvt V errg $errg errt $errt mV"
echo "info: replica errg $reg errt $ret mV, follower errg $flg errt $flt mV"
echo "info: ag $&ag at $&at fcg $&fcg fct $&fct pmg $&pmg pmt $&pmt gmg $&gmg gmt $&gmt"
.endc
.end
