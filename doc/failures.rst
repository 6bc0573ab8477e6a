=======================
Kaimir design failures
=======================

1. Design failures
==================

Each design failure met on the way is noted below with its cause and its fix, block by block. The runs
named are `signoff sim` runs of the bench at the corner given.

1.1 Charge amplifier, reset switch and C_FB
-------------------------------------------

A_OL of 45.8 dB at VDD - 0.35 V (loop bench, tt).
  Cause: the output PMOS cascode sat in triode with 50 mV across it. The mirror and the cascode needed
  0.21 V each, and the bias put 0.30 V on the mirror.
  Fix: the mirror runs 8 uA on 96/1 (0.12 V to saturate), and VCP comes from a triode top device over a
  replica cascode. A_OL at the top of the swing is now 75.5 to 82.6 dB over the three corners.

A_OL of 74.4 dB at mid-swing (loop bench, tt).
  Cause: the folding sinks sat at 0.26 V against 0.22 V to saturate, so their output conductance set
  the output resistance.
  Fix: VCN from a 1/6 diode puts the sinks near 0.6 V, and a wider input pair adds gm. A_OL is now
  about 85 dB.

A_OL of 13 and 35 dB at ff_hot (loop bench).
  Cause: the operating point failed and fell back to a transient one, in which the fixture's 1 F servo
  capacitor never charged.
  Fix: the servo drives INN directly, and A_OL is V(OUT) / (V(INP) - V(INN)) with the AC source on INP.

No loop crossing found at ss_cold once the C_FB fixture was added (loop bench).
  Cause: eight high-gain loops in one matrix defeated gmin and source stepping.
  Fix: .nodeset on every amplifier output and summing node.

A 6 mV output step in place of about 1.1 V (settle bench, tt).
  Cause: RST started low, which left the summing node with no DC path, so the .ic on C_INT was lost.
  The pixel's gate node P also floated low and turned the mirror on.
  Fix: RST starts high (reset phase at t = 0), and P gets an .ic at VPIX.

C_FB step of 0.917% at code 0 (loop bench, tt).
  Cause: the unit was sized for area alone, but the capacitor adds about 40 aF/um of perimeter, so the
  unit came out at 8.11 fF.
  Fix: unit plate 2.22 um (7.75 fF) and fixed plate 24.18 um (0.881 pF), both sized with the perimeter
  term.

The settling row read exactly 0% at tt and ss_cold (settle bench), which could not tell a settled
output from one that was never measured.
  Cause: the output is flat to every printed digit 1 us after select, so the error at 1 us is zero
  within the simulator's resolution, and the figure carries no margin.
  Fix: the bench also prints the time from SEL closing to the last exit from the 0.1% band on a 1 ns
  grid (t_settle_code0_ns and t_settle_code31_ns), 403 and 315 ns at tt, 410 and 323 ns at ss_cold,
  407 and 316 ns at ff_hot. A scratch copy of the amplifier with its tail cut to a quarter (w = 28 um,
  two fingers) read 958 and 761 ns and an error of 0.073% at tt, so the figure follows the amplifier.

The readout copies of the loop bench lost their operating point at ss_cold once the selected pixel's
C_INT was added on SUM (loop bench, ss_cold).
  Cause: Newton, gmin and source stepping failed with ten loops in one matrix, and the transient
  fallback left the 1 Gohm, 1 pF readout loops up to 1 V off V_BUS.
  Fix: the DC resistor across C_FB is 10 Mohm, whose pole at 16 kHz is two decades under the
  crossover (the code-0 margin moved by 0.13 degrees), and the bench prints no margin unless every
  summing node sits within 50 mV of V_BUS.

1.2 Sequencer in d_cosim
------------------------

The whole-channel transient stopped advancing at the first sequencer output event and ran at full CPU
(frame bench, tt).
  Cause: ngspice's Icarus shim spins in its step routine when one output port of the Verilog module
  is wider than 32 bits. The wrapper had a single 36-bit output port. A 32-bit counter ran, and a
  33-bit one hung.
  Fix: the wrapper has two 18-bit output ports, the select and hold enables in one and the status
  and settings in the other. The XSPICE instance keeps one 36-bit output vector, since a second
  vector there is taken as the inout port.

1.3 Level shifters, phase gating and sequencer
----------------------------------------------

A select enable raced the end of the select phase (drivers bench, tt, race margin -0.06 ns).
  Cause: the enable's shifter rose in 1.1 ns, as fast as the clock's path to the gate, so at each
  CLK rise the next pixel's SEL could pulse.
  Fix: the shifter's latch PMOS is 0.3/6, which gives a slow rise and a fast fall. The clock shifter
  has a 3 um pull-down. The margin is 1.7 to 2.3 ns over the three corners.

RST opened in the select phase of the blank slot (first cut read against the frame timing).
  Cause: RST followed the clock in every slot, and only the clamp state held it.
  Fix: the sequencer also sets CLAMP in slot 9, and the phase gating treats CLAMP as a reset request
  behind the same break-before-make delay.

Every HOLD would have been set in the blank slot that follows the clamp.
  Cause: HOLD[k] follows SELEN[k] by one slot, and SELEN is all ones in the clamp.
  Fix: HOLD ignores SELEN while the clamp state is left, and the logic bench checks that slot.

The drivers took 20 ms a time point, and the drivers bench did not finish 61 us in 11 min.
  Cause: 663 MOSFETs (a power-up detector with a MIM capacitor in every shifter, nine starved delays
  with MIM loads) and XSPICE cutting trtol to 1.
  Fix: one shared power-up detector (kaimir_por), 9-device shifters whose latch makes the enable
  delay, and two delays in place of eleven, 370 MOSFETs in all. `set xtrtol=7` restores the default
  truncation tolerance.

The shifter outputs rose with VDD before the power-up detector released, to 1.22 V at ff_hot and
1.27 V at ss_cold with a 1 us supply ramp, 0.83 and 0.52 V with a 5 us ramp, and 0.20 and 0.45 V with
a 50 us ramp (powerup bench). The drivers bench, with its 10 us ramp, read 0.71 V at ff_hot.
  Cause: two windows. XML charges SENSE at a few nA, so during a fast ramp SENSE stayed low and POR
  stayed released until VDD reached about 1.1 V, and the shifters followed their inputs. Below the
  thresholds (about 0.75 V at ss_cold) nothing drives a shifter's output, and the PMOS gates that it
  loads coupled it to about 60% of VDD, even with the slow ramp.
  Fix: a 38 fF capacitor from SENSE to VDD in the detector, which lifts SENSE with the ramp, and a
  24 fF capacitor from every shifter output to VSS. The powerup bench ramps both supplies over 1, 5
  and 50 us with every shifter input high, and reads at most 0.147 V at tt, 0.156 V at ss_cold and
  0.126 V at ff_hot. The detector now releases at VDDD of 0.53 to 0.80 V over the corners and ramps,
  below the 1.08 V minimum.

The drivers bench stopped with 'timestep too small' at a clock edge at 69 us once the shifter
capacitors were added (drivers bench, tt). The same deck without them ran through.
  Cause: the truncation tolerance of 7 with a 20 ns step limit, which no longer matched the frame
  bench's steps that the drivers bench copies.
  Fix: xtrtol 3 with a 10 ns step limit, as in the frame deck. A run takes 337 s at tt (263 s
  before), 437 s at ss_cold and 343 s at ff_hot.

