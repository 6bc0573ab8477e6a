Kaimir core: amplifier open-loop gain and C_FB DNL, extracted
* ------------------------------------------------------------------------------
*  core.sp  Amplifier gain over the swing, C_FB DNL
* ------------------------------------------------------------------------------

* ---- Supplies ------------------------------------------------------------------
VDD   VDD   0     {vdd}
VBS   VBS   0     {vdd/2}
VHI   HI    0     {vdd}

* ---- Open-loop gain at a held output ---------------------------------------------
* ES closes a DC servo that holds the output at TARG. VAC drives INP, and A_OL
* is the output over the differential input that is left.
.subckt aolfix VDD VBS TARG cl=2p
RB    VBS   VB    50
IBI   0     IB    5u
VAC   INP   VB    dc 0 ac 1
XA    INP   INN   AO  IB  VDD 0 kaimir_amp
CL    AO    0     {cl}
ES    INN   VB    AO  TARG 1
.ends aolfix

VTOP  TTOP  0     {vdd-0.35}
VMID  TMID  0     {(vdd/2-0.05+vdd-0.35)/2}
VBOT  TBOT  0     {vdd/2-0.05}
XAT   VDD   VBS   TTOP aolfix
XAM   VDD   VBS   TMID aolfix
XAB   VDD   VBS   TBOT aolfix
XAG   VDD   VBS   TMID aolfix cl=3p
.nodeset v(xat.ao)={vdd-0.35} v(xam.ao)={(vdd/2-0.05+vdd-0.35)/2} v(xab.ao)={vdd/2-0.05}
.nodeset v(xag.ao)={(vdd/2-0.05+vdd-0.35)/2}
.nodeset v(xat.inn)={vdd/2} v(xam.inn)={vdd/2} v(xab.inn)={vdd/2} v(xag.inn)={vdd/2}

* ---- One bank a bit ----------------------------------------------------------------
* SUM is driven and OUT held, so the current in VO is the feedback capacitance
* alone. Every code is the sum of the fixed part and its bits.
VC0   CS0   0     dc {vdd/2} ac 1
VO0   CO0   0     {vdd/2}
XC0   CS0   CO0   VBS 0  0  0  0  0  VDD 0 kaimir_cfb
VC1   CS1   0     dc {vdd/2} ac 1
VO1   CO1   0     {vdd/2}
XC1   CS1   CO1   VBS HI 0  0  0  0  VDD 0 kaimir_cfb
VC2   CS2   0     dc {vdd/2} ac 1
VO2   CO2   0     {vdd/2}
XC2   CS2   CO2   VBS 0  HI 0  0  0  VDD 0 kaimir_cfb
VC4   CS4   0     dc {vdd/2} ac 1
VO4   CO4   0     {vdd/2}
XC4   CS4   CO4   VBS 0  0  HI 0  0  VDD 0 kaimir_cfb
VC8   CS8   0     dc {vdd/2} ac 1
VO8   CO8   0     {vdd/2}
XC8   CS8   CO8   VBS 0  0  0  HI 0  VDD 0 kaimir_cfb
VC16  CS16  0     dc {vdd/2} ac 1
VO16  CO16  0     {vdd/2}
XC16  CS16  CO16  VBS 0  0  0  0  HI VDD 0 kaimir_cfb

* ---- Reset switch at V_BUS ----------------------------------------------------------
VRS   RSUM  0     {vdd/2}
IRS   0     ROUT  10u
XRT   RSUM  ROUT  HI  VDD 0 kaimir_rst

.control
set num_threads=1

* Switch resistance
op
let ron = (v(rout)-v(rsum))/10u/1e3
echo "rst_ron_kohm = $&ron"

* Gain at 1 Hz
ac lin 1 1 1
let aol_top = db(v(xat.ao)/(v(xat.inp)-v(xat.inn)))
let aol_mid = db(v(xam.ao)/(v(xam.inp)-v(xam.inn)))
let aol_bot = db(v(xab.ao)/(v(xab.inp)-v(xab.inn)))
let aol_swing = aol_top
if aol_bot < aol_swing
  let aol_swing = aol_bot
end
echo "aol_top_db = $&aol_top"
echo "aol_mid_db = $&aol_mid"
echo "aol_bottom_db = $&aol_bot"
echo "aol_swing_db = $&aol_swing"

* Unity-gain frequency into 3 pF
ac dec 40 100k 1g
let again = mag(v(xag.ao)/(v(xag.inp)-v(xag.inn)))
let gbw = -1
meas ac gbw when again=1 fall=1
if gbw < 0
  echo "error: no unity-gain crossing"
  quit 1
end
let gbw_mhz = gbw/1e6
echo "gbw_mhz = $&gbw_mhz"

* Bank at 10 kHz
ac lin 1 10k 10k
if length(frequency) <> 1
  echo "error: the bank's AC point did not run"
  quit 1
end
let cbit = vector(6)
let cbit[0] = imag(i(vo0))/(2*pi*10k)
let cbit[1] = imag(i(vo1))/(2*pi*10k)-cbit[0]
let cbit[2] = imag(i(vo2))/(2*pi*10k)-cbit[0]
let cbit[3] = imag(i(vo4))/(2*pi*10k)-cbit[0]
let cbit[4] = imag(i(vo8))/(2*pi*10k)-cbit[0]
let cbit[5] = imag(i(vo16))/(2*pi*10k)-cbit[0]

* Every code from its bits
let cfb = vector(32)
let k = 0
while k < 32
  let cfb[k] = cbit[0]
  let rest = k
  let b = 1
  while b < 6
    if rest % 2 = 1
      let cfb[k] = cfb[k]+cbit[b]
    end
    let rest = floor(rest/2)
    let b = b+1
  end
  let k = k+1
end

* DNL against the mean step
* A step that is not positive reads at least 1 LSB, so it fails the row
* even when the mean step itself has the wrong sign.
let lsb = (cfb[31]-cfb[0])/31
let dnl = 0
let k = 0
while k < 31
  let st = cfb[k+1]-cfb[k]
  let dev = abs(st/lsb-1)
  if st <= 0
    echo "error: C_FB step from code $&k is not positive"
    let dev = 1+abs(st/lsb)
  end
  if dev > dnl
    let dnl = dev
  end
  let k = k+1
end
let c0 = cfb[0]*1e12
let c16 = cfb[16]*1e12
let c31 = cfb[31]*1e12
echo "cfb_code0_pf = $&c0"
echo "cfb_code16_pf = $&c16"
echo "cfb_code31_pf = $&c31"
echo "cfb_dnl_lsb = $&dnl"
.endc
.end
