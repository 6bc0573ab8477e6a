==========================================
Kaimir eight-pixel infrared readout channel
==========================================

1. Description
==============

Kaimir reads eight pixels of a hybrid infrared photodiode array through one charge amplifier. Each
pixel is a current-mirroring direct-injection (CMDI) cell on IHP SG13G2 sg13_hv devices, which holds
its detector at zero bias and copies the detector current onto its own 2 pF integration capacitor.
Select switches dump each pixel's charge onto a 5 pF bus in turn, and a folded-cascode charge
amplifier with a 5-bit trimmed feedback capacitor C_FB converts it to VOUT = V_BUS + I x T_INT / C_FB,
with T_INT = 20 us and C_FB = 1 pF, which is 1.0 V at 50 nA. A ninth pixel takes a 4-bit test current
for production trim, and a SystemVerilog sequencer times select, hold, reset and test injection.

The channel's features are listed below, with the figures of the CI run on c95b427 (section 4).

- Detector held at zero bias, injection efficiency 99.97% or more at 10 nA and 100 Mohm, and 99.75%
  or more at 10 and 50 nA with a 10 Mohm shunt
- Output settled within 0.013% of full scale 0.98 us after select, with the detector's 50 nA flowing
- Gain set by C_FB alone, since C_INT, the bus and the parasitics drop out in periodic steady state
- Trimmed gain against the test pixel's injected charge within 0.36% over 3.0 to 3.6 V and 0 to 70 C
  at every process corner
- Integral nonlinearity 0.014% of full scale or less from 2 to 50 nA
- 0.47 mW at 3.3 V, 500 kHz pixel clock, 10 slots of 2 us a frame
- Core (amplifier, reset switch and C_FB bank) drawn with the kit's PCells, DRC and LVS clean
- Behavioural model in Python that matches the transistors within 0.19% at 30 nA

2. Pins
=======

The channel's netlist (netlists/kaimir_channel.sp) has the pins in the following table. The D_ pins
are the sequencer's 1.2 V outputs, which the channel shifts to 3.3 V.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - IN0 to IN7
     - input
     - Detector anodes, one a pixel
   * - DETCOM
     - supply
     - Detector common (0 V), to which the imaging pixels' gate reference GREF is also taken
   * - VBUS
     - input
     - V_BUS reference at VDD / 2
   * - IBIAS
     - input
     - 5 uA bias current
   * - VOUT
     - output
     - Sample, VOUT - V_BUS = I x T_INT / C_FB at the end of each select
   * - ITEST
     - analog
     - Test-current pad, forced to about 0.7 V by the tester while MEAS is set
   * - CLK
     - input
     - 500 kHz pixel clock, 1.2 V
   * - D_CLAMP, D_SELEN0 to D_SELEN8, D_HOLD0 to D_HOLD8
     - input
     - Sequencer's clamp, select and hold outputs
   * - D_INJEN, D_MEASEN, D_INJCODE0 to D_INJCODE3
     - input
     - Sequencer's test-injection outputs
   * - D_TRIM0 to D_TRIM4
     - input
     - Sequencer's latched trim code
   * - VDD, VDDD, VSS
     - supply
     - 3.3 V analog supply, 1.2 V logic supply, ground

The sequencer (rtl/kaimir_seq.sv) has the ports in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK, RST_N
     - input
     - Slot clock (rising edge only) and reset, low for the clamp state
   * - TEST, MEAS, TCODE[3:0], TRIM[4:0]
     - input
     - Test mode, ITEST routing, injector code and trim code, latched at the end of slot 8's select
   * - SELEN[8:0], HOLD[8:0], CLAMP
     - output
     - Select enable, hold (slots k and k + 1) and amplifier reset
   * - INJ_EN, INJ_CODE[3:0], MEAS_EN, TRIM_Q[4:0]
     - output
     - Latched test settings and trim code
   * - PIX[3:0], FRAME, VALID
     - output
     - Slot number, first slot of a frame, and the sample-valid flag (low for the first six frames)

3. Operating conditions
=======================