The drivers bench no longer checked the sequencer that it ran (drivers bench, CI run on ff7f808):
seq_runs printed 0 and clamp_hold_v printed VDD at every corner, and no row read either.
  Cause: its windows were written for two clamp frames after the sequencer had moved to one, so
  every edge was looked for one frame late and HOLD was read inside the first frame. The
  break-before-make measures also started from ta = -1 and tb = 1, so a SEL edge that never came
  gave a gap of 2 s and passed drivers_gap.
  Fix: the sequencer's timing (slot, clamp frames, first valid frame) and the benches' schedule
  are kept in benches/timing.inc, which every bench reads and whose sequencer values a test holds
  to rtl/kaimir_seq.sv. The drivers bench takes every window from it, stops when a measure that a
  figure uses did not run, and leaves a slot whose edges fall outside it out of the gap while
  clearing the sequence flag. The sequence flag and the SEL and RST glitches have rows. The bench
  reads seq_runs 1 at every corner, SEL excursions of 0.9 to 1.3 mV and RST excursions below 1 uV,
  with a gap of 14.1 to 17.9 ns (drivers bench, tt, ss_cold and ff_hot), and with
  SELEN[4] set one slot late (tests/faults/seq_selen_late.patch) seq_runs 0 and a SEL excursion
  of 3.34 V (drivers bench, tt).

power_up_hold was judged only until the power-up detector released, near one NMOS threshold of
VDDD and below the logic's 1.08 V minimum, so the rest of the ramp was never looked at.
  Cause: the window ended at the release, and the shifters' inputs were all held high by sources,
  which is no state that the sequencer can be in after the release.
  Fix: the powerup benches (1, 5 and 50 us ramps, one deck each, since d_cosim cannot restart the
  sequencer for a second transient in one deck) run the sequencer in reset behind its buffers and
  judge every output up to the release, and HOLD, INJ_EN, MEAS_EN, INJ_CODE and TRIM from the
  release to 8 us past the end of the ramp. Only the clamp state (every SEL and RST set) may appear
  after the release. The benches print the VDDD at the release as por_vddd_v, 0.53 to 0.80 V over
  the corners and ramps, and read 0.083 to 0.168 V at most on any judged output, with every SEL and
  RST set after the ramp (powerup, powerup_fast and powerup_slow benches, tt, ss_cold and ff_hot).
  Between the release and 1.08 V the sequencer runs below its rated supply. It is held there by its
  asynchronous reset, since RST_N stays low until at least 5 us after both supplies are up, and an
  asynchronous reset sets every register to the clamp state without a clock edge, so no output
  depends on a clock edge taken at low supply. The benches cannot show a register at low supply,
  because the sequencer is its RTL in d_cosim. The buffers, shifters and phase gating between it
  and the switches are transistors.

1.4 Pixel
---------

The select switches pushed IN positive and lost charge from every packet (injection bench, tt).
  Cause: 8 um select switches put about 28 fC on the H and L island when SEL opened, a 0.96 V step on
  about 30 fF. The reclose of S_P drew it back through M_P2, so the mirror pushed IN up by 9 mV, and
  the bus-side share (about 16 fC, 1.6% of full scale) was lost to the reset.
  Fix: both switches 2/0.45 um (2.2 kOhm at ss_cold and 3.0 V). The loss is 2 fC (0.2% of full scale)
  and the push is +5 mV at 10 nA. A push of the right sign needs an edge that the sequencer does not
  make, so the remaining push stands in signoff/pending.

The detector-bias bench simulated five frames for a figure that is steady after three.
  Fix: three frames, with the same sigma on three samples.

The clocked 2 nA pixel rested at +3.1 mV at tt and +3.7 mV at ff_hot (pixel bench, DR15).
  Cause: the select switches' channel charge stepped the H-L island down as SEL opened, and the reclose
  of S_P returned it through M_P2, whose mirror then over-fed G every frame.
  Tried: capacitors of 3 fF from an in-pixel inverse select to H and to L. The 2 nA pixel read
  -7.7 mV at tt, and in the start-up bench the excess stepped P up by 47 mV at the clamp's end, where
  S_P is closed, so the 2 nA node fell to -16 mV and the row read 171 us at tt. One capacitor of the
  smallest MIM size (1.95 fF) on H read -0.89 mV at tt and -1.19 mV at ss_cold, still too much.
  Fix: a PMOS dummy on H (1.8/0.45 um, source and drain on H) driven by an in-pixel inverter of SEL
  from VPIX. It turns off as SEL opens and returns holes to the island, and its charge tracks the
  switches' over the corners. The 2 nA pixel reads -0.22 mV at tt, +0.30 mV at ss_cold and -0.63 mV
  at ff_hot, and the 50 nA pixel +0.41, +0.31 and +0.49 mV (pixel bench). Widths of 1, 1.5 and 2 um
  gave +0.92, +0.25 and -0.48 mV at tt, and 2 um gave -1.03 mV at ff_hot.

The reclose of S_P after a select left IN pushed positive at 10 and 50 nA, +4.54 and +5.91 mV at tt,
+3.42 and +4.35 mV at ss_cold and +5.77 and +7.63 mV at ff_hot (pixel bench, vin_push_10na_mv and
vin_push_50na_mv, CI run on d413cc0), where a negative push had been planned.
  Cause: the channel charge of S_P itself. As HOLD falls, the channel takes its holes from P and the
  H-L island, which it has just joined, so P steps down by 18.9 mV at 10 nA and 31.6 mV at 50 nA,
  and M_P1 over-feeds G until the M_P2 diode has restored P. The current error follows the mirror's
  transconductance, so the push grows with current. The push is read from the level of IN at the
  reclose, which the opening of S_P had left 3.1 and 2.1 mV low, so part of it is IN returning to
  rest. Four scratch copies of the pixel bench, each with its change in all three pixels (pixel
  bench, tt), isolate it. With an ideal switch (ngspice sw, 10 kOhm) in place of S_P the push read
  +2.09 and +1.04 mV and the step on P 5.0 and 9.6 mV. S_P at half width (0.3/0.6 um) read +3.23
  and +3.56 mV. A HOLD fall of 500 ns in place of 2 ns read +4.70 and +6.60 mV, because the channel
  holds the same charge however slowly it forms. Without the select-charge dummy the push rose to
  +5.80 and +7.54 mV, and the 2 nA pixel's bias to +2.29 mV, so the dummy lowers the push.
  Fix: none to the pixel. The push can cost charge only through the detector's shunt, so the rule on
  its sign is replaced by efficiency rows on copies at 10 and 50 nA with a 10 Mohm shunt in the
  injection bench (injection_10na and injection_50na, at least 99.5%). They read 99.937 and 99.974%
  at tt, 99.936 and 99.983% at ss_cold and 99.744 and 99.981% at ff_hot (injection bench, 6210b40).
  The lowest is a shortfall of current (9.974 nA), so it comes from the mean detector bias and not
  from the push. Scratch copies of the injection bench at tt read 99.946 and 99.962% with S_P at half
  width and 99.954 and 99.950% with the ideal switch, so neither is worth a change.

1.5 Bias and start-up
---------------------

The VPIX loop read 2.6 degrees of phase margin (bias bench, every corner).
  Cause: the bench's open-loop copies took their reference as `XB.VREF`, which ngspice reads as a new
  node shared by every copy, so the copies formed a loop of their own.
  Fix: each copy has its own 2 nA reference diode. The margin reads 67.6 degrees or more.

The 2 nA pixel settled 137 us after the supply ramp, and not at all once the select switches were
narrowed (startup bench, tt).
  Cause: the reference PMOS diode's well sat on its own source, and 2 nA charged its 100 fF of
  gate-to-well capacitance at 20 mV/us, so VPIX came up 36 us after the ramp. A pixel whose mirror
  carries nothing then stays dead after RST_N, because H rises through M_P2 whenever S_P is closed and
  P turns M_P1 off. Only the clamp state (P = H = V_BUS) charges G, at the 2 nA point.
  Tried: twenty reference diodes at the same density, which moved nothing, because the charge to move
  scales with the current.
  Fix: four pixel-size reference diodes with their well on the low-impedance VPIX, which settles 9 us
  after the ramp, and a clamp state that the sequencer holds for two frames after RST_N. Three clamp
  frames were tried first and gave 101 us, because the 5 nA pixel rings for 27 us after the release.
  The row is met at tt (81 us) and stands in signoff/pending at ss_cold and ff_hot.

