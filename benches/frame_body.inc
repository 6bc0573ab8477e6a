* ------------------------------------------------------------------------------
*  frame_body.inc  Whole-channel frame and its readings
* ------------------------------------------------------------------------------
.include $ROOT/benches/channel_fixture.inc

* KLU in place of Sparse 1.3. At ss_cold Sparse keeps the pivots chosen at the
* 0 V start, which fill the matrix twelvefold and make the run six times slower.
.options klu

.control
set num_threads=1
save v(vout) v(vbus) v(vdd) v(vddd) v(vbss) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(d_valid) v(d_pix0) v(d_pix1) v(d_pix2) v(d_pix3) v(xch.rst) v(xch.sel0) v(xch.sel1)
+ v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
+ i(vdd) i(vddd) i(vbs) i(vit)
* XSPICE would cut trtol to 1 here. At 7 the whole-channel run stopped with
* 'timestep too small' on edges of the phase gating, and at 3 with a 10 ns
* step limit it ran through and read within 0.2 mV of a run at trtol 1.
set xtrtol=3
let tstop = t_valid + t_frame + 4u
tran 5n $&tstop 0 10n

* ---- First frame marked VALID ----------------------------------------------------
* VALID must rise with the frame that benches/timing.inc names, and the run
* must hold that whole frame.
let tvalid = 1
meas tran tvalid when v(d_valid)=0.6 rise=1
if abs(tvalid - t_valid) > 20n
  echo "error: VALID rose at $&tvalid s, not with the first valid frame"
  quit 1
end
let tstart = t_valid
if tstart + t_frame > time[length(time) - 1]
  echo "error: the run ends inside the judged frame"
  quit 1
end

* ---- Slot samples ------------------------------------------------------------------
compose idet values 2e-9 5e-9 10e-9 17e-9 25e-9 33e-9 42e-9 50e-9
let reading = vector(8)
let vbusk   = vector(8)
let drift   = vector(8)
let pixk    = vector(8)
let validk  = vector(8)
let gap     = vector(16)
let k = 0
while k < 8
  let tk = tstart + (k + 1) * t_slot - 10e-9
  let tprev = tk - t_frame
  let tfall = tk - 1.5 * t_phase
  let tend = tk - 0.5 * t_phase
  let vo = -99
  let vb = -99
  let vdk = -99
  let vdddk = -99
  let p0 = -99
  let p1 = -99
  let p2 = -99
  let p3 = -99
  let va = -99
  let vi0 = -99
  let vi1 = -99
  let ga = -99
  let gb = -99
  meas tran vo find v(vout) at=$&tk
  meas tran vb find v(vbus) at=$&tk
  meas tran vdk find v(vdd) at=$&tk
  meas tran vdddk find v(vddd) at=$&tk
  meas tran p0 find v(d_pix0) at=$&tk
  meas tran p1 find v(d_pix1) at=$&tk
  meas tran p2 find v(d_pix2) at=$&tk
  meas tran p3 find v(d_pix3) at=$&tk
  meas tran va find v(d_valid) at=$&tk
  let reading[k] = vo
  let vbusk[k] = vb
  let pixk[k] = (p0 + 2 * p1 + 4 * p2 + 8 * p3) / vdddk
  let validk[k] = va
  let thr = 0.1 * vdk
  if k = 0
    meas tran vi1 find v(in0) at=$&tk
    meas tran vi0 find v(in0) at=$&tprev
    meas tran ga trig v(xch.rst) val=$&thr fall=1 td=$&tfall targ v(xch.sel0) val=$&thr rise=1 td=$&tfall
    meas tran gb trig v(xch.sel0) val=$&thr fall=1 td=$&tend targ v(xch.rst) val=$&thr rise=1 td=$&tend
  end
  if k = 1
    meas tran vi1 find v(in1) at=$&tk
    meas tran vi0 find v(in1) at=$&tprev
    meas tran ga trig v(xch.rst) val=$&thr fall=1 td=$&tfall targ v(xch.sel1) val=$&thr rise=1 td=$&tfall
    meas tran gb trig v(xch.sel1) val=$&thr fall=1 td=$&tend targ v(xch.rst) val=$&thr rise=1 td=$&tend
  end
  if k = 2
    meas tran vi1 find v(in2) at=$&tk
    meas tran vi0 find v(in2) at=$&tprev
    meas tran ga trig v(xch.rst) val=$&thr fall=1 td=$&tfall targ v(xch.sel2) val=$&thr rise=1 td=$&tfall
    meas tran gb trig v(xch.sel2) val=$&thr fall=1 td=$&tend targ v(xch.rst) val=$&thr rise=1 td=$&tend
  end
  if k = 3
    meas tran vi1 find v(in3) at=$&tk
    meas tran vi0 find v(in3) at=$&tprev
    meas tran ga trig v(xch.rst) val=$&thr fall=1 td=$&tfall targ v(xch.sel3) val=$&thr rise=1 td=$&tfall
    meas tran gb trig v(xch.sel3) val=$&thr fall=1 td=$&tend targ v(xch.rst) val=$&thr rise=1 td=$&tend
  end
  if k = 4
    meas tran vi1 find v(in4) at=$&tk
    meas tran vi0 find v(in4) at=$&tprev
    meas tran ga trig v(xch.rst) val=$&thr fall=1 td=$&tfall targ v(xch.sel4) val=$&thr rise=1 td=$&tfall
    meas tran gb trig v(xch.sel4) val=$&thr fall=1 td=$&tend targ v(xch.rst) val=$&thr rise=1 td=$&tend
  end
  if k = 5
    meas tran vi1 find v(in5) at=$&tk
    meas tran vi0 find v(in5) at=$&tprev
    meas tran ga trig v(xch.rst) val=$&thr fall=1 td=$&tfall targ v(xch.sel5) val=$&thr rise=1 td=$&tfall
    meas tran gb trig v(xch.sel5) val=$&thr fall=1 td=$&tend targ v(xch.rst) val=$&thr rise=1 td=$&tend
  end
  if k = 6
    meas tran vi1 find v(in6) at=$&tk
    meas tran vi0 find v(in6) at=$&tprev
    meas tran ga trig v(xch.rst) val=$&thr fall=1 td=$&tfall targ v(xch.sel6) val=$&thr rise=1 td=$&tfall
    meas tran gb trig v(xch.sel6) val=$&thr fall=1 td=$&tend targ v(xch.rst) val=$&thr rise=1 td=$&tend
  end
  if k = 7
    meas tran vi1 find v(in7) at=$&tk
    meas tran vi0 find v(in7) at=$&tprev
    meas tran ga trig v(xch.rst) val=$&thr fall=1 td=$&tfall targ v(xch.sel7) val=$&thr rise=1 td=$&tfall
    meas tran gb trig v(xch.sel7) val=$&thr fall=1 td=$&tend targ v(xch.rst) val=$&thr rise=1 td=$&tend
  end
  let missing = (vo eq -99) | (vb eq -99) | (vdk eq -99) | (vdddk eq -99) | (va eq -99)
  let missing = missing | (p0 eq -99) | (p1 eq -99) | (p2 eq -99) | (p3 eq -99)
  let missing = missing | (vi0 eq -99) | (vi1 eq -99) | (ga eq -99) | (gb eq -99)
  if missing
    echo "error: a slot measure did not run"
    quit 1
  end
  let drift[k] = abs(vi1 - vi0) * 1e3
  let gap[2 * k] = ga * 1e9
  let gap[2 * k + 1] = gb * 1e9
  let k = k + 1
