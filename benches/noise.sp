Kaimir channel: input-referred noise estimate at 10 nA
* ------------------------------------------------------------------------------
*  noise.sp  Input-referred noise from .noise and reset kT/C
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this figure is an estimate. Each configuration of the frame
* gets its own .noise, and the sampled and frozen charges are added as terms.

* ---- Supplies ----------------------------------------------------------------
VDD    vdd    0      {vdd}
VBS    vbsrc  0      dc {vdd/2} ac 0
VHI    hi     0      {vdd}
VPX    vpix   0      {vdd/2+0.5}
* Cascode gate at the bias cell's VCN, 0.82 to 0.95 V over the corners (bias bench)
VCN    vcn    0      0.9

* Gate reference near its 2 nA level, so that the open clamp switches leak
* nothing from G
VGR    vgr    0      0.4
BTK    tk     0      V = temper + 273.15

* ---- Readout during select ---------------------------------------------------
* The pixel is selected and held, at trim code 16 with the reset switch open.
RB     vbsrc  vbus   50
IBA    0      iba    5u
XA     vbus   sum    out iba vdd 0 kaimir_amp
XF     sum    out    vbus 0 0 0 0 hi vdd 0 kaimir_cfb
XR     sum    out    0 vdd 0 kaimir_rst
XBUS   sum    0      cparasitic c=5p
XLOAD  out    0      cparasitic c=2p
XPIX   in     0      vpix sum vbus hi hi vgr vcn 0 kaimir_pixel
IDET   in     0      10n
RSH    in     0      100meg
XCDET  in     0      cparasitic c=1p

* The held gate P and the virtual ground have no DC path of their own. The
* inductors (noiseless) give them one: P takes the gate voltage that the
* integrating pixel below settles to at 10 nA, and the pixel's 10 nA reaches
* SUM from OUT. Both resonate below 100 Hz, under every band used here.
LDC    out    sum    1e14
LHOLD  xpix.p xint.h 1e14

* ---- Reset loop --------------------------------------------------------------
RBR    vbsrc  rvbus  50
IBR    0      ibr    5u
XAR    rvbus  rsum   rout ibr vdd 0 kaimir_amp
XFR    rsum   rout   rvbus 0 0 0 0 hi vdd 0 kaimir_cfb
XRR    rsum   rout   hi vdd 0 kaimir_rst
XBUSR  rsum   0      cparasitic c=5p
XLOADR rout   0      cparasitic c=2p

* ---- Integrating pixel -------------------------------------------------------
* Select open and S_P closed. LINT shorts C_INT for DC only, so the mirror
* finds its 10 nA point while H and L float above about 11 Hz.
VBI    ibus   0      {vdd/2}
XINT   iin    0      vpix ibus ibus 0 0 vgr vcn 0 kaimir_pixel
IDI    iin    0      10n
RSI    iin    0      100meg
XCDI   iin    0      cparasitic c=1p
LINT   xint.h xint.l 1e14

* ---- Capacitance probes ------------------------------------------------------
* C_FB at code 16, with OUT held
VCFS   cfbs   0      dc {vdd/2} ac 1
VCFO   cfbo   0      {vdd/2}
XCFB   cfbs   cfbo   vbsrc 0 0 0 0 hi vdd 0 kaimir_cfb

* C_INT from H to L, mirror off
VCIH   xci.h  0      dc {vdd/2} ac 1
VCIL   xci.l  0      {vdd/2}
VCIP   civp   0      {vdd/2}
XCI    0      0      civp ibus ibus 0 0 vgr vcn 0 kaimir_pixel

* Bus side of SUM, with OUT held and the reset switch open
IBC    0      ibc    5u
VCBS   cbs    0      dc {vdd/2} ac 1
VCBO   cbo    0      {vdd/2}
XAC    vbsrc  cbs    cbo ibc vdd 0 kaimir_amp
XFC    cbs    cbo    vbsrc 0 0 0 0 hi vdd 0 kaimir_cfb
XRC    cbs    cbo    0 vdd 0 kaimir_rst
XBUSC  cbs    0      cparasitic c=5p

.control
set num_threads=1
* KLU returns wrong .noise spectra here, so Sparse is forced
option sparse