Every figure of this datasheet is taken under the conditions in the following table.

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VDD (V)
     - 3.0
     - 3.3
     - 3.6
   * - VDDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - V_BUS
     - 
     - VDD / 2 through 50 Ohm
     - 
   * - IBIAS (uA), with 10 Mohm in parallel
     - 
     - 5
     - 
   * - CLK (kHz), 2 ns edges through 50 Ohm
     - 
     - 500
     - 
   * - Detector current (nA)
     - 2
     - 
     - 50
   * - Detector shunt (Mohm), with 1 pF
     - 10
     - 100
     - 1000
   * - VOUT load (pF)
     - 
     - 2
     - 

The process corners pair slow devices with wcs passives at 3.0 V and 0 C (ss_cold) and fast devices
with bcs passives at 3.6 V and 70 C (ff_hot), beside tt at 3.3 V and 27 C.

4. Electrical characteristics
=============================

The figures in the following table come from the spec check of the CI run of `bash .ci/run` on a clean
clone of commit c95b427 (2026-12-25, empty HOME, 52 min 51 s for the spec check on 8 cores), unless the
row names another run. The core's own rows are from the same run. The source
column states whether a figure comes from the model, from the schematic, or from the extracted layout.
A row marked "extracted core" simulates the amplifier, the reset switch and the C_FB bank from their
extracted layouts (capacitance only) with every other block from its schematic, which the sign-off tool
labels "on the schematic" because the bench holds schematic cells. A row marked "schematic" has no
core in its bench (bias, gate reference, injector, drivers and power-up benches).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - injection_efficiency, 10 nA, 100 Mohm (%)
     - at least 95
     - 99.976
     - ff_hot
     - extracted core
   * - detector_bias_sigma, 10 nA (mV)
     - at most 2
     - 0.997
     - tt, 30 samples
     - extracted core, mismatch in the schematic pixel
   * - gain_error_trimmed_3v0_0c, 3v0_70c, 3v6_0c, 3v6_70c (%)
     - within 1
     - 0.347, -0.215, 0.360, 0.218
     - tt, ss_cold, tt, tt
     - extracted core, one fit a corner, slope between two injected charges
   * - inl, 2 to 50 nA (% FS)
     - at most 0.5
     - 0.014
     - tt
     - extracted core
   * - settling, 0.98 us after select, detector at 50 nA (%)
     - at most 0.1
     - 0.0124 (0.0125 on 59d7440, settle bench with signoff sim)
     - ff_hot
     - extracted core
   * - phase_margin (deg)
     - at least 60
     - 67.48
     - ff_hot, reset loop
     - extracted core
   * - power (mW)
     - at most 1.3
     - 0.474
     - tt
     - extracted core
   * - frame_typical (% FS)
     - at most 2
     - 1.22
     - tt
     - extracted core
   * - startup (us)
     - at most 100
     - 63
     - ff_hot
     - extracted core
   * - model_agreement, 30 nA (%)
     - at most 1.5
     - 0.181
     - ss_cold
     - model against extracted core
   * - logic_bench, logic_reset
     - 0, 0
     - 0, 0
     - Icarus
     - logic
   * - flow_violations
     - 0
     - 0
     - routed sequencer
     - OpenROAD
   * - setup_slack, hold_slack (ns)
     - at least 0
     - 1598.2, 0.091
     - slow, fast, 5% derate
     - OpenROAD
   * - input_noise, stretch (e- rms)
     - at most 1500
     - 2535 (missed; 2545 at ss_cold on 59d7440, noise bench with signoff sim)
     - ff_hot
     - estimate from .noise and kT/C, extracted core
   * - injector_dnl, stretch (LSB)
     - at most 0.5
     - 0.281
     - tt, 30 samples
     - schematic
   * - amp_gain_loss (own, %)
     - at most 0.15
     - 0.142
     - ff_hot
     - model parameter from the extracted amplifier
   * - detector_bias_mean (own, mV)
     - within 5
     - -0.393
     - tt, 30 samples
     - extracted core
   * - detector_bias_2na, detector_bias_50na (own, mV)
     - within 1
     - 0.65, -0.20
     - ss_cold, ss_cold
     - extracted core
   * - injection_2na, 2 nA, 10 Mohm (own, %)
     - at least 95
     - 96.87
     - ss_cold
     - extracted core
   * - frame_drift (own, mV)
     - at most 0.3
     - 0.107
     - ss_cold
     - extracted core
   * - rst_sel_gap, drivers_gap (own, ns)
     - at least 5
     - 14.1, 14.1
     - ff_hot
     - extracted core, schematic
   * - power_up_hold, power_up_hold_fast, power_up_hold_slow, 5, 1 and 50 us ramps (own, V)
     - at most 0.3
     - 0.151, 0.168, 0.137
     - ss_cold
     - schematic
   * - drivers_sequence (own)
     - 1
     - 1
     - every corner
     - schematic
   * - sel_glitch, rst_glitch (own, V)
     - at most 0.3
     - 0.0013, 0.0000004
     - ss_cold, tt
     - schematic
   * - clamp_exit, G against its reference just before the clamp's end (own, mV)
     - within 5
     - 0.0062
     - tt
     - extracted core
   * - clamp_step, step of G and IN across the clamp's end, pixels 0, 1, 7 and 8 (own, mV)
     - within 1
     - 0.654
     - ff_hot
     - extracted core
   * - gref_exit, greft_exit, 5, 1 and 50 us ramps (own, mV)
     - within 2
     - 0.075, -0.201; 0.086, -0.199; 0.075, -0.204
     - ff_hot; ff_hot; ff_hot, ss_cold
     - extracted core
   * - cint_leakage_h, cint_leakage_l (own, pA)
     - at most 10
     - 0.42, 5.31
     - ff_hot
     - extracted core
   * - vpix_phase_margin, vpix_gain_margin (own)
     - at least 60 deg, 10 dB
     - 82.5, 22.9
     - tt, ss_cold
     - schematic
   * - gref_phase_margin, gref_gain_margin (own)
     - at least 60 deg, 10 dB
     - 81.4, 39.4
     - ss_cold, ff_hot
     - schematic
   * - gref_error, vpix_error (own, mV)
     - within 5, at most 20
     - -0.64, 4.28
     - ss_cold, ff_hot
     - schematic
   * - vtc_level (own, V)
     - 0.6 to 0.8
     - 0.794
     - ss_cold
     - schematic
   * - startup_mismatch, startup_fast_ramp, startup_slow_ramp (own, us)
     - at most 100
     - 61, 63, 63
     - tt sample 10, ff_hot, ff_hot
     - extracted core
   * - startup_detcom, DETCOM 100 mV above VSS (own, us)
     - at most 100
     - 63
     - ff_hot
     - extracted core
   * - injection_10na, injection_50na, 10 Mohm (own, %)
     - at least 99.5
     - 99.756, 99.951
     - ff_hot, ss_cold
     - extracted core
   * - frame_1g_drift, frame_1g_inl, 1 Gohm shunts (own, mV, % FS)
     - at most 0.3, at most 0.5
     - 0.159, 0.008
     - ss_cold (no figure at tt, where the run stops at 151.016 us)
     - extracted core