end

* ---- Sequencer check ---------------------------------------------------------------
* Each sample must sit in its own pixel's slot with VALID high.
let seqok = 1
let k = 0
while k < 8
  if abs(pixk[k] - k) > 0.3
    let seqok = 0
  end
  if validk[k] < 0.5 * vdddk
    let seqok = 0
  end
  let k = k + 1
end
if seqok = 0
  echo "error: samples do not line up with PIX and VALID"
  quit 1
end

* ---- Figures -----------------------------------------------------------------------
* Ideal reading I x T_INT / 1 pF; errors in % of the 1.0 V full scale
let signal = reading - vbusk
let ideal  = idet * t_frame / 1e-12
let error  = abs(signal - ideal) * 100
let errmax = vecmax(error)

* Least-squares line through the eight points
let xm = mean(idet)
let ym = mean(signal)
let slope = mean((idet - xm) * (signal - ym)) / mean((idet - xm) * (idet - xm))
let resid = abs(signal - ym - slope * (idet - xm)) * 100
let inlmax = vecmax(resid)

let driftmax = vecmax(drift)
let driftpixel = -1
let k = 0
while k < 8
  if drift[k] = driftmax
    let driftpixel = k
  end
  let k = k + 1
end
let gapmin = vecmin(gap)

* Mean power of every supply over the judged frame, IBIAS counted at VDD
let tp0 = tstart
let tp1 = tstart + t_frame
let psup = -v(vdd) * i(vdd) - v(vddd) * i(vddd) - v(vbss) * i(vbs)
let pavg = -99
meas tran pavg avg psup from=$&tp0 to=$&tp1
if pavg = -99
  echo "error: the power measure did not run"
  quit 1
end
let pmw = pavg * 1e3

let r0 = signal[0]
let r1 = signal[1]
let r2 = signal[2]
let r3 = signal[3]
let r4 = signal[4]
let r5 = signal[5]
let r6 = signal[6]
let r7 = signal[7]
echo "signal0_v = $&r0"
echo "signal1_v = $&r1"
echo "signal2_v = $&r2"
echo "signal3_v = $&r3"
echo "signal4_v = $&r4"
echo "signal5_v = $&r5"
echo "signal6_v = $&r6"
echo "signal7_v = $&r7"
let tus = tstart * 1e6
echo "judged_frame_us = $&tus"
echo "error_pct = $&errmax"
echo "inl_pct = $&inlmax"
echo "power_mw = $&pmw"
echo "vin_drift_mv = $&driftmax"
echo "vin_drift_pixel = $&driftpixel"
echo "rst_sel_gap_ns = $&gapmin"
.endc