* ---- Constants ---------------------------------------------------------------
* f_band is 1/(2 pi x 1 us). Noise slower than that is common to the reset
* level and the sample 1 us later, so the amplifier terms start there.
let boltzmann = 1.380649e-23
let electron  = 1.602176634e-19
let f_band    = 159.155k
let t_sample  = 1u
let t_int     = 20u

* Each step counts itself only when its own check holds, so a step that
* errors out or leaves a vector undefined can never reach the figures.
set passed = 0

* ---- Operating point ---------------------------------------------------------
op
let kelvin   = v(tk)
let err_out  = abs(v(out) - v(vbus))
let err_rst  = abs(v(rout) - v(rvbus))
let vdet     = abs(v(in))
let vdet_int = abs(v(iin))
let op_ok = (err_out lt 0.05) * (err_rst lt 0.05) * (vdet lt 0.02)
let op_ok = op_ok * (vdet_int lt 0.02) * (kelvin gt 200) * (kelvin lt 400)
if op_ok = 1
  set kelvin = "$&kelvin"
  let passed = $passed + 1
  set passed = "$&passed"
else
  echo "error: operating point off"
end

* ---- Capacitances ------------------------------------------------------------
ac lin 1 10k 10k
let c_fb  = abs(imag(i(vcfo))) / (2*pi*10k)
let c_int = abs(imag(i(vcil))) / (2*pi*10k)
let c_bus = abs(imag(i(vcbs))) / (2*pi*10k) - c_fb
let c_ok = (c_fb gt 0.5p) * (c_fb lt 2p) * (c_int gt 1p) * (c_int lt 3p)
let c_ok = c_ok * (c_bus gt 3p) * (c_bus lt 8p)
if c_ok = 1
  set c_fb  = "$&c_fb"
  set c_int = "$&c_int"
  set c_bus = "$&c_bus"
  let passed = $passed + 1
  set passed = "$&passed"
else
  echo "error: capacitance probe out of range"
end

* ---- Readout noise -----------------------------------------------------------
* The selected pixel's noise is a current into the virtual ground, so it is
* weighted by the 1 us window (4 sin^2, averaged to 2 where the grid is too
* coarse). The rest is taken from f_band to 1 GHz. The detector shunt is the
* detector's own noise and is left out.
noise v(out) vbs dec 50 1k 1g 1
setplot previous
let f  = frequency
let n  = length(f)
let df = f[1,n-1] - f[0,n-2]
let p1 = onoise_n.xpix.xmn1.nsg13_hv_nmos
let p2 = onoise_n.xpix.xmn2.nsg13_hv_nmos
let p3 = onoise_n.xpix.xmp1.nsg13_hv_pmos
let p4 = onoise_n.xpix.xmp2.nsg13_hv_pmos
let p5 = onoise_n.xpix.xsp.nsg13_hv_pmos
let p6 = onoise_n.xpix.xsh.nsg13_hv_nmos
let p7 = onoise_n.xpix.xsl.nsg13_hv_nmos
let p8 = onoise_r.xpix.xcint.r1
let pixel2 = p1^2 + p2^2 + p3^2 + p4^2 + p5^2 + p6^2 + p7^2 + p8^2
let amp2   = onoise_spectrum^2 - pixel2 - onoise_rsh^2
let good = (onoise_spectrum ge 0) * (amp2 ge 0) * (p1 ge 0) * (p2 ge 0)
let good = good * (p3 ge 0) * (p4 ge 0) * (p5 ge 0) * (p6 ge 0) * (p7 ge 0)
if n = 301 and mean(good) = 1
  let g = amp2 * (f ge f_band)
  let amp_v2 = mean((g[1,n-1] + g[0,n-2]) / 2 * df) * (n-1)
  let w = 4 * sin(pi*f*t_sample)^2 * (f lt 2meg) + 2 * (f ge 2meg)
  let g = pixel2 * w
  let select_v2 = mean((g[1,n-1] + g[0,n-2]) / 2 * df) * (n-1)
  set amp_v2    = "$&amp_v2"
  set select_v2 = "$&select_v2"
  let passed = $passed + 1
  set passed = "$&passed"
else
  echo "error: readout noise missing, negative or invalid"
end

