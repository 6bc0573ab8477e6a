* ------------------------------------------------------------------------------
*  startup_body.inc  Start-up circuit and measure for any ramp
* ------------------------------------------------------------------------------

.include $ROOT/benches/timing.inc

* ---- Supplies and bias ---------------------------------------------------------
* VDD ramps over {ramp} and V_BUS follows at half of it. The sequencer's
* timing of benches/timing.inc is moved by the ramp's difference from t_ramp.
* The detector common sits {detcom} above VSS from the start.
.param shift={ramp-t_ramp}
.csparam v_detcom = {detcom}
VRAMP  ramp   0      {ramp}
VDCOM  detcom 0      {detcom}
VDD    vdd    0      pwl(0 0 {ramp} {vdd})
VBSRC  vbsrc  0      pwl(0 0 {ramp} {vdd/2})
RBUS   vbsrc  vbus   50
IBIAS  vdd    ibias  5u
RIBIAS vdd    ibias  10meg
XBIAS  ibias  vbus   vpix vpix vtc vcn ibamp ibinj vdd 0 kaimir_bias
XGREF  ibias  vtc    detcom gref greft gref greft vdd 0 kaimir_gref
XWVB   vbus   0      cparasitic c=0.5p
XWVP   vpix   0      cparasitic c=0.5p

* ---- Detectors -----------------------------------------------------------------
IDET0  in0    detcom 2n
IDET1  in1    detcom 5n
IDET7  in7    detcom 50n
RSH0   in0    detcom 100meg
RSH1   in1    detcom 100meg
RSH7   in7    detcom 100meg
XCD0   in0    detcom cparasitic c=1p
XCD1   in1    detcom cparasitic c=1p
XCD7   in7    detcom cparasitic c=1p

* Test pixel input as the injector loads it at its 4 nA step
IINJ8  in8    0      4n
XCD8   in8    0      cparasitic c=50f

* ---- Pixels, bus and charge amplifier at trim code 16 --------------------------
XPIX0  in0    detcom vpix bus vbus sel0 hold0 gref vcn 0 kaimir_pixel
XPIX1  in1    detcom vpix bus vbus sel1 hold1 gref vcn 0 kaimir_pixel
XPIX7  in7    detcom vpix bus vbus sel7 hold7 gref vcn 0 kaimir_pixel
XPIX8  in8    vtc    vpix bus vbus sel8 hold8 greft vpix 0 kaimir_pixel
XBUS   bus    0      cparasitic c=5p
XAMP   vbus   bus    out ibamp vdd 0 kaimir_amp
XRST   bus    out    rst vdd 0 kaimir_rst
XCFB   bus    out    vbus lo lo lo lo hi vdd 0 kaimir_cfb
RTHI   vdd    hi     50
RTLO   lo     0      50
XLOAD  out    0      cparasitic c=2p

* ---- Phases --------------------------------------------------------------------
* The sequencer's timing from the supply ramp. Every gate stays low while the
* supplies ramp, and the clamp state (SEL and RST on, HOLD off) holds from the
* ramp's end until the blank slot at t_clamp_end. The first frame read starts
* at t_read. Slot k: RST in its first half, SEL[k] in its second half, HOLD[k]
* over slots k and k + 1. RST and SEL edges are 10 ns apart.
VRSTC  rstc   0      pwl(0 0 {ramp} 0 {ramp+2n} {vdd} {t_clamp_end+shift} {vdd} {t_clamp_end+shift+2n} 0)
VRSTP  rsts   rstc   pulse(0 {vdd} {t_clamp_end+shift} 2n 2n {t_phase+8n} {t_slot})
RRST   rsts   rst    50

VSELC0 selc0  0      pwl(0 0 {ramp} 0 {ramp+2n} {vdd} {t_clamp_end+shift} {vdd} {t_clamp_end+shift+2n} 0)
VSELP0 sels0  selc0  pulse(0 {vdd} {t_read+0*t_slot+t_phase+12n+shift} 2n 2n {t_phase-16n} {t_frame})
RSEL0  sels0  sel0   50
VSELC1 selc1  0      pwl(0 0 {ramp} 0 {ramp+2n} {vdd} {t_clamp_end+shift} {vdd} {t_clamp_end+shift+2n} 0)
VSELP1 sels1  selc1  pulse(0 {vdd} {t_read+1*t_slot+t_phase+12n+shift} 2n 2n {t_phase-16n} {t_frame})
RSEL1  sels1  sel1   50
VSELC7 selc7  0      pwl(0 0 {ramp} 0 {ramp+2n} {vdd} {t_clamp_end+shift} {vdd} {t_clamp_end+shift+2n} 0)
VSELP7 sels7  selc7  pulse(0 {vdd} {t_read+7*t_slot+t_phase+12n+shift} 2n 2n {t_phase-16n} {t_frame})
RSEL7  sels7  sel7   50
VSELC8 selc8  0      pwl(0 0 {ramp} 0 {ramp+2n} {vdd} {t_clamp_end+shift} {vdd} {t_clamp_end+shift+2n} 0)
VSELP8 sels8  selc8  pulse(0 {vdd} {t_read+8*t_slot+t_phase+12n+shift} 2n 2n {t_phase-16n} {t_frame})
RSEL8  sels8  sel8   50