The core's own rows (signoff/core.toml) were met in the same run on the extracted cells, as given in
the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - aol_mid (dB)
     - at least 76
     - 84.72
     - ss_cold
   * - aol_swing, V_BUS - 0.05 V to VDD - 0.35 V (dB)
     - at least 70
     - 75.46
     - ff_hot
   * - gbw, into 3 pF (MHz)
     - at least 21
     - 25.68
     - ff_hot
   * - rst_ron (kOhm)
     - at most 3
     - 1.285
     - ss_cold
   * - cfb_dnl (LSB)
     - at most 0.1
     - 0.013
     - ff_hot
   * - cfb_reach_low, C_FB at code 0 (pF)
     - at most 1
     - 0.9665
     - ss_cold
   * - cfb_reach_high, C_FB at code 31 (pF)
     - at least 1
     - 1.0108
     - ff_hot

The eight readings of the judged frame at tt (trim code 16, VOUT - V_BUS at the end of each select)
are 0.037965, 0.097138, 0.196111, 0.334646, 0.492981, 0.651313, 0.829455 and 0.987800 V for 2, 5, 10,
17, 25, 33, 42 and 50 nA. The error is a gain error of about -1.2%, of which 0.76% is the untrimmed
C_FB of 1.0076 pF at code 16 with the open reset switch in parallel (model bench).

