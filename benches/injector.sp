Kaimir injector: sixteen currents, LSB, DNL, INL and off leakage
* ------------------------------------------------------------------------------
*  injector.sp  Injector transfer and leakage from the bias cell
* ------------------------------------------------------------------------------

* ---- Supplies and inputs -------------------------------------------------------
VDD   VDD   0     {vdd}
VBS   VBUSS 0     {vdd/2}
RBUS  VBUSS VBUS  50
IBS   VDD   IBIAS 5u
RBS   VDD   IBIAS 10meg
VEN   EN    0     {vdd}
VMS   MEAS  0     {vdd}
VB0   B0    0     0
VB1   B1    0     0
VB2   B2    0     0
VB3   B3    0     0

* Tester on ITEST at 0.7 V. The test pixel holds its input at VTC, so OUT
* follows VTC through VOT, and VCP sets the compliance level.
VIT   ITEST 0     0.7
EOT   OUTS  0     VTC 0 1
VCP   OUTS  OUTC  0
VOT   OUTC  OUT   0

* ---- Device under test ---------------------------------------------------------
XB    IBIAS VBUS VPIX VPIX VTC VCN IBAMP IBINJ VDD 0 kaimir_bias
XI    OUT ITEST EN MEAS B0 B1 B2 B3 IBINJ VDD 0 kaimir_inj
XLA   IBAMP IBAMP 0 0 sg13_hv_nmos w=10u l=2u

.control
set num_threads=1
set listmeas = ( )
set listout  = ( )

* Supply level for the logic inputs
op
let supply = v(vdd)
set supply = "$&supply"

* Sixteen codes, MEAS high then low
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $supply * (floor($code / 1) - 2 * floor($code / 2))
  let b1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let b2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
  let b3 = $supply * (floor($code / 8) - 2 * floor($code / 16))
  alter VB0 dc = $&b0
  alter VB1 dc = $&b1
  alter VB2 dc = $&b2
  alter VB3 dc = $&b3
  alter VMS dc = $supply
  op
  let cur = -i(vit) * 1e9
  set listmeas = ( $listmeas "$&cur" )
  alter VMS dc = 0
  op
  let cur = -i(vot) * 1e9
  set listout = ( $listout "$&cur" )
end

* Compliance, code 15 with OUT 0.3 V above ground
alter VB0 dc = $supply
alter VB1 dc = $supply
alter VB2 dc = $supply
alter VB3 dc = $supply
alter VMS dc = 0
op
let vtcv = v(vtc)
let ifull = -i(vot)
set vtcv = "$&vtcv"
set ifull = "$&ifull"
let vcomp = v(vtc) - 0.3
alter VCP dc = $&vcomp
op
let compliance = 100 * (-i(vot) / $ifull - 1)
set compliance = "$&compliance"
alter VCP dc = 0

* Leakage, code 0 with EN high, then all codes on with EN low
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = 0
op
let leak0 = abs(i(vot)) * 1e12
set leak0 = "$&leak0"
alter VB0 dc = $supply
alter VB1 dc = $supply
alter VB2 dc = $supply
alter VB3 dc = $supply
alter VEN dc = 0
op
let leak1 = abs(i(vot)) * 1e12
let leak0 = $leak0
let leak = leak0
if leak1 > leak0
  let leak = leak1
end

* Collect the currents
let imeas = vector(16)
let iout  = vector(16)
let j = 0
foreach value $listmeas
  let imeas[j] = $value
  let j = j + 1
end
let j = 0
foreach value $listout
  let iout[j] = $value
  let j = j + 1
end

* End-point LSB, worst step and end-point INL over both paths
let lsb = (imeas[15] - imeas[0]) / 15
let lsbout = (iout[15] - iout[0]) / 15
let dnl = 0
let inl = 0
let j = 1
while j < 16
  let step = abs((imeas[j] - imeas[j-1]) / lsb - 1)
  let stepout = abs((iout[j] - iout[j-1]) / lsbout - 1)
  let lin = abs((imeas[j] - imeas[0]) / lsb - j)
  let linout = abs((iout[j] - iout[0]) / lsbout - j)
  if step > dnl
    let dnl = step
  end
  if stepout > dnl
    let dnl = stepout
  end
  if lin > inl
    let inl = lin
  end
  if linout > inl
    let inl = linout
  end
  let j = j + 1
end
let mismatch = 100 * (lsbout / lsb - 1)
let top = imeas[15]

echo "lsb_na = $&lsb"
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
echo "leak_pa = $&leak"
echo "compliance_pct = $compliance"
echo "vtc_v = $vtcv"
echo "info: lsb_out $&lsbout path_mismatch_pct $&mismatch top $&top leak0 $&leak0 leak1 $&leak1"
.endc
.end
