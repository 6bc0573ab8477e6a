=====================
Kaimir design review
=====================

1. Findings
===========

The plan was reviewed against the specification before design work started, by working concrete cases
through it at the worst corner. The findings, their fixes and the tests that cover them are listed in the
following table. A test named here that is not built yet stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1 Output swing
     - high
     - Trim codes 14 and 15 and an untrimmed 50 nA pixel at bcs drive VOUT past V_BUS + 1.1 V at 3.0 V,
       where the amplifier's gain collapses.
     - A_OL of at least 70 dB up to VDD - 0.35 V at every corner; trim fits and holds use codes up to 12.
     - core bench on the extracted amplifier (row aol_swing, 75.5 dB at ff_hot and 82.6 dB at ss_cold);
       trim bench (largest_sample_v)
   * - DR2 Slow 2 nA loop and start-up
     - high
     - The 2 nA detector node rings with a 35 us envelope at 70 C and a positive push drains at
       2 mV/us, so power-up with P, H and G at 0 V pushes IN up by about 100 mV.
     - VPIX at the 2 nA point, a reset clamp state, frames judged only in periodic steady state.
     - frame bench (vin_drift_mv, row frame_drift, 0.086, 0.093 and 0.283 mV at tt, ss_cold and ff_hot), startup row (59, 55 and
       63 us at tt, ss_cold and ff_hot)
   * - DR3 Test settings latched at frame start
     - high
     - The first slot-8 sample after a code change holds 10% of the old state and enters the trim fit.
     - TEST, MEAS, TCODE and TRIM latched at the end of slot 8's select; slot 8 not valid for two frames.
     - logic bench (latch instant, slot 8 not valid for two frames), trim tests with a not-valid row,
       trim bench (every slot-8 sample's VALID checked against the plan)
   * - DR4 Half-slot phases from single-edge logic
     - high
     - Rising-edge outputs cannot open reset and close select at the CLK fall.
     - Slot-level registers on the CLK rise; phase gating from CLK with break-before-make of 5 ns.
     - logic bench (slot order and widths), drivers bench (gap_ns, 14.1 ns or more), frame bench
       (row rst_sel_gap)
   * - DR5 Reset-loop phase margin
     - medium
     - A 10 kOhm reset switch with the 5.4 to 5.9 pF bus puts a pole near the crossover.
     - Reset switch at most 3 kOhm at ss_cold and 3.0 V.
     - loop bench, reset loop (pm_reset_deg 68.3 degrees or more), settle bench (rst_ron_kohm)
   * - DR6 Settling and select switches
     - medium
     - 6.9 time constants at a 1.5 MHz crossover plus slewing and the select switches' pole take about
       1 us at ss_cold.
     - Crossover of at least 2.2 MHz at trim code 0; select switches under 5 kOhm.
     - settle bench at codes 0 and 31 (row settling), pixel bench (ron_selh_kohm, 2.2 kOhm at ss_cold)
   * - DR7 CI time of the trim runs
     - medium
     - Twelve refits on the whole channel take about 200 of CI's 240 core-minutes.
     - The trim bench runs a reduced deck with at most three codes.
     - README table of bench times: 13 to 14 min a point, about 165 of the 218 core-minutes of the CI
       run on f46aba1, which took 29 min on 8 cores
   * - DR8 Trim code from the nominal step
     - high
     - At the cap corners the nominal absolute step picks a code 1.3 to 1.5% off.
     - Ratiometric pick from the measured C_FB, verified and stepped by one.
     - trim tests at cap factors 0.9 and 1.1 (tests/test_trim.py); trim row, met at all twelve points
       (codes 3 and 28 at ss_cold and ff_hot, worst error 0.46% at tt, 0 C and 3.0 V, CI run on f46aba1)
   * - DR9 Bus reset noise
     - low
     - Opening RST freezes about 930 e- on the bus, so the total is about 1640 e- against 1500 e-.
     - Both terms in the budget; the stretch row may print unmet.
     - noise bench, term by term (electrons_rms 2505 e- at tt, the bus term 1591 e-); the stretch row
       is missed and listed in signoff/pending
   * - DR10 VALID before a 2 nA pixel settles
     - high
     - A 2 nA pixel at 70 C with VPIX 20 mV high still moves IN by about 10 mV in the second frame,
       which would be marked valid.
     - VALID low for the first six frames after RST_N; the frame bench judges the first valid frame.
     - logic bench (VALID count), frame bench (judges the first frame marked VALID)
   * - DR11 Positive detector bias read as efficiency
     - high
     - A PMOS mirror drawn 2:1 holds IN near +25 mV, and the shunt current makes eta read 102.5%.
     - Excess current counts as loss, eta = 100 (1 - abs(I_IN - 10 nA) / 10 nA); detbias fails on a mean
       bias above 5 mV.
     - injection bench (eta_pct with excess counted as loss), row detector_bias_mean on the detbias
       bench, rows detector_bias_2na and detector_bias_50na on the pixel bench
   * - DR12 Trim accepts a fit that no code can trim
     - high
     - A sample file with ITEST in pA, or a part whose C_FB is 25% high, gives code 0 and exit 0.
     - The fit is rejected, with the value named, when it lands more than half a step beyond code 0 or
       31, or when an ITEST current is more than 10% off code x 4 nA.
     - trim tests (tests/test_trim.py): a file in pA, a part 25% high, and parts near each end of the
       range that still trim
   * - DR13 Settling figure reads exactly zero
     - medium
     - The settle bench's error 1 us after select prints 0% at tt and ss_cold, which a dead output
       could also give.
     - The bench prints the time from SEL closing to the last exit from the 0.1% band at codes 0 and
       31 (t_settle_code0_ns, t_settle_code31_ns).
     - settle bench (about 400 ns at code 0 on every corner); a scratch copy with the amplifier's tail
       at a quarter read 958 ns and 0.073% (doc/failures.rst 1.1)
   * - DR14 Readout loop margin without the selected pixel
     - medium
     - The loop bench took the readout loop's margin with only the bus on SUM.
     - Copies with the selected pixel's C_INT on SUM through both select switches at codes 0 and 31;
       pm_deg is the worst of every copy.
     - loop bench (pm_pixel_code0_deg, pm_pixel_code31_deg, row phase_margin)
   * - DR15 Systematic detector bias at 2 nA
     - high
     - The clocked 2 nA pixel rests at +3.1 mV at tt and +3.7 mV at ff_hot, because the select
       switches step the H-L island down and the reclose of S_P returns that charge through M_P2. With a
       10 Mohm shunt the 2 nA pixel reads 10% high.
     - A PMOS dummy on H driven by an in-pixel inverse select returns the switches' charge to the
       island as SEL opens.
     - pixel bench, rows detector_bias_2na and detector_bias_50na within 1 mV (2 nA: -0.21, +0.31 and
       -0.65 mV at tt, ss_cold and ff_hot in the CI run on 32e0e70); injection_low bench, row
       injection_2na (97.79% or more); the push left at S_P reclose stands in signoff/pending
   * - DR16 VPIX loop cannot be probed inside the bias cell
     - medium
     - The regulator's feedback was tied inside kaimir_bias, so its loop could only be taken on
       open-loop copies, whose return to 0 dB near -180 degrees was never explained.
     - kaimir_bias has an FB port, tied to VPIX outside the cell, and the bias bench breaks the loop
       there in closed loop. The gate-reference followers of kaimir_gref have FB ports for the same
       reason.
     - bias bench (rows vpix_phase_margin and vpix_gain_margin), gref bench (rows gref_phase_margin and
       gref_gain_margin)
   * - DR17 Crossings of devices and passives never run
     - medium
     - The locked corners pair ss with wcs and ff with bcs, so slow devices with bcs capacitors at
       3.0 V are never simulated.
     - crossings/kaimir_cross.toml (make crossings, outside CI) runs the shortest bench of each block
       at ss with bcs, 3.0 V, 70 C and at ff with wcs, 3.6 V, 0 C.
     - the crossings table in README
   * - DR18 Start-up too slow for the first valid frame
     - high
     - In the clamp state G gains charge only from M_P1's 2 nA, so at 3.0 V the 2 nA node is still
       111 mV low when the clamp ends (startup 115 us at ss_cold), and the first valid frame drifts by
       2.72 mV at ss_cold.
     - In the clamp state (SEL high, HOLD low) each pixel holds G on a buffered replica of M_N1 at
       2 nA (kaimir_gref, GREF for the imaging pixels and GREFT for the test pixel) and IN on DCOM.
       The clamp lasts one frame instead of two.
     - startup bench (59, 55 and 63 us at tt, ss_cold and ff_hot in the CI run on 32e0e70), rows
       startup_mismatch (10 samples, 57 to 61 us), startup_fast_ramp and startup_slow_ramp; frame bench
       (row frame_drift, 0.091, 0.109 and 0.280 mV); logic bench (clamp slots)
   * - DR19 CI budget with the extracted core
     - medium
     - Magic writes every gate finger as a device, so the extracted amplifier has 106 devices against
       20, and the added devices slow every bench that uses the core.
     - One trim point and one frame run were timed on the extracted core before the switch. The
       channel's benches simulate the extracted core with its parallel fingers merged (make extract),
       which keeps every extracted capacitance and junction area.
     - README table of bench times. CI took 40 min 40 s on 32e0e70, because the trim and frame runs
       doubled for a cause other than the core (signoff/pending ci_time)
   * - DR20 A model fault that kills the amplifier catches nothing
     - medium
     - Folding sinks at half width cut the cascodes off, and a crash is no catch.
     - The circuit faults are graded slips named with the row that must fail. The pixel's M_P1 drawn
       twice as wide fails detector_bias_2na, and one C_FB unit left open fails the core's LVS.
       XMPCT drawn at l = 1 um in the schematic and the layout lowers A_OL at VDD - 0.35 V by 6 to
       10 dB, which moves the model's A_OL parameter. It misses the 70 dB row aol_swing only at ff_hot,
       by 0.4 dB, so it is judged by the row amp_gain_loss, the model's 1 / (A_OL beta) at the top of
       the swing held to 0.15%.
     - [[fault]] entries in signoff/kaimir.toml and signoff/core.toml; in the CI run on be6e76d all
       four were caught (amp_gain_loss 0.209% at tt with the XMPCT fault in a scratch run of the model
       bench, against 0.083% without it)
   * - DR21 C_FB step budget unreachable
     - medium
     - The step budget of 0.70 to 0.88% against the lower code asks 7.74 fF / 1.114 pF = 0.695% at
       code 30 to be at least 0.70%, which no binary bank meets.
     - The bank is judged by its DNL instead: every step positive and within 0.1 LSB of the mean
       step, with 1 pF inside the bank's range at every corner.
     - core bench on the extracted bank, rows cfb_dnl (0.011, 0.011 and 0.013 LSB at tt, ss_cold
       and ff_hot), cfb_reach_low (0.9665 pF at ss_cold) and cfb_reach_high (1.0108 pF at ff_hot) in
       signoff/core.toml, CI run on d413cc0; doc/failures.rst 1.13
   * - DR22 Positive push at S_P reclose
     - low
     - The pixel bench reads +3.1 to +7.6 mV at 10 and 50 nA at every corner, where the plan asked for
       a negative push.
     - The rule is replaced by what it protects, efficiency at 10 and 50 nA with a 10 Mohm shunt.
       Scratch runs trace the push to S_P's own channel charge at reclose (doc/failures.rst 1.4).
     - injection bench, rows injection_10na and injection_50na: 99.854 to 99.992% and 99.982 to
       99.984% over tt, ss_cold and ff_hot (CI run on 35f565e)
   * - DR23 Drivers bench checks nothing of the sequence
     - high
     - Its windows assumed two clamp frames after the sequencer moved to one, so seq_runs printed 0
       with no row to read it, and a SEL edge that never came gave a 2 s gap.
     - The sequencer's timing is kept in benches/timing.inc, which every bench reads. The drivers
       bench takes its windows from it and stops on a measure that did not run.
     - drivers bench, rows drivers_sequence, sel_glitch and rst_glitch (seq_runs 1, SEL at most
       1.3 mV and RST below 1 uV off their rails at every corner in the CI run on d413cc0); planted
       fault seq_selen_late.patch, caught there with seq_runs 0 at every corner
   * - DR24 Test pixel's clamp switch cannot pass GREFT
     - medium
     - XCG2, an NMOS on the VPIX-supplied HOLDN, has about 0.6 V of gate drive at GREFT near 1.5 V
       at ss_cold, and in a run with GREFT from an ideal source G8 left the clamp 5.28 mV low.
     - XCG2 and XCI2 are transmission gates with a PMOS on HOLD. G8 then left the clamp 0.002 mV
       from GREFT in the same run.
     - startup bench, row clamp_exit (-0.0087 to -0.0096 mV in the CI run on d413cc0). GREFT itself
       was not up when the clamp ended in that run, and is within 0.21 mV of its level since eef8a42
       (startup bench, greft_exit_mv)
   * - DR25 Gate reference against VSS
     - medium
     - The imaging replica's source is on VSS while each pixel's M_N1 sits on DCOM, so an offset of
       DETCOM moves the clamp point one to one.
     - A DCOM port on kaimir_gref for the imaging replica, tied to DETCOM.
     - startup_detcom bench (DETCOM 100 mV above VSS), row startup_detcom: 57, 55 and 63 us at tt,
       ss_cold and ff_hot on bbaf753 and in the CI run on 35f565e, against 133, 131 and 147 us with the
       replica on VSS (scratch copy)
   * - DR26 C_FB wiring not binary-weighted
     - medium
     - The risers of one bit in one column merged, so the wiring added 1.04 to 1.17 fF a unit
       depending on the bit, and the DNL was 0.099 LSB at ff_hot against 0.1.
     - Every unit has its own full-height riser in a shielded bus, with the bits placed so that each
       takes its share of the edge places.
     - core bench on the extracted bank, row cfb_dnl (0.091, 0.084 and 0.099 LSB before, 0.011,
       0.011 and 0.013 LSB after); trim bench at all twelve points (-0.341 to 0.263% in the CI run
       on d413cc0)
   * - DR27 Frame bench stops at 1 Gohm
     - medium
     - With 1 Gohm shunts the frame bench stops with 'timestep too small' at 93 us at tt, and the
       first valid frame drifts 0.42 mV at ff_hot.
     - The stop is a Newton failure at a sharp edge of the RST delay or the level shifters, from
       which no smaller step recovers. Bridge and d_cosim delays, the clock source, the MIM model's
       series resistor and the shifters' input were each ruled out, and the cause is not removed.
     - frame bench at r_shunt 1 Gohm, rows frame_1g_drift and frame_1g_inl: 0.205 and 0.206 mV,
       0.011 and 0.018% FS at ss_cold and ff_hot in the CI run on 35f565e, after the clamp dummies of
       doc/failures.rst 1.12 (0.419 mV at ff_hot before); the run at tt stopped at 61.016 us, so both
       rows stand open there (signoff/pending, frame_stop, doc/failures.rst 1.7, README 2.8)
   * - DR28 Trim rejects a part with an output offset
     - high
     - Codes taken one by one must agree, so a constant offset of a few mV makes the low codes
       disagree and the part is rejected.
     - Least-squares slope with an offset term, rejection only on residuals above the tester's 5 mV
       rms.
     - trim tests (tests/test_trim.py): a part 4 mV low and a part with 3 mV rms of seeded noise trim
       to the code of the same part without it, and a clipped output is rejected; doc/failures.rst 1.6;
       trim bench at all twelve points with the new fit, -0.341 to 0.263% (CI run on 35f565e)
   * - DR29 Power-up hold judged only to the release
     - medium
     - power_up_hold stopped at the power-up detector's release, near one NMOS threshold of VDDD and
       below the logic's 1.08 V, so the rest of the ramp was never looked at.
     - The powerup benches run the sequencer in reset to 8 us past the end of 1, 5 and 50 us ramps,
       where only the clamp state may appear, and print the VDDD at the release.
     - powerup, powerup_fast and powerup_slow benches, rows power_up_hold, power_up_hold_fast and
       power_up_hold_slow (0.083 to 0.168 V, release at VDDD of 0.53 to 0.80 V, CI run on d413cc0);
       doc/failures.rst 1.3
   * - DR30 Clamp exit read before its edge
     - medium
     - clamp_exit reads G at t_clamp_end, the instant SEL starts to fall, so the switches are still on.
       With the dummies XDG and XDI deleted, G steps by about -8.5 mV at ff_hot and the row still
       reads 0.0015 mV.
     - The start-up benches print clamp_step_mv, the step of G and IN of pixels 0, 1, 7 and 8 across
       the clamp's end, from their trend 100 to 300 ns after the edge extrapolated back to it, and the
       row clamp_step holds it within 1 mV at every corner. clamp_exit keeps the pre-edge figure.
     - startup bench, row clamp_step: the imaging pixels' G and IN step by 0.12 to 0.61 mV at every corner, the test pixel's G by -3.691, -1.107 and -2.717 mV at tt, ss_cold and ff_hot (CI run on 8f820e2). A copy of 4dfcc83 without the dummies reads -34.9 mV at
       ff_hot (doc/failures.rst 1.12). The test pixel's G misses the row (open, signoff/pending
       clamp_step): a pixel with its switches and dummies gated from VPIX met it at every corner
       (-0.418 mV worst, CI run on 1eaa2a2) but let the frame deck stop (doc/failures.rst 1.7)
   * - DR31 Dead GREFT start-up path passes every row
     - high
     - With XMBS's gate on VSS, GREFT reaches the clamp's end 304 mV short at ff_hot, while startup,
       clamp_exit and startup_mismatch stay met, since time_us reads only IN0, IN1 and IN7 and no row
       reads greft_exit_mv.
     - Rows gref_exit and greft_exit, within 2 mV, in the 5, 1 and 50 us start-up benches, and IN8 in
       the settling comparison.
     - startup, startup_fast and startup_slow benches, rows gref_exit, greft_exit, gref_exit_fast_ramp,
       greft_exit_fast_ramp, gref_exit_slow_ramp and greft_exit_slow_ramp: 0.067 to 0.160 mV and -0.193 to -0.212 mV at every corner (CI run on 8f820e2); planted fault
       tests/faults/gref_xmbs_vss.patch, caught by greft_exit_fast_ramp (-450, -551 and -312 mV at tt, ss_cold and ff_hot, CI run on 8f820e2)
   * - DR32 Trim hold judged on one sample
     - high
     - The hold divided one code-12 sample by I x T_INT / 1 pF, so a part trimmed right with a +10 mV
       reset offset read +1.04% and failed, and the fitted offsets of -0.7 to -1.5 mV moved every
       trim figure by -0.08 to -0.16%.
     - The hold takes the gain as the slope between injector codes 4 and 12, with ITEST read at both
       at the hold's own supply and temperature, and prints the offset beside it. README 2.1 carries
       the offset term in the trim budget.
     - trim bench tests (tests/test_trim_bench.py): a part with a +10 mV offset reads 0% and its
       offset, and a +1.1% slope with -2 mV reads +1.1%; trim bench, the four locked rows at every
       corner: -0.216 to 0.359%, offsets -0.39 to -1.78 mV (CI run on 8f820e2, README 2.1)
   * - DR33 CI over its time
     - medium
     - CI took 64 min on e0969f6, the trim taking 246 of about 463 core-minutes because each of its
       twelve points repeated the fit, and the 1 Gohm frames started last.
     - One trim run a corner fits once at 27 C and 3.3 V and holds at the four points side by side
       (the four locked rows). signoff starts runs in the order of the rows, the locked limits' first,
       so the project's rows on the longest benches come first, and the 1 Gohm frame is a bench of its
       own rather than an at point.
     - trim 188 core-minutes in place of 246; CI run on 8f820e2 green in 64 min 35 s (spec 49 min 7 s, faults 14 min 45 s), over the 45 minutes: open (README 2.4, signoff/pending ci_time)
   * - DR34 1 Gohm frame stop
     - medium
     - The 1 Gohm frame at tt stops at exactly 61.0162 us in every run, and other shunts stop at other
       edges, each 16 ns after a CLK fall.
     - Reproduced in short decks and traced: a Newton iterate runs to 1e7 V and more, and the kit's
       PSP103 model returns NaN (in the powerup bench at ff_hot, for XM2 of the clock level shifter).
       Pad and wire loads, 1 fF on every node and iteration and tolerance settings each moved a stop
       without removing the kind, so none was kept.
     - doc/failures.rst 1.7 with the three attempts; frame_1g bench, rows frame_1g_drift and
       frame_1g_inl: 0.159 and 0.080 mV, 0.008 and 0.007% FS at ss_cold and ff_hot (CI run on c95b427); open at tt, where the run now stops at 151.016 us (signoff/pending frame_stop)
   * - Settling with the detector lit
     - high
     - At 50 nA the held input moved after the sample, 0.131% at tt and 0.187% at ff_hot.
     - Input cascode on VCN, dummy on P, clamp decode CL (doc/failures.rst 1.14).
     - settle bench, row settling at 50 nA, 25 nA printed