The VPIX loop lost its margin once the reference node was light (bias bench, 45 degrees).
  Cause: the high-impedance reference node couples back from the pass gate through the input pair.
  Fix: a 4 pF Miller capacitor, 65.6 degrees or more over the corners.

VPIX overshoots by about 0.5 V during the supply ramp at ff_hot (startup bench, 103 us).
  Cause: the 200 nA tail cannot slew the pass gate against the 4 pF Miller capacitor while VDD ramps,
  so every detector node is pushed about 100 mV positive and drains at 2 mV/us.
  Tried: a tail of 0.6 to 1 uA, which removed the overshoot but left 43 to 57 degrees of margin. A
  boost that pulled the load diode DA collapsed the tail and dragged REF down through the input pair
  (113 us). With its own mirror but a slow sense node, the boost held GATE at VDD 1.5 us too long and
  VPIX undershot to 1.51 V (87 us). A catch-up diode from VPIX to REF cost 21 dB of loop gain at ff_hot
  through its leakage and was removed.
  Fix: an overshoot clamp. A pixel-size PMOS from VPIX with its gate on V_BUS carries 2 nA against a
  20 nA sink in regulation. About 70 mV above the VPIX level its surplus enters a diode and is
  mirrored ten to one into GATE through a mirror of its own. The row then reads 83 us at ff_hot and
  81 us at tt. The sense conductance lowers the loop's crossover from 44 to 31 kHz, and the margin
  reads 62.0 degrees or more (bias bench).

The 2 nA pixel settles 115 us after the supply ramp at ss_cold, with no VPIX overshoot (startup
bench).
  Cause: at 3.0 V VPIX comes out of the ramp 0.11 V low, so the detector nodes start near -0.4 V. In
  the clamp state G is charged only at M_P1's 2 nA point, so the 2 nA node is still at -111 mV when
  the clamp ends and rings out past 100 us. An ideal VPIX from the start of the ramp, in a scratch
  deck, still gave 113 us.
  Tried: a 50 fF capacitor from REF to VDD with a 1 uA tail in place of the clamp. It met the row at
  every corner with the 5 us ramp (81 us at ss_cold), because the VPIX excess left at the end of the
  ramp charges G in the clamp state. It read 103 us at ff_hot with a 1 us ramp, and it couples VDD into
  the reference, so it was not kept.
  Fix: in the clamp state, the only time SEL is high while HOLD is low, two series switches in each
  pixel join G to a gate reference and two join IN to DCOM. kaimir_gref buffers a replica of M_N1 at
  2 nA (GREF, and GREFT on VTC for the test pixel) with a PMOS-input follower of 1 uA. Every loop then
  leaves the clamp at its 2 nA point with its detector at zero bias, and the clamp lasts one frame
  instead of two. The startup row reads 59 us at tt and 55 us at ss_cold, and 57 to 69 us over ten
  mismatch samples at tt (startup bench). The 5 and 50 nA pixels set the time, as they ring while
  their loops leave the 2 nA point.

The open-loop copies of the VPIX regulator showed the loop gain back near 0 dB at about -180 degrees
from 250 kHz to 2.5 MHz, then flat at -3.8 dB up to 1 GHz (bias bench, tt).
  Cause: the copies were not independent. All four shared V_BUS, a 50 Ohm node, and the cell's tail
  bias NB, and all four were excited in the same AC sweep. The 1 A current injection into FB of one
  copy reached V_BUS through the reference diodes' wells and drove the other copies. With V_BUS and NB
  of their own, the copies gave 70.3 kHz and 82.5 degrees at no load, within 0.4 dB of the closed-loop
  probe. With their own NB alone they still read flat at -3.8 dB, and with their own V_BUS alone they
  still returned to 0 dB.
  Fix: the copies are gone. The bias bench breaks the loop at the cell's FB port with a probe source
  between VPIX and FB and runs the voltage and current injections as separate sweeps on the whole
  cell. The loop crosses over at 70 to 74 kHz with 82.5 degrees of phase margin or more and 22.9 dB of
  gain margin or more (bias bench, tt, ss_cold and ff_hot). The phase margins quoted above for the
  copies (62.0 to 67.6 degrees) are superseded.

The gate-reference followers' loops gave no gain margin (gref bench, tt).
  Cause: the sweep ended at 1 GHz, and the GREF loop's phase reaches -180 degrees only at 1.1 GHz,
  42 dB below unity gain. The bench stopped on its own check instead of printing a figure.
  Fix: the gref bench sweeps to 10 GHz. The followers cross over at 200 to 600 kHz with 80.7 degrees
  of phase margin or more and 39.1 dB of gain margin or more (gref bench, tt, ss_cold and ff_hot).

With the detector common 100 mV above VSS, the 2 nA pixel settled 132 mV above GREF at tt, and the
detector nodes settled 133, 131 and 147 us after the supply ramp at tt, ss_cold and ff_hot (startup_detcom
bench on a scratch copy of bbaf753 with the earlier kaimir_gref).
  Cause: the imaging replica's source was on VSS while each imaging pixel's M_N1 sits on DCOM, so GREF
  sat below the pixels' 2 nA gate level by the 100 mV offset plus the body effect, and every loop left
  the clamp far below its 2 nA point.
  Fix: the replica's source is on a DCOM port of kaimir_gref, tied to DETCOM in the channel, its body
  staying on VSS as in the pixel. At tt GREF then reads 0.537 V at clamp exit against 0.403 V with
  DETCOM on VSS, the 2 nA pixel settles
  2.2 mV below it, and the detector nodes settle in 57, 55 and 63 us at tt, ss_cold and ff_hot, as with
  DETCOM on VSS (startup_detcom and startup benches on bbaf753).

1.6 Trim
--------

The test pixel gave no charge for three frames after MEAS was released (trim bench, tt, fit run).
  Cause: the loop of a pixel whose mirror carries nothing could start only in the clamp state (see
  1.5), and the fit released MEAS after the clamp had ended.
  Fix: the fast VPIX reference and the two-frame clamp of 1.5. A fit run with MEAS at codes 4, 8 and 12
  in frames 1 to 3 then read the pixel at code 12 within 3 uV in the second and third frames after the
  release, and the code-4 samples no longer read low (C_FB 1.0140 pF at code 4 against 1.0096 pF at
  code 12, tt, 3.3 V, 27 C).

One trim supply and temperature point cost about 45 CPU minutes in three power-ups, and the fit run
stopped with 'timestep too small' at 181 us (trim bench, tt).
  Cause: the truncation tolerance of 7 from the sign-off configuration, as in the frame bench, and a
  separate power-up for the verify step.
  Fix: xtrtol 3. The verify step now continues the fit's own power-up: ngspice runs in pipe mode,
  pauses after the last fit sample, takes the picked code on its TRIM pins and reads one more frame.
  The fit uses codes 4 and 12, so one point costs a fit and verify run of 234 us and a hold run of
  154 us.

The hold run at 3.0 V and 0 C stopped with 'timestep too small' 15 ns after a slot edge at 78 us, and
again at 150 us with a 10 ns step limit (trim bench, tt).
  Cause: Newton failed at a phase edge with xtrtol 3. With a 5 ns step limit it failed at 70 us, and
  with Sparse 1.3 at 74 us.
  Fix: the bench runs again with another setting when a run stops this way, and prints the setting
  used (fit_setting, hold_setting). In the CI run on ebe09e5 the first setting, 20 ns with xtrtol 1,
  stopped in 17 of 24 runs, and 10 ns with xtrtol 2 ran each of them through, so 10 ns with xtrtol 2
  is now tried first, then 10 ns with xtrtol 1, then 20 ns with xtrtol 1.