VHLD0  hlds0  0      pulse(0 {vdd} {t_read+0*t_slot+shift} 2n 2n {2*t_slot-2n} {t_frame})
RHLD0  hlds0  hold0  50
VHLD1  hlds1  0      pulse(0 {vdd} {t_read+1*t_slot+shift} 2n 2n {2*t_slot-2n} {t_frame})
RHLD1  hlds1  hold1  50
VHLD7  hlds7  0      pulse(0 {vdd} {t_read+7*t_slot+shift} 2n 2n {2*t_slot-2n} {t_frame})
RHLD7  hlds7  hold7  50
VHLD8  hlds8  0      pulse(0 {vdd} {t_read+8*t_slot+shift} 2n 2n {2*t_slot-2n} {t_frame})
RHLD8  hlds8  hold8  50

XWRST  rst    0      cparasitic c=30f
XWS0   sel0   0      cparasitic c=40f
XWS1   sel1   0      cparasitic c=40f
XWS7   sel7   0      cparasitic c=40f
XWS8   sel8   0      cparasitic c=40f
XWH0   hold0  0      cparasitic c=40f
XWH1   hold1  0      cparasitic c=40f
XWH7   hold7  0      cparasitic c=40f
XWH8   hold8  0      cparasitic c=40f

.control
set num_threads=1
save v(in0) v(in1) v(in7) v(ramp) v(in8) v(vtc) v(gref) v(greft)
save v(xpix0.g) v(xpix1.g) v(xpix7.g) v(xpix8.g)
tran 10n 266u 0 20n
let shift = v(ramp)[0] - t_ramp

* ---- Clamp exit ------------------------------------------------------------------
* G against its reference as SEL starts to fall at the end of the clamp frame
let tclamp = t_clamp_end + shift
let dg0 = v(xpix0.g) - v(gref)
let dg1 = v(xpix1.g) - v(gref)
let dg7 = v(xpix7.g) - v(gref)
let dg8 = v(xpix8.g) - v(greft)
let di8 = v(in8)     - v(vtc)
let eg0 = 1e3
let eg1 = 1e3
let eg7 = 1e3
let eg8 = 1e3
let ei8 = 1e3
let lvg  = 1e3
let lvt  = 1e3
meas tran lvg  find v(gref)  at=$&tclamp
meas tran lvt  find v(greft) at=$&tclamp
meas tran eg0 find dg0 at=$&tclamp
meas tran eg1 find dg1 at=$&tclamp
meas tran eg7 find dg7 at=$&tclamp
meas tran eg8 find dg8 at=$&tclamp
meas tran ei8 find di8 at=$&tclamp
if eg0 = 1e3 or eg1 = 1e3 or eg7 = 1e3 or eg8 = 1e3 or ei8 = 1e3 or lvg = 1e3 or lvt = 1e3
  echo "error: a clamp-exit measure did not run"
  quit 1
end
let gexit = eg0
if abs(eg1) > abs(gexit)
  let gexit = eg1
end
if abs(eg7) > abs(gexit)
  let gexit = eg7
end
if abs(eg8) > abs(gexit)
  let gexit = eg8
end
let gexit = gexit * 1e3
let eg0 = eg0 * 1e3
let eg8 = eg8 * 1e3
let ei8 = ei8 * 1e3
echo "clamp_exit_mv = $&gexit"
echo "info: clamp exit G0 $&eg0 mV G8 $&eg8 mV IN8 $&ei8 mV against their references"
echo "info: GREF $&lvg V GREFT $&lvt V at clamp exit"