The clamp_exit row compares each pixel's G with the reference that its clamp switch passes, just before
the clamp ends, and the clamp_step row the step of G and IN as the switches open. The clamp switches
and their dummies are gated from VPIX by the pixel's own decode of SEL and not HOLD, so they switch only
at the clamp's ends. The imaging pixels' G steps by 0.33 to 0.65 mV and their IN by 0.14 mV or less,
and the test pixel's G and IN by 0.27 mV or less (startup bench). GREF and GREFT reach the clamp's end
within 0.21 mV of their settled levels at every corner and ramp.

5. Typical performance curves
=============================

The curves below are drawn by doc/plots.py (`make plots RUN=... LABEL=...`) from the logs of the CI
run on 49dc702 and from the model's parameter files of the same run, and each names that run in its
footer.

.. figure:: plot_output.png

   Output and INL against detector current at trim code 16, transistors (markers, extracted core) and
   model (lines), at the three corners.

.. figure:: plot_efficiency.png

   Injection efficiency against shunt, model at tt for 2, 10 and 50 nA (lines), with the injection
   bench at 10 nA and 100 Mohm and the injection_low bench at 2 nA and 10 Mohm (markers, schematic
   pixel with the extracted core).

.. figure:: plot_trim.png

   Trimmed gain error at the four points of supply and temperature, trim bench (filled, extracted
   core) and model (open) at each corner.

.. figure:: plot_settling.png

   Settling of a full-scale packet from a pixel whose detector carries 50 nA through the select, against
   the line that the output settles onto, with a dark pixel at codes 0 and 31 for reference, tt,
   extracted core (settle bench).

.. figure:: plot_loop.png

   Readout and reset loop gain and phase at tt, extracted core (loop bench).

.. figure:: plot_noise.png

   Input-referred noise terms at 10 nA and tt, noise bench estimate beside the model's terms.

At 2 nA with a 10 Mohm shunt the model reads 99.26, 96.84 and 97.00% at tt, ss_cold and ff_hot (model
bench on 49dc702), where the transistors read 99.29, 96.87 and 97.03% (injection_low bench, CI run on
c95b427). The loss there follows the clocked 2 nA detector bias of 0.15, 0.63 and -0.60 mV, and excess
current counts as loss.

6. Behavioural model
====================

The model (model/) predicts each pixel's sample as

  V - V_BUS = (eta(I, R_sh) I T_INT + Q_sel(I)) / (C_FB(code) (1 + 1 / (A_OL beta))) + V_os

with eta = I_IN / I, I_IN = I - V_IN / R_sh and V_IN = V_det(I) / (1 + 1 / (g_in R_sh)). A_OL is taken
at the output level itself, so the model carries the amplifier's gain over the swing into INL. The
model bench (benches/model_bench.py) takes every parameter from block runs at the corner on the same
netlists as the channel's benches, as listed in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
     - ss_cold
     - ff_hot
   * - C_FB at code 16 (pF)
     - bank bit by bit with the open reset switch, extracted
     - 1.0076
     - 1.1055
     - 0.9096
   * - beta at code 16
     - summing node with the selected C_INT
     - 0.1190
     - 0.1193
     - 0.1185
   * - A_OL at VDD - 0.35 V (dB)
     - held-output servo, extracted amplifier
     - 79.89
     - 82.57
     - 75.46
   * - V_os (mV)
     - core after reset, no pixel selected
     - 2.88
     - 2.21
     - 3.74
   * - Q_sel at 10 nA (fC)
     - clocked pixel into an ideal charge amplifier
     - -5.21
     - -4.04
     - -6.48
   * - V_det at 2, 10, 50 nA (mV)
     - same, mean over the judged frame
     - 0.15, -0.10, -0.21
     - 0.63, -0.01, -0.25
     - -0.60, -0.25, -0.18
   * - g_in at 10 nA (uS)
     - static pixel, C_INT shorted for DC, gmin 10 pS
     - 249
     - 195
     - 327