The trim fit gave code 0 and exit status 0 for a sample file with ITEST in pA and for a part whose
C_FB is 25% high (trim tests).
  Cause: the code pick clipped any result into 0 to 31, so a part that needed code -10.3 was
  trimmed to code 0 with a gain 22% off, and the ITEST column was used without a check of its units.
  Fix: the fit rejects a pick more than half a step past either end of the bank (1.2548 pF at code 16
  needs code -10.3), and every valid row's ITEST must be within 10% of the injector code times 4 nA
  (within 10 pA at code 0). Both errors name the value and the command exits with status 1. Parts
  that need codes -0.3 and 31.3 still trim to 0 and 31. The trim bench calls the same fit_gain and
  pick_code, so its simulated ITEST currents are held to the same tolerance.

The trim fit rejected a part whose every sample was 4 mV low ("injector codes disagree on C_FB",
0.9575 to 0.9993 pF), and 604 of 1000 seeded draws of the same part with 3 mV rms of sample noise
(trim tests, trim_offset.csv and test_noise_draws_pass, with the earlier fit on a scratch copy).
  Cause: C_FB was fitted through the origin code by code, and the codes had to agree within 2%. An
  offset of 4 mV is 4.6% of the code-1 swing of 86 mV, and the mean of three code-1 samples with
  3 mV rms is off by about 2%.
  Fix: C_FB is the least-squares slope of sample against injected charge over all valid rows with an
  offset term, and a fit is rejected only where its residuals exceed the tester's 5 mV rms. Both parts
  now trim to code 22, as the part without them does. A clipped output (43.7 mV rms) and a code-12
  group 5% low (12.4 mV rms) are still rejected, and a fit needs valid rows at two injector codes. The
  slope takes the noise that the offset no longer absorbs: of the 1000 draws none is rejected, 797
  trim to code 22, 201 to 23 and 2 to 21 (trim tests, a listed miss), for a part at code 22.30. One
  sample at the picked code cannot give an offset, so the trim bench's verify frame could no longer be
  fitted on its own. It is dropped (README 2.1), and the fit run ends 20 us earlier.

1.7 Whole channel
-----------------

The frame bench stopped with 'timestep too small' at 43 us, 63 us or 78 us (frame bench, tt).
  Cause: with the truncation tolerance at 7 and a 20 ns step limit, Newton failed at the edges of
  the phase gating's RST delay, where a slow ramp on the delay capacitor flips an inverter. gmin,
  rshunt, a larger iteration limit, trapezoidal integration and 1 ns or 100 ps bridge delays each
  failed in the same way.
  Fix: the frame deck sets xtrtol to 3 with a 10 ns step limit. It ran through in 17 min at tt and
  read within 0.2 mV of a run at trtol 1 with a 5 ns step limit (23 min).

The 2 nA pixel read 0.22 V for 0.04 V, and its detector node moved 197 mV over the judged frame
(frame bench, tt, before the start-up fixes of 1.5).
  Cause: the pixel's loop had not started by the first frame marked VALID (see 1.5).
  Fix: the fast VPIX reference and the two-frame clamp. The same frame then read 0.0389 V.

The frame bench ran over its 30-minute limit at ss_cold, against 12 min at tt (frame bench, ss_cold).
  Cause: every run used Sparse 1.3, which keeps the pivot order chosen at the 0 V start of the supply
  ramp. At ss_cold that order filled the matrix with 47494 entries against 3930 at tt, and each
  factorization took 21 ms against 0.4 ms, with the same number of Newton iterations.
  Fix: the frame deck selects KLU. The first 14 us at ss_cold then took 40 s against 254 s, the whole
  run took 14 min, and the eight readings at tt moved by at most 0.03 mV.

The frame bench took 21 to 22 min at tt, against 10 to 11 min in the CI run on f46aba1, and one trim
point took 25 min against 13 to 14 (frame and trim benches, tt, one ngspice thread each with three to
five other runs on the machine).
  Cause: two changes of the same merge, neither of them the extracted core. The sequencer's clamp
  went from two frames to one (CLAMP_FRAMES in rtl/kaimir_seq.sv), so the 160 us run holds one more
  frame read, and each CLK edge of a frame read costs 240 to 320 accepted time points against 70 to
  85 in a clamp frame, which gives 10% more Newton iterations (221617 against 200912). The pixel's
  clamp-state devices, its select-charge dummy, the gate reference and the core added 99 MOSFETs (781
  against 682), which makes each iteration 11% dearer. Neither the clamp-state devices, the dummy nor
  the gate reference adds a time point: without each of them the first 60 us take 15071, 15067 and
  15100 accepted points against 15102, and the deck with today's cells and a sequencer rebuilt with
  two clamp frames takes 200312 iterations against 200912 at f46aba1 (frame bench, tt, ngspice's
  own counts, scratch copies of the deck). The small steps cluster in the first 5 ns and at 17 to 19
  ns after each CLK rise, on the level shifters, the phase gating's select path and its RST delay.
  Together the two changes give about 1.2 times the run. The rest of the recorded doubling came from
  comparing runs made with different numbers of other runs on the machine.
  Not fixed, since both changes are the design's own. A step limit of 20 ns in place of 10 ns in the
  frame deck read every signal within 0.010 mV at tt and saved only 6% of the iterations, so it was
  not adopted. The frame and trim benches are allowed 60 minutes a run (signoff/pending ci_time).

With 1 Gohm detector shunts the frame bench ran through at tt (vin_drift_mv 0.108) and at ff_hot,
where the first valid frame drifted by 0.419 mV against the 0.3 mV of frame_drift (frame bench,
scratch copy of 73aa70d with the shunts at 1 Gohm). With 990 Mohm the same deck stopped with
'timestep too small' at 111.016 us, and with the bridge and d_cosim delays raised from 1 ps to 10
and 100 ps it stopped at 131.016 us with 1 Gohm (frame bench, tt, scratch copies).
  Cause: a Newton failure at a sharp switching event, from which no smaller step recovers. Both stops
  fall 16 ns after a CLK fall, where the phase gating's RST delay flips its inverter (RSTD half way
  down in the node voltages of the failing run). With the truncation tolerance at 7, or reltol at
  1e-3, the first 60 us stopped at 39.016 us at the same edge, or at the power-up detector's release
  at 0.68 V of VDDD, where every level shifter resolves. The power-up stop came in 5 of 8 runs with
  the supply ramp moved by up to 40 ns, and the failing node named was each time a shifter's input
  or the kit buffer that drives it. None of the suspects of the mixed-signal edges is the cause: the
  deck as it is ran through with 1 Gohm, 995 Mohm, 1.005 Gohm and 1.01 Gohm and stopped with 990
  Mohm, and bridge and d_cosim delays of 10 and 100 ps (which remove the steps of 0.3 to 0.7 ps at
  every CLK rise), a 1 mOhm clock source, an ideal capacitor in the RST delay, the kit's MIM model
  without its 55 mOhm series resistor, and shifters with an input inverter in place of the input on
  a source each still stopped in some of the same runs (ngspice's own counts and node voltages,
  scratch copies of the deck). The shunt moves only where the failure falls, and the loss of a run
  is a matter of chance at every sharp edge of the phase gating and the shifters.
  With the truncation tolerance at 7, 100 ps bridge delays and a 1 mOhm clock source the first 60 us
  took 12784 accepted points against 15097 with the deck as it is, 15% fewer.
  Not removed then. The frame deck kept xtrtol 3 with a 10 ns step limit, at which 4 of the 5 runs
  of the unchanged deck between 990 Mohm and 1.01 Gohm went through at tt, and the 1 Gohm frame was
  judged by rows of its own, so that a stop failed CI rather than passing unseen.