* ---- Reset noise on the bus --------------------------------------------------
* What SUM carries when the reset switch opens stays on the bus side.
noise v(rsum) vbs dec 40 1k 1g 1
setplot previous
let f  = frequency
let n  = length(f)
let df = f[1,n-1] - f[0,n-2]
let good = onoise_spectrum ge 0
if n = 241 and mean(good) = 1
  let g = onoise_spectrum^2 * (f ge f_band)
  let bus_v2 = mean((g[1,n-1] + g[0,n-2]) / 2 * df) * (n-1)
  set bus_v2 = "$&bus_v2"
  let passed = $passed + 1
  set passed = "$&passed"
else
  echo "error: reset noise missing, negative or invalid"
end

* ---- Mirror noise on C_INT ---------------------------------------------------
* Charge is C_INT times the change of V(H,L) over T_INT, hence 4 sin^2.
noise v(xint.h,xint.l) vbs dec 60 100 100meg 1
setplot previous
let f  = frequency
let n  = length(f)
let df = f[1,n-1] - f[0,n-2]
let p1 = onoise_n.xint.xmn1.nsg13_hv_nmos
let p2 = onoise_n.xint.xmn2.nsg13_hv_nmos
let p3 = onoise_n.xint.xmp1.nsg13_hv_pmos
let p4 = onoise_n.xint.xmp2.nsg13_hv_pmos
let p5 = onoise_n.xint.xsp.nsg13_hv_pmos
let p6 = onoise_n.xint.xsh.nsg13_hv_nmos
let p7 = onoise_n.xint.xsl.nsg13_hv_nmos
let p8 = onoise_r.xint.xcint.r1
let pixel2 = p1^2 + p2^2 + p3^2 + p4^2 + p5^2 + p6^2 + p7^2 + p8^2
let good = (onoise_spectrum ge 0) * (onoise_rsi ge 0) * (p1 ge 0) * (p2 ge 0)
let good = good * (p3 ge 0) * (p4 ge 0) * (p5 ge 0) * (p6 ge 0) * (p7 ge 0)
if n = 361 and mean(good) = 1
  let w = 4 * sin(pi*f*t_int)^2 * (f lt 100k) + 2 * (f ge 100k)
  let g = pixel2 * w
  let mirror_v2 = mean((g[1,n-1] + g[0,n-2]) / 2 * df) * (n-1)
  let g = onoise_rsi^2 * w
  let shunt_v2 = mean((g[1,n-1] + g[0,n-2]) / 2 * df) * (n-1)
  set mirror_v2 = "$&mirror_v2"
  set shunt_v2  = "$&shunt_v2"
  let passed = $passed + 1
  set passed = "$&passed"
else
  echo "error: integrating pixel noise missing, negative or invalid"
end

* ---- Figures -----------------------------------------------------------------
let passed = $passed
if passed = 5
  let kt       = boltzmann * $kelvin
  let c_fb     = $c_fb
  let c_int    = $c_int
  let c_bus    = $c_bus
  let amp_e    = c_fb * sqrt($amp_v2) / electron
  let select_e = c_fb * sqrt($select_v2) / electron
  let kbus_e   = c_bus * sqrt($bus_v2) / electron
  let mirror_e = c_int * sqrt($mirror_v2) / electron
  let shunt_e  = c_int * sqrt($shunt_v2) / electron
  let kfb_e    = sqrt(kt * c_fb) / electron

  * C_INT's reset charge is read twice, once with each sign, in two frames.
  let kint_e     = sqrt(2 * kt * c_int) / electron
  let kbus_ktc_e = sqrt(kt * c_bus) / electron

  let total = kfb_e^2 + kint_e^2 + kbus_e^2 + amp_e^2 + select_e^2 + mirror_e^2
  let total = sqrt(total)
  let cfb_pf  = c_fb * 1e12
  let cint_pf = c_int * 1e12
  let cbus_pf = c_bus * 1e12
  echo "electrons_rms = $&total"
  echo "kfb_e = $&kfb_e"
  echo "kint_e = $&kint_e"
  echo "kbus_e = $&kbus_e"
  echo "amp_e = $&amp_e"
  echo "select_e = $&select_e"
  echo "mirror_e = $&mirror_e"

  * Plain kT/C of the bus and the detector shunt, outside the total
  echo "kbus_ktc_e = $&kbus_ktc_e"
  echo "shunt_e = $&shunt_e"

  * Capacitances used
  echo "cfb_pf = $&cfb_pf"
  echo "cint_pf = $&cint_pf"
  echo "cbus_pf = $&cbus_pf"
else
  echo "error: a noise step failed, no figure printed"
  quit 1
end
.endc
.end