* ---- Clamp-exit step ---------------------------------------------------------------
* The charge that the clamp switches leave on G and IN as SEL falls
* The loops move on their own once the clamp opens, the 50 nA pixel's IN by
* about 5 mV in 100 ns. The step is therefore the post-edge trend, fitted by a
* parabola through 100, 200 and 300 ns after the edge and extrapolated back to
* it (weights 3, -3, 1), less the clamped level just before the edge.
let tpost1 = tclamp + 100n
let tpost2 = tclamp + 200n
let tpost3 = tclamp + 300n
let cstep = 0
set stepline = ""
foreach node xpix0.g xpix1.g xpix7.g xpix8.g in0 in1 in7 in8
  let vpre = 1e3
  let vpost1 = 1e3
  let vpost2 = 1e3
  let vpost3 = 1e3
  meas tran vpre   find v($node) at=$&tclamp
  meas tran vpost1 find v($node) at=$&tpost1
  meas tran vpost2 find v($node) at=$&tpost2
  meas tran vpost3 find v($node) at=$&tpost3
  if vpre = 1e3 or vpost1 = 1e3 or vpost2 = 1e3 or vpost3 = 1e3
    echo "error: a clamp-step measure did not run"
    quit 1
  end
  let nodestep = (3 * vpost1 - 3 * vpost2 + vpost3 - vpre) * 1e3
  if abs(nodestep) > abs(cstep)
    let cstep = nodestep
  end
  set stepline = "$stepline $node $&nodestep"
end
echo "clamp_step_mv = $&cstep"
echo "info: clamp step in mV:$stepline"

* The references themselves against their levels at the end of the run
let last = length(time) - 1
let sg = v(gref)[last]
let st = v(greft)[last]
let gref_exit_mv  = (lvg - sg) * 1e3
let greft_exit_mv = (lvt - st) * 1e3
echo "gref_exit_mv = $&gref_exit_mv"
echo "greft_exit_mv = $&greft_exit_mv"

* The 2 nA pixel's settled G against GREF, the clamp point's error
let gpoint = (v(xpix0.g)[last] - sg) * 1e3
echo "info: G0 $&gpoint mV against GREF at the end of the run"

* The timing vectors stay with the transient's plot, so linearize's plot
* reads them from variables.
set tslot  = $&t_slot
set tframe1 = $&t_frame1
set tramp  = $&t_ramp
set nslots = $&slots
set vdetcom = $&v_detcom
linearize v(in0) v(in1) v(in7) v(in8) v(ramp)
let shift = v(ramp)[0] - $tramp

* ---- Frame-aligned comparison ------------------------------------------------------
* Every slot of the first nine frames is compared with the same slot of the
* tenth, the settled reference, on the three imaging pixels' and the test
* pixel's detector nodes. The last piece more than 2 mV off sets the time,
* counted from the end of the supply ramp.
let step      = time[1] - time[0]
let perslot   = floor($tslot / step + 0.5)
let first     = floor(($tframe1 + shift) / step + 0.5)
let reference = first + 9 * $nslots * perslot
if reference + $nslots * perslot > length(time)
  echo "error: the run is too short for the reference frame"
  quit 1
end

let lastbad = -1
let k = 0
while k < 4
  if k = 0
    let x = v(in0)
  end
  if k = 1
    let x = v(in1)
  end
  if k = 2
    let x = v(in7)
  end
  if k = 3
    let x = v(in8)
  end
  let piece = 0
  while piece < 9 * $nslots
    let a  = first + piece * perslot
    let b  = a + perslot - 1
    let ra = reference + (piece - $nslots * floor(piece / $nslots)) * perslot
    let rb = ra + perslot - 1
    let dev = vecmax(abs(x[$&a,$&b] - x[$&ra,$&rb]))
    if dev > 2e-3
      if piece > lastbad
        let lastbad = piece
      end
    end
    let piece = piece + 1
  end
  let k = k + 1
end

* Still moving in the frame before the reference: no settled level to judge
if lastbad >= 8 * $nslots
  echo "error: the detector nodes still move in the frame before the reference"
  quit 1
end

let tsettle = ($tframe1 + (lastbad + 1) * $tslot - $tramp) * 1e6
let vin0 = (v(in0)[reference] - $vdetcom) * 1e3
let vin1 = (v(in1)[reference] - $vdetcom) * 1e3
let vin7 = (v(in7)[reference] - $vdetcom) * 1e3
echo "time_us = $&tsettle"
echo "vin_2na_mv = $&vin0"
echo "vin_5na_mv = $&vin1"
echo "vin_50na_mv = $&vin7"
.endc
.end