The stop was not chance. The 1 Gohm frame at tt stopped at exactly 61.0162 us in two CI runs, and the
frame deck stopped at 45.0162 us with 999 Mohm naming node d_selen8. On 3a4fbdb, with the pixel of
68eed67, the 1 Gohm frame stopped at 143.016 us and the 100 Mohm frame in the supply ramp at 1.49597
us, naming the inner node of the kit buffer XSB_selen8 (frame_1g and frame benches, tt, on 3a4fbdb).
The stops came back exactly in short copies of the deck run to 3 or 4, 46 and 62 us (scratch copies
of the frame deck on 3a4fbdb, the 46 and 62 us ones with the pixel of c6fe951). Up to the ramp's stop
the steps were at the 10 ns limit, and ngspice then spent 1414 Newton iterations on one point while it
cut the step to 1.25e-20 s.
  Cause: a Newton iterate runs away, and the kit's PSP103 model (OSDI) then returns NaN, so the
  node that ngspice names is only the first of its list. A 1 Gohm copy with `set ngdebug` stopped at
  43.0162 us after ten warnings that node clk is NaN, clk being behind 50 Ohm and 1.5 pF in that copy.
  With the first invalid floating-point operation trapped (a preloaded library that unmasks it, run
  under gdb), the powerup bench's stop at ff_hot (2.16691 us, on 1eaa2a2) came from a square root of a
  negative number inside PSP103's eval, for the instance XM2 of the clock level shifter (drain N2,
  gate VDDD, source CLK), at the power-up detector's release. In the Newton iterate that it was given,
  N2 stood at 1.1e7 V, CLK at -2.7e8 V and the device's inner nodes at up to 1.5e10 V, from an
  accepted point where every node was within its rails. The 100 Mohm frame's short deck, trapped the same
  way from its 18th second of CPU time, met a logarithm of -12.7 inside PSP103's eval before its stop. Every stop falls at a switching event of the level
  shifters or the phase gating: at the ramp with both delay outputs flipping (RSTD at 0.52 V and PSD
  at 0.48 V, VDD at 0.99 V), at the power-up detector's release where every shifter resolves, and
  otherwise 16.2 ns after a CLK fall, as RSTD has fallen and PSD and a SEL rise. The model carries no
  limiting of its own per-iteration changes, as the simulator's built-in MOS models do, so nothing
  holds such an iterate back. Which iterate runs away depends on the whole matrix, so a change
  anywhere (the pixel's VPIX inverters, the shunt, a 20 ns shift of the ramp, the truncation
  tolerance, Sparse 1.3 in place of KLU, a start with uic) moves the stop from one edge to another.
  Attempt 1: a 1.5 pF pad on each of the tester's inputs and on V_BUS, with 30 fF of wire on each of
  the 30 enables between the sequencer's buffers and the shifters. The frame with them stopped at
  71.0162 us and the 1 Gohm copy at 43.0162 us (scratch copies on 3a4fbdb).
  Attempt 2: 1 fF to ground on every node (cshunt). The short decks of the three stops then ran
  through, and so did the 62 us deck with 990 Mohm, 999 Mohm and 1.01 Gohm shunts and with 100 Mohm
  and the ramp 20 ns longer, each at tt with the pixel of 68eed67 (scratch copies on 3a4fbdb), and
  the whole frames at tt with 100 Mohm and 1 Gohm shunts (frame and frame_1g benches, tt, on
  fbf9b82: frame_1g_drift 0.065 mV, frame_1g_inl 0.003% FS). In the CI run on 1eaa2a2 the 1 Gohm
  frame then met its rows at every corner (0.065, 0.243 and 0.222 mV at tt, ss_cold and ff_hot), but
  the 100 Mohm frame at ff_hot stopped at 91.0157 us and the powerup bench at ff_hot at 2.16691 us,
  both of which ran through without it. With the truncation tolerance at 7 the 1 Gohm deck stopped at
  37.018 us with 1 fF, at 45.021 us with 5 fF, and at 2.87 us with 20 fF on every buffer output, 5 fF
  on every bridge output and 1 pF on each tester input (scratch copies).
  Attempt 3: the powerup stop at ff_hot was rerun with 40 and 100 Newton iterations a time point in
  place of 10, where it stopped at the same 2.16691 us, and the 100 Mohm frame's ramp stop with 40,
  where it stopped at the same 1.49597 us. reltol 1e-5, vntol 1e-7, abstol 1e-14, first-order Gear
  and a truncation tolerance of 3 each passed the powerup stop (scratch copies on 1eaa2a2), which
  moves the stop rather than removing it.
  Lead found after the CI run on 8f820e2: every level shifter's XM2 (kaimir_ls and the clock shifter
  in kaimir_nov) takes its input on its source with its gate on VDDD, the device that the trap named.
  With XM2's gate driven instead from an inverter of the input on VDDD (core devices, 0.5/0.13 and
  1/0.13 um) and its source on VSS, all five stops above ran through: the 100 Mohm frame's ramp stop
  at 1.49597 us, the 999 Mohm and 1 Gohm stops at 45.0162 and 61.0162 us, the 100 Mohm frame at ff_hot
  past 91.0157 us with 1 fF on every node, and the powerup stop at ff_hot (scratch copies of the
  decks). The drivers and powerup rows stayed met at tt (drivers_gap 15.38 ns, power_up_hold 0.136 V,
  drivers and powerup benches, tt, scratch copy of bb4baf3 with the change). In a clean-clone CI trial
  of the change together with the VPIX-gated pixel (scratch commit 19c30b0), clamp_step read -0.237,
  -0.215 and -0.175 mV, but the 1 Gohm frame at ss_cold stopped in the supply ramp at 1.79274 us,
  naming xsb_hold8.net1. Trapped the same way, that NaN came from PSP103's eval for XI2P, the output
  PMOS of the HOLD8 shifter (drain HOLD8, gate NB, source VDD), an ordinary inverter device. So the
  gate-driven input moves the stops as the other attempts do, and it is not in the design.
  Not removed. Neither the pads nor the 1 fF were kept, and the whole-channel decks are as before
  (xtrtol 3 with a 10 ns step limit in the frame deck). The 1 Gohm frame at tt stopped at 61.016 us,
  and at 151.016 us once the pixel had its input cascode (CI run on c95b427, doc/failures.rst 1.14),
  so its two rows stand open there (signoff/pending frame_stop). The trim bench, whose decks hold the
  same shifters, retries a stopped run at tighter settings. Removing the cause needs limiting in
  the model's Newton updates or level shifters whose input devices never see such an iterate.

1.8 Noise
---------

The input noise estimate read 2505 e- rms against the 1500 e- stretch row (noise bench, tt).
  Cause: the reset loop's noise frozen on the bus reads 1590 e-, 1.7 times the bus's plain kT/C,
  because the amplifier's own noise dominates it. The amplifier over the sample band adds 1190 e-, and
  the pixel mirror's noise on C_INT at 10 nA adds 1150 e-, a term that the plan's budget left out.
  Not fixed. A reset-level sample would remove only the C_FB and bus terms and still leave about
  1900 e- at 10 nA, so the stretch row stands in signoff/pending.

1.9 Core layout
---------------

Latch-up errors LU.a and LU.b in the amplifier (core sign-off, drc).
  Cause: each well and the NMOS row had a single tap at its left end, and the rows are up to 130 um
  long, so parts of the input pair and the mirror lay more than 20 um from a tie.
  Fix: taps at both ends of every well and between the matched halves of the pair, the mirror, the
  sinks and the cascodes, where they keep each group symmetric.

C_FB step of 1.10% at code 0 on the extracted bank (core bench, tt).
  Cause: each unit's top-plate landing on Metal5 sat 0.24 um from the bottom-plate strips on both
  sides over the full unit height, which added about 1.9 fF from every P node to OUT, 25% of a unit.
  Fix: the landing is 1.0 um tall and 0.68 um clear of its own column's plate. About 1.05 fF a unit
  remains, and the step at code 0 is 1.01%. The TopMetal1 that crosses the bottom plate's 0.6 um rim
  (MIM.c) to reach the landing cannot be removed.
  Not fixed against the budget. The schematic itself gives 0.880% at code 0 and 0.696% at code 30,
  and no binary bank of 31 codes can hold 0.70 to 0.88% measured against the lower code. The steps
  at codes 0 and 30 differ by the factor 1 + 30 u / C_fix, and a step of 0.70% at code 30 makes that
  factor at least 1.266, while the budget allows 0.88 / 0.70 = 1.257. The budget needs rewording
  (for example steps against the 1 pF nominal) before the bank is resized, so the core sign-off
  judges the amplifier's gain and the switch's resistance and only prints the bank's figures.