The model is compared with the transistors on one pixel at 30 nA read through the amplifier at code
16 (the row model_agreement). In the model bench on 49dc702 (`signoff sim` at the three corners) it
read 0.592910 V against 0.591869 V at tt (0.176%), 0.540988 V against 0.540010 V at ss_cold (0.181%)
and 0.655916 V against 0.654792 V at ff_hot (0.172%). The parameters above come from the same runs.

The model's other figures at tt (same run, `python3 -m model table`) are given in the following table
beside the transistors of the CI run on c95b427.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Injection efficiency, 10 nA, 100 Mohm (%)
     - 99.990
     - 99.991 (injection bench)
   * - INL, 2 to 50 nA (% FS)
     - 0.0036
     - 0.0136 (frame bench)
   * - Reading at 50 nA (V)
     - 0.98963
     - 0.98780 (frame bench)
   * - Trimmed gain error, worst of four points (%)
     - -0.048 at code 15
     - 0.360 at code 14 (trim bench)
   * - Detector bias sigma (mV)
     - 1.338 from the pairs' areas
     - 0.997 (detbias bench, 30 samples)
   * - Input-referred noise at 10 nA (e- rms)
     - 2553
     - 2520 (noise bench estimate)

The model's INL leaves out the switch charge's variation with the pixel's level and the loop's
residue from frame to frame, which the transistors show at 2 and 5 nA. Its sigma takes each pair's
threshold difference one to one at IN, which is larger than the 30 samples read. Its trim picks the
code nearest 1 pF from the block figures, where the trim procedure picks it from test-mode samples.
The noise terms are C_FB reset, C_INT reset over two frames, the bus reset through the amplifier, the
amplifier over the readout band and the PMOS mirror's shot noise on C_INT, and the model has no term for
the select phase.

7. Trim
=======

The trim bench fits C_FB at 27 C and 3.3 V from the test pixel's samples at injector codes 4 and 12,
picks the code ratiometrically, and holds it at the four points in the same run, one run a process
corner. C_FB is the least-squares slope of sample against injected charge with an offset term, and a
part is rejected only where the residuals exceed the tester's 5 mV rms. At each hold point the gain
error is the slope between the two codes' samples against their injected charges, with the offset
printed beside it. The results of the CI run on c95b427, all on the extracted core, are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - C_FB fitted at code 16 (pF)
     - Fitted offset (mV)
     - Code held
     - Gain error at 0 C, 3.0 V / 70 C, 3.0 V / 0 C, 3.6 V / 70 C, 3.6 V (%)
     - Offset at the same points (mV)
   * - tt
     - 1.01252
     - -1.850
     - 14
     - 0.347 / 0.202 / 0.360 / 0.218
     - -1.50 / -1.47 / -2.30 / -2.24
   * - ss_cold
     - 1.11077
     - -1.463
     - 3
     - -0.053 / -0.215 / -0.048 / -0.200
     - -1.20 / -1.25 / -1.87 / -1.95
   * - ff_hot
     - 0.91425
     - -2.357
     - 28
     - 0.134 / 0.007 / 0.143 / 0.022
     - -1.77 / -1.72 / -2.59 / -2.51

8. Layout
=========

The amplifier, the reset switch and the C_FB bank are drawn by layout/kaimir_core.py with the kit's
PCells, with their areas in the following table (`make layout-png` renders the pictures).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Picture
   * - kaimir_amp
     - 8645.4
     - kaimir_amp.png
   * - kaimir_rst
     - 347.4
     - kaimir_rst.png
   * - kaimir_cfb
     - 9251.6
     - kaimir_cfb.png

.. figure:: kaimir_amp.png

   Folded-cascode amplifier, input pair ABBA with dummies.

.. figure:: kaimir_cfb.png

   C_FB bank, 31 units in an 8 x 8 array inside a ring of dummy units, each with its own riser.

.. figure:: kaimir_rst.png

   Reset switch.

9. Sequencer
============

The sequencer is placed and routed by the kit's stock OpenROAD flow (`make flow`, flow/), which
repairs it at the slow and fast Liberty corners, and its timing is judged in its own OpenROAD session
one corner at a time with a 5% derate. In the CI run on d413cc0 the routed block had no violation, and
its worst setup and hold slacks were 1598.2 ns (slow) and 0.091 ns (fast, SELEN[7] to HOLD[7]). The
flow takes about 65 s with two threads.