The whole channel read 3.44% of full scale at tt once the drawn core was simulated (frame bench, tt,
extracted core with 2.22 um units), against 0.94% from the schematics.
  Cause: the wiring's 1.05 fF a unit and 4 fF on the fixed plate put C_FB at 1.0263 pF at code 16,
  2.2% above the schematic's 1.0048 pF, and the judged frame runs untrimmed at code 16.
  Fix: the units are drawn at 2.06 um (6.7 fF of plate) and the fixed plate at 24.11 um, so that each
  drawn unit with its wiring is the bank's 7.74 fF. The extracted bank reads 0.8798, 1.0048 and
  1.1221 pF at codes 0, 16 and 31 at tt (core bench), within 0.1% of the schematic values it replaces,
  and the schematic alone now reads about 12% low on the trim bits.

1.10 Sequencer flow
-------------------

Setup and hold slack of 0.0000 ns at both corners (make flow).
  Cause: the timing script read sta::worst_slack_cmd, which returns seconds, so 1.6 us of setup slack
  printed as zero at four decimals and would have passed the rows at their limit of 0 ns.
  Fix: the script reads sta::worst_slack -max and -min, which return the Liberty's time unit (ns), and
  now prints 1598.218 and 0.091 ns.

1.11 Behavioural model
----------------------

The model read the 30 nA output 0.85% below the transistors (model bench, tt), and its select-phase
charge grew with current, from -5.1 fC at 2 nA to -14.5 fC at 50 nA.
  Cause: the pixel's charge was taken as the integral of the current in a source that held the bus
  at V_BUS. Most of that charge arrives in a step of a few nanoseconds as SEL closes, and the measure's
  trapezoidal sum over the stored points missed about 1% of it.
  Fix: each pixel of the block deck is read by an ideal charge amplifier of the bench (1 pF, gain
  1e6, reset with RST), so the charge is read as a voltage. The select-phase charge is then -4.93,
  -4.97 and -5.08 fC at 2, 10 and 50 nA, and the model reads the 30 nA output 0.14% above the
  transistors at tt, 0.14% at ss_cold and 0.13% at ff_hot. The charge deck was later judged at
  frame 7 and the 30 nA readout at frame 5 in place of frame 9, which took the bench from 106 s to
  71 s at tt and moved the agreement by at most 0.006%.

The amplifier's planted fault (XMPCT drawn at l = 1 um) lowered A_OL at VDD - 0.35 V from 79.9 to
71.9 dB at tt, and from 75.5 to 69.6 dB at ff_hot (core bench), so it would have failed the 70 dB row
aol_swing at ff_hot alone, by 0.4 dB.
  Cause: the slip moves VCP by less than the margin that the bias leaves the output mirror at tt and
  ss_cold.
  Fix: none to the design. The fault is judged by amp_gain_loss, the model's 1 / (A_OL beta) at the
  top of the swing held to the 0.15% that the trimmed-gain budget gives the amplifier's gain drift. It
  reads 0.083, 0.061 and 0.138% without the fault at tt, ss_cold and ff_hot, and 0.209% at tt with it
  (model bench).

1.12 Pixel clamp switches
-------------------------

The test pixel's G left the clamp 5.3 mV below GREFT at ss_cold (startup bench, ss_cold, with GREFT
driven from an ideal source at its gref-bench level of 1.512 V), and 226 mV below it 5 us into the
clamp frame.
  Cause: XCG2 was an NMOS gated by HOLDN, which swings only to VPIX (2.14 V at ss_cold). Passing
  GREFT it had about 0.6 V of gate drive against a body-raised threshold near 0.9 V, so G was charged
  mostly by M_P1's 2 nA. The imaging pixels' GREF near 0.5 V was passed within 0.2 uV.
  Fix: XCG2 and XCI2 are transmission gates, each with a 0.6/0.45 um PMOS on HOLD whose well is on
  VPIX. In the same run G8 leaves the clamp 0.002 mV from GREFT, and 0.06 mV off 5 us in.
  clamp_exit reads -0.0087, -0.0089 and -0.0096 mV at tt, ss_cold and ff_hot both before and after
  (startup bench), because GREFT itself has reached only 0.44, 0.44 and 0.56 V when the clamp frame
  ends, 908, 1074 and 578 mV below its level at the end of the run (greft_exit_mv), while GREF is
  within 0.07 mV of its own. The replica that sets GREFT is charged by its own 2 nA from 0 V to
  VTC plus one gate-source voltage. The row therefore guarded the imaging pixels and the switch, but
  the test pixel still left the clamp far from its 2 nA point.
  The PMOS's edge on GX reaches G when SEL next closes, and it moved the 2 nA efficiency with a
  10 Mohm shunt from 99.54 to 99.10% at tt (injection_low bench).

GREFT was 908, 1074 and 578 mV below its settled level when the clamp frame ended at tt, ss_cold and
ff_hot (startup bench, greft_exit_mv, CI run on d413cc0 and again on bbaf753).
  Cause: the test replica's node RT rises from 0 V to VTC plus one gate-source voltage, 1.35 V at tt,
  on its own 2 nA, far slower than the clamp frame.
  Fix: a start-up path in kaimir_gref. A replica-size NMOS senses GREFT against VTC with a 1.8 nA load,
  and until GREFT nears its level the sense node holds an NMOS switch on that feeds RT from a mirror
  of the buffer tails. In a scratch deck of kaimir_bias and kaimir_gref at tt the switch carried at
  most 49 nA, RT stood 82 mV above its level 5 us after the ramp, and SN fell below 1.5 V 5.1 us after
  the ramp. GREFT is then 0.20, 0.20 and 0.21 mV below its level at the clamp's end at tt, ss_cold
  and ff_hot (startup bench on eef8a42), and 0.20 and 0.23 mV below it with the 1 and 50 us ramps at
  tt (startup_fast and startup_slow benches on eef8a42). The settled GREFT rose by 0.1 mV, and by less
  than 1 uV against the gref bench's pixel-size replica on the same VTC, and the follower loops read
  81.8 degrees and 40.0 dB or more (gref bench on eef8a42 at the three corners). The start-up times
  are unchanged. Over ten mismatch samples at tt GREFT is 0.17 to 1.26 mV below its level at the
  clamp's end and the start-up takes 57 to 61 us (startup bench on eef8a42), and the frame bench meets
  its rows at tt with a 1.19% FS error (frame bench on eef8a42). The trim bench, whose test pixel now
  leaves the clamp at its 2 nA point, has not been run on it.

GREF stood 4.73, 3.25 and 2.49 mV above the gate of a pixel-size M_N1 on an exact 2 nA at ff_hot, tt
and ss_cold, and GREFT 2.74, 1.70 and 1.07 mV above its own (gref bench, gref_err_mv, on 8c17222).
  Cause: the replicas ran 9.8, 7.8 and 6.4% above 2 nA (operating points of a scratch copy of the gref
  bench with ammeters). The bias input arrives 4.4 to 5.9% above 5 uA through its 10 Mohm from VDD,
  XMN0 carried 1.6 to 3.0% more than its share with its drain at VDD less a PMOS diode against the
  input diode's 0.63 to 0.78 V, and the replica PMOS 0.3 to 0.6% more than its diode. The followers
  added 0.48 to 0.87 mV on GREF and -0.69 to -0.76 mV on GREFT, from the unequal drain voltages of
  their NMOS loads, whose diode side sat near 0.63 V against outputs of 0.29 and 1.14 V at ff_hot (0.91
  and -0.69 mV in a scratch deck of the follower alone).
  Fix: XMN0 is cascoded from a stacked copy of the input diode, so that its drain sits at the diode's
  voltage, and the 200 nA PMOS diode has 108 fingers in place of 100. The GREF follower's loads are
  20/8 um, and the GREFT follower's loads stand on a 4/2 um diode, so that DT sits near GREFT.
  gref_err_mv now reads 0.25, -0.41 and -0.64 mV at ff_hot, tt and ss_cold (GREF 0.25, -0.25 and -0.51
  mV), with phase margins of 82.3, 81.9 and 81.4 degrees against 82.8, 82.3 and 81.8 before, and gain
  margins of 39.4, 39.9 and 40.5 dB against 40.0, 40.5 and 41.1 (gref bench on 37257e3 and 8c17222).
  The cascode bias draws 1 uA more. In the startup bench at ff_hot the 2 nA pixel's settled G at the
  clamp's end now sits 0.1 to 0.2 mV from GREF, against 4.5 to 4.7 mV below it before (node voltages,
  scratch copies). GREF did not set the drift of the next entry. Without the pixel's dummies this
  change raised it from 0.419 to 0.464 mV at ff_hot with 1 Gohm shunts, and with them it reads 0.206 mV
  against 0.171 mV with the old GREF (frame bench, scratch copies of 8c17222 with one or both changes,
  and 37257e3), because the old GREF's error had partly made up for the clamp switches' charge.

With 1 Gohm shunts the first valid frame drifted 0.419 mV at ff_hot against 0.3 mV (frame bench at
r_shunt 1 Gohm, scratch copy of 73aa70d), and 0.453 mV with GREF from an ideal 2 nA replica and
follower (frame bench, ff_hot, 1 Gohm, scratch copy of 8c17222). With the 100 Mohm shunts it drifted
0.287 mV.
  Cause: the clamp switches' channel charge. As SEL falls at the clamp's end, XCG1 and XCI1 leave their
  charge on G and IN. In the frame deck IN0 stepped by -3.1 mV and G0 by -9.5 mV within 10 ns of the
  clamp's end, and the 2 nA pixel's level at its select end then moved by +5.10, -0.08, -1.47, +0.02
  and +0.45 mV from frame to frame, the last in the judged frame (node voltages of in0 and xch.xpix0.g,
  frame bench, ff_hot, 1 Gohm, the scratch copy with the ideal GREF). The startup bench shows the same
  steps at ff_hot (-2.8 and -8.5 mV).
  Fix: NMOS dummies of the switches' size on G and IN, gated by SELN, which take the charge back as SEL
  falls. At the clamp's end IN0 now steps by +0.19 mV and G0 by +0.10 mV, and the steps on IN0 at every
  select edge fall from 5.2 to 2.1 mV (startup bench, ff_hot, scratch copy of 37257e3). With the old
  GREF the first valid frame drifts 0.171 mV at ff_hot with 1 Gohm shunts (frame bench, scratch copy of
  8c17222 with the dummies). With the gate reference of the entry above as well the first valid frame
  drifts 0.206 mV at ff_hot and 0.205 mV at ss_cold with 1 Gohm shunts (inl_pct 0.018 and 0.011), and
  0.126 mV at ff_hot with 100 Mohm (inl_pct 0.025) (frame bench on 37257e3). Start-up takes 63 us at
  ff_hot, as before, also with DETCOM 100 mV up (startup and startup_detcom benches on 37257e3 and on a
  scratch copy of 8c17222).
  The dummies move the clocked 2 nA detector bias by about +0.3 mV. At ff_hot it goes from -0.62 to
  -0.31 mV and the 2 nA efficiency with a 10 Mohm shunt from 98.27 to 99.36%, and at ss_cold from +0.41
  to +0.68 mV and from 97.57 to 96.70%, within the 1 mV and 95% of their rows (pixel and injection_low
  benches, schematic, scratch copy of 8c17222 and 37257e3). The G dummy causes the shift: with the IN
  dummy alone the 2 nA bias reads +0.35 mV at ss_cold and -0.64 mV at ff_hot and the efficiency 97.51%
  at ss_cold, but G still steps by -8.5 mV at the clamp's end and start-up takes 75 us at ff_hot
  (pixel, injection_low and startup benches, scratch copy of 37257e3 without XDG). Both dummies are
  kept, because start-up is the tighter budget (DR18).

The clamp_exit row could not see the clamp switches' charge. With XDG and XDI deleted, G stepped by
about -8.5 mV at ff_hot as the clamp ended, and clamp_exit still read 0.0015 mV (the design review's
run of the startup bench at ff_hot on a scratch copy of e0969f6, not repeated here).
  Cause: clamp_exit reads G at t_clamp_end, the instant SEL starts to fall, while the switches are
  still on.
  Fix: clamp_exit keeps the pre-edge figure for the test pixel's level, and the startup benches print
  clamp_step_mv, the step of G and IN of pixels 0, 1, 7 and 8 across the clamp's end. Each node's
  trend from 100 to 300 ns after the edge, a parabola through three points, is extrapolated back to
  the edge and its clamped level before the edge is subtracted, so that the loops' own motion after
  the clamp (about 5 mV in 100 ns on the 50 nA pixel's IN) is not counted. The row clamp_step holds
  it within 1 mV at every corner. A copy of 4dfcc83 without XDG and XDI reads clamp_step_mv -34.9
  mV at ff_hot (the test pixel's G), with the imaging pixels' G at -8.55 mV, and fails the row
  (startup bench, ff_hot, scratch copy).

The test pixel's G stepped by -3.691, -1.107 and -2.717 mV across the clamp's end at tt, ss_cold and
ff_hot, and its IN by -1.658 mV at ff_hot, while the imaging pixels' G and IN stepped by 0.12 to 0.61
mV (startup bench, clamp_step_mv, on bab066e).
  Cause: XCG1 and XCI1 were gated by SEL, which swings to VDD, and their dummies by SELN, which swings
  only to VPIX. A switch leaves charge in proportion to VDD - V - V_T and its dummy takes back charge
  in proportion to VPIX - V - V_T, so the two cancel near GREF and DCOM but not at the test pixel's
  GREFT (1.14 to 1.51 V) and VTC.
  Tried: the switches on G and IN and their dummies gated from VPIX. An inverter on VPIX makes SELB
  from SELN, and a second one makes SELD, so that each dummy closes after its switch opens. SELB's
  swing passes neither GREFT nor VTC far above 1 V, so G has a PMOS on SELN beside XCG1 (its well on
  VPIX) with a half-width PMOS dummy on SELB. More than half of a switch's charge reaches G or IN, so
  the NMOS dummies are 0.36 um on G and 0.34 um on IN, a little over half the switch. At 0.30 um G
  stepped by -0.7 to -1.0 mV and IN8 by -1.1 to -2.4 mV (scratch copy of the startup deck, three
  corners). clamp_step_mv then reads -0.237, -0.215 and -0.175 mV at tt, ss_cold and ff_hot, and the
  startup, pixel, injection and injection_low rows stay met at the three corners (benches on
  68eed67). detector_bias_sigma reads 1.134 mV over 30 samples at tt (detbias bench on 68eed67). In
  the CI run on 1eaa2a2, with 1 fF on every node as well, clamp_step read -0.418, -0.342 and -0.298 mV
  in the 5 us start-up bench at tt, ss_cold and ff_hot, and every start-up row was met.
  Not kept: with this pixel the 100 Mohm frame at tt stopped in the supply ramp at 1.49597 us, a stop
  of the kind in 1.7 that no setting tried removes without opening another, so the pixel is as before
  and clamp_step stands open (signoff/pending).

A dead GREFT start-up path passed every start-up row. With XMBS's gate on VSS, GREFT reached the
clamp's end 304 mV short of its level at ff_hot, and startup, clamp_exit and startup_mismatch stayed
met (the design review's run of the startup bench at ff_hot on a scratch copy of e0969f6, not repeated
here; the planted fault below repeats the case).
  Cause: time_us compared only IN0, IN1 and IN7 with their settled levels, and no row read
  greft_exit_mv or gref_exit_mv.
  Fix: rows gref_exit and greft_exit hold GREF and GREFT within 2 mV of their settled levels at the
  clamp's end in the 5, 1 and 50 us start-up benches, and the test pixel's IN8 joins the settling
  comparison. The planted fault tests/faults/gref_xmbs_vss.patch puts XMBS's gate on VSS, and
  greft_exit_fast_ramp reads -450, -551 and -312 mV at tt, ss_cold and ff_hot on the patched copy
  (startup_fast bench on bab066e), far outside 2 mV.

1.13 C_FB bank wiring
---------------------

C_FB DNL of 0.091 LSB at tt, 0.084 at ss_cold and 0.099 at ff_hot on the extracted bank (core bench),
against 0.1 LSB, with the worst step at code 7 to 8.
  Cause: the bank's wiring to OUT did not scale with the bits. The risers of one bit in one column
  were merged, so each bit carried a different length of riser, and the outer risers of a column and
  the units beside a dummy, whose top plate is OUT, read more. The wiring came to 1.05, 1.04, 1.09,
  1.17 and 1.12 fF a unit for bits 0 to 4, and bit 3 read 0.6% heavy a unit.
  Fix: every unit has its own Metal4 riser, one line a row, running the full array height in a bus
  with a VSS line at each side, and TopMetal1 strips on VSS between the rows screen each unit from its
  neighbours above and below. The wiring is then 0.52 to 0.59 fF a unit (DNL 0.045 LSB at tt), and
  the bits are placed so that each takes its share of the places at the edge and beside a dummy,
  which leaves 0.50 to 0.69 fF a unit at most. The unit plate went from 2.06 to 2.13 um to keep the
  7.74 fF step. The DNL is now 0.011 LSB at tt, 0.011 at ss_cold and 0.013 at ff_hot, and the bank
  reads 0.8794, 1.0031 and 1.1189 pF at codes 0, 16 and 31 at tt (core bench). The cell grew from
  5952 to 9252 um2 (core sign-off), and the strips add about 77 fF from OUT to VSS.

1.14 Held pixel input at the select
-----------------------------------

The output missed 0.1% at 1 us after select once the selected pixel's detector carried its current:
0.131% at tt and 0.187% at ff_hot with 50 nA (settle bench on bd1be30), and the output stayed within
0.1% of the line that it settles onto only after 1170 and 1415 ns. With the pixel dark the same bench
read 0.0024%, which was all the settling row had measured.
  Cause: the held pixel's IN was still moving at the sample, and each millivolt that it had yet to
  move was 1 fC drawn from the bus afterwards. S_P's opening at HOLD's rise lifted P by 3.7 mV, so
  that with P held the loop moved IN by about 2 mV through the select. At SEL's rise L stepped about
  0.6 V up to V_BUS and kicked G by 6.6 mV at tt, about 5 mV of it through M_N2's gate-drain overlap
  and the rest from the SEL-gated clamp switches and their dummies, which also kicked IN by 1.2 mV.
  IN recovers only through the detector's 1 pF with C_det / g_m of M_N2, 0.7 us at 50 nA and longer
  as the current falls (scratch copies of the settle deck at tt, which took the three apart).
  Fix: a 1/2 um cascode between L and M_N2's drain on a new bias line VCN, a 0.3/0.6 um PMOS dummy on
  P gated by HOLDN, and a clamp decode on VPIX (CL = SEL and not HOLD) that gates the clamp switches,
  so that no readout edge reaches G or IN. The settling error is now 0.0095, 0.0057 and 0.0124% at
  tt, ss_cold and ff_hot, and 0.012, 0.0001 and 0.037% FS at 25 nA (settle bench on c95b427), and
  0.0058 and 0.0123% at the two crossings.
  Tried and not kept: M_N1 and M_N2 at 2/50 um in place of the cascode, which cut the overlap by five
  but moved the pair into moderate inversion, so the loop was still settling from the clamp at the
  select and the error read 0.163% at tt (3.3/30 um read 0.104%).

The 2 nA detector bias rose to 1.05 mV at ss_cold with the dummy on P (pixel bench), against 1 mV.
  Cause: at 2 nA the loop's bias is set by the charge that each frame's edges leave on P, about
  0.4 fC for 1% of the current, and the dummy takes charge back at HOLD's rise but returns it at
  HOLD's fall, when S_P shares it with the H-L island.
  Fix: the select-charge dummy XDH went from 1.8 to 2.2 um. The 2 nA bias is 0.14, 0.65 and -0.58 mV
  at tt, ss_cold and ff_hot, and injection_2na 96.87% at ss_cold (pixel and injection_low benches on
  c95b427).

The cascode's source D sat at 0.11 to 0.13 V at 50 nA with VCN from a diode of VTC's 4/2 um, where
M_N2 has about 5 U_T left to saturate (scratch copies of the settle deck at the three corners).
  Cause: both the diode and the cascode run in or near weak inversion, so D is only their
  gate-source difference.
  Fix: VCN's diode is 2/4 um, which lifts VCN to 0.82 to 0.95 V and D to 0.24 to 0.26 V at 50 nA
  (bias and settle benches on c95b427).

The noise bench's operating point failed at tt once the clamp switch on G reached GREF directly.
  Cause: the bench ties the pixels' GREF to VSS, so the open NMOS clamp switch leaked from G, and
  Newton, gmin and source stepping and the transient fallback failed.
  Fix: the bench's pixels take GREF from a 0.4 V source near the 2 nA gate reference, as the loop
  bench's do. input_noise reads 2520 to 2535 e- rms as before (noise bench on c95b427).

IN8 stepped by +1.14 mV at ff_hot as the clamp ended with XDI at 0.34 um, and by -1.11 mV with 0.30 um
(startup bench).
  Cause: the test pixel's input is only about 50 fF, and with the clamp switch now on IN itself the
  dummy's charge reaches it undivided.
  Fix: XDI is 0.32 um. The largest step of G or IN is now 0.654 mV at ff_hot, on the imaging pixels'
  G, and the test pixel's G and IN stay within 0.27 mV (startup bench on c95b427).

The model bench's static pixel read V_IN of -267 and -277 mV and g_in of 0.009 and 0.013 uS at 2 and
10 nA at tt (CI run on c95b427), against 0.1 mV and some 200 to 300 uS at the other corners.
  Cause: the clamp decode is a NOR whose stacked PMOS leaves its middle node floating in the
  integrating state, and the operating point of the static deck failed by Newton, gmin and source
  stepping. ngspice's transient fallback then stopped with VPIX at 1.58 V and M_P1 still charging G,
  which it reported as a solution. The model agreement row stayed met (0.176% at tt), because the
  30 nA reading takes the clocked parameters.
  Fix: the static deck raises gmin to 10 pS, with which it converges by Newton at every corner (g_in
  at 10 nA of 249 uS at tt), and the model bench refuses a static V_IN beyond 20 mV. Nodesets on IN,
  G, VPIX and the decode's nodes did not help.
  Tried and not kept: CL as SELB passed by a transmission gate while HOLD is low, which leaves no node
  floating and converged with the default gmin. With it the 100 Mohm frame at tt stopped at 57.016 us
  at node d_selen8 (CI run on acac868, stopped there), where the NOR's pixel had run every 100 Mohm
  frame through (frame_stop in signoff/pending).

The pixel bench read cint_leakage_h and cint_leakage_l of 271 and 17.8 pA at the crossing of slow
devices with bcs passives at 3.0 V and 70 C (`signoff sim crossings/kaimir_cross.toml pixel` on
49dc702), against 10 pA.
  Cause: the same floating node of the NOR, in the leakage pixel's held state. The bench's operating
  point failed by Newton, gmin and source stepping, and the leakage came from ngspice's transient
  fallback while the nodes still moved. The transmission-gate decode read 0.19 and 0.61 pA there
  (acac868).
  Not removed: the decode stays the NOR, for the frame stop above, and the case is listed in
  signoff/pending (crossing_leakage). At the three locked corners the leakage converges and is met.
