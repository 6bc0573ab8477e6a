# Kaimir

Kaimir is an eight-pixel linear readout channel for a hybrid infrared photodiode array, on IHP SG13G2
with sg13_hv devices, for 3.0 to 3.6 V and 0 to 70 C. Each pixel is a current-mirroring direct-injection
(CMDI) cell that holds its detector at zero bias and copies the detector current onto its own 2 pF
cap_cmim integration capacitor. Select switches dump each pixel's charge onto a 5 pF bus, where a
folded-cascode charge amplifier with a 5-bit trimmed feedback capacitor converts it to a voltage,
ideally V_BUS + I x T_INT / C_FB with T_INT = 20 us and C_FB = 1 pF. A 4-bit test-current injector feeds
a ninth pixel for production trim, and a SystemVerilog sequencer times select, reset and test injection.

## 1. Block diagram

The channel is arranged as in the following diagram.

```
 det0..det7 -> IN0..IN7 [pixel 0..7] --SEL_L--> BUS (5 pF) --> (-)[folded-cascode amp]--+-- VOUT (2 pF)
                           |  SEL_H --> V_BUS line              V_BUS --> (+)   | C_FB 5-bit, reset |
 injector -> IN8 [test pixel, DCOM = VTC]            [bias: IBIAS, VPIX, VTC, VCN, amplifier current]
 [sequencer, 1.2 V, d_cosim] -> [kit buffers] -> [level shifters, power-up detector, phase gating, 3.3 V]
                                                   -> SEL0..8, HOLD0..8, RST, TRIM, INJ
```

The blocks are one subcircuit each under cells/, and netlists/kaimir_channel.sp connects them with the
bus and the estimated wire loads (the kit's cparasitic). The core (kaimir_amp, kaimir_rst and kaimir_cfb)
is drawn, and every bench simulates it from its extracted layout.

| Cell | Function |
|---|---|
| kaimir_pixel | CMDI pixel: NMOS pair 100 um2 with a cascode on VCN, PMOS mirror 50 um2, hold switch S_P with a dummy, 2 pF C_INT, select switches with a select-charge dummy, and clamp switches to GREF and DCOM, gated by a local decode of SEL and not HOLD, with dummies that take back their charge at the clamp's end |
| kaimir_amp | folded-cascode charge amplifier with its cascode bias |
| kaimir_rst | reset switch |
| kaimir_cfb | C_FB = 0.88 pF + code x 7.74 fF, binary cap_cmim bank |
| kaimir_inj | 4-bit binary test-current sink, 4 nA LSB, with the MEAS route to ITEST |
| kaimir_bias | IBIAS mirrors, VPIX regulator at the 2 nA point with its FB input, VTC, and VCN for the pixels' cascodes |
| kaimir_gref | buffered M_N1 replicas at 2 nA, the clamp state's gate references GREF (against DCOM, the detector common) and GREFT (against VTC, with a start-up path) |
| kaimir_ls, kaimir_por | 1.2 V to 3.3 V level shifter and the shared VDDD power-up detector |
| kaimir_nov | reset and select phases with break-before-make |
| rtl/kaimir_seq.sv | slot sequencer, clamp state, test latch and VALID |

## 2. Results

Every figure below comes from the spec check of one run of `bash .ci/run` on a clean clone of commit
c95b427 (`signoff run` on signoff/core.toml and signoff/kaimir.toml, 2026-12-25, with an empty HOME, the
spec check of signoff/kaimir.toml taking 52 min 51 s on 8 cores), unless a section names another run.
The CI run on 49dc702, whose circuits are the same and whose model bench differs only in the static
pixel deck (README 2.6), wrote the same values.csv to the last digit.
The datasheet (doc/datasheet.rst) states every figure with its
source and carries the main curves. The amplifier, the reset switch and the C_FB bank are simulated from
their extracted layouts (capacitance only, parallel fingers merged by `make extract`), and every other
block from its schematic. The sign-off tool labels a row "met on the schematic" whenever its bench holds
any schematic cell, and its notes name the cells simulated from SPICE, which never include the core.
Figures of the behavioural model are marked as such.

The judged frame is the first one marked VALID, which starts 136 us after the start of the supply ramp.
Its eight readings at tt (VOUT minus V_BUS at the end of each select, trim code 16) are given in the
following table, with the ideal I x T_INT / 1 pF.

| Pixel | Detector current (nA) | Reading (V) | Ideal (V) |
|---|---|---|---|
| 0 | 2  | 0.037965 | 0.04 |
| 1 | 5  | 0.097138 | 0.10 |
| 2 | 10 | 0.196111 | 0.20 |
| 3 | 17 | 0.334646 | 0.34 |
| 4 | 25 | 0.492981 | 0.50 |
| 5 | 33 | 0.651313 | 0.66 |
| 6 | 42 | 0.829455 | 0.84 |
| 7 | 50 | 0.987800 | 1.00 |

The worst error is 1.22% of full scale (pixel 7) and the readings lie within 0.014% of full scale of a
straight line, so the error is a gain error, of which 0.76% is the untrimmed C_FB of 1.0076 pF at code
16 with the open reset switch in parallel (model bench). The largest change of any detector node
between the frame's two select ends is 0.052 mV at tt, 0.107 mV at ss_cold and 0.053 mV at ff_hot (row
frame_drift, at most 0.3 mV).

The rows of the specification and of the project's own configuration are listed in the following
table, with the worst corner and the source of the figure: extracted core where the bench holds the
core, schematic where it holds none (bias, gate reference, injector, drivers and power-up benches).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| frame_typical, error_pct | at most 2% FS | 1.22 | tt | extracted core | met |
| inl, inl_pct | at most 0.5% FS | 0.014 | tt | extracted core | met |
| power, power_mw | at most 1.3 mW | 0.474 | tt | extracted core | met |
| gain_error_trimmed_3v0_0c, 3v0_70c, 3v6_0c, 3v6_70c (gain_error_<point>_pct) | within 1% | 0.3471, -0.2147, 0.3598, 0.2178 | tt, ss_cold, tt, tt | extracted core | met at every corner, one fit a corner |
| injection_efficiency, eta_pct | at least 95% | 99.976 | ff_hot | extracted core | met |
| detector_bias_sigma, vdet_mv | at most 2 mV | 0.997 | 30 samples, tt | extracted core | met |
| settling, error_pct (detector at 50 nA) | at most 0.1% | 0.0124 | ff_hot | extracted core | met (0.0095 at tt, 0.0057 at ss_cold); 0.0125 at ff_hot with the dark decks' cascode gate at 0.9 V (settle bench, `signoff sim` on 59d7440) |
| phase_margin, pm_deg | at least 60 deg | 67.48 | ff_hot (reset loop) | extracted core | met |
| startup, time_us | at most 100 us | 63 | ff_hot | extracted core | met (59 at tt, 57 at ss_cold) |
| logic_bench, logic_reset | 0 | 0 | Icarus | logic | met |
| input_noise, electrons_rms (stretch) | at most 1500 e- | 2535 | ff_hot | extracted core | missed; 2545 at ss_cold with the bench's cascode gate at 0.9 V (noise bench, `signoff sim` on 59d7440) |
| injector_dnl, dnl_lsb (stretch) | at most 0.5 LSB | 0.281 | 30 samples, tt | schematic | met |
| model_agreement, error_pct | at most 1.5% | 0.181 | ss_cold | model against extracted core | met (0.176 at tt, 0.172 at ff_hot) |
| flow_violations, violations | 0 | 0 | routed sequencer | ORFS | met |
| setup_slack, setup_slack_ns | at least 0 ns | 1598.218 | slow, 5% derate | ORFS | met |
| hold_slack, hold_slack_ns | at least 0 ns | 0.091 | fast, 5% derate | ORFS | met |
| amp_gain_loss (own, 1 / (A_OL beta) at VDD - 0.35 V) | at most 0.15% | 0.142 | ff_hot | model parameter, extracted amplifier | met |
| detector_bias_mean (own) | within 5 mV | -0.393 | 30 samples, tt | extracted core | met |
| vpix_phase_margin, vpix_gain_margin (own) | at least 60 deg, 10 dB | 82.5, 22.9 | tt, ss_cold | schematic | met |
| gref_phase_margin, gref_gain_margin (own) | at least 60 deg, 10 dB | 81.4, 39.4 | ss_cold, ff_hot | schematic | met |
| gref_error (own) | within 5 mV | -0.64 | ss_cold | schematic | met |
| clamp_exit (own, G against GREF or GREFT just before the clamp's end) | within 5 mV | 0.0062 | tt | extracted core | met |
| clamp_step (own, step of G and IN of pixels 0, 1, 7 and 8 across the clamp's end) | within 1 mV | 0.654 | ff_hot, pixel 7's G | extracted core | met (0.524 at tt, 0.364 at ss_cold); the test pixel's G and IN within 0.27 mV |
| gref_exit, greft_exit and their fast_ramp and slow_ramp rows (own, 5, 1 and 50 us ramps) | within 2 mV | 0.075, -0.201, 0.086, -0.199, 0.075, -0.204 | ff_hot, ff_hot, ff_hot, ff_hot, ff_hot, ss_cold | extracted core | met |
| vpix_error (own) | at most 20 mV | 4.28 | ff_hot | schematic | met |
| vtc_level (own) | 0.6 to 0.8 V | 0.794 | ss_cold | schematic | met |
| detector_bias_2na, detector_bias_50na (own) | within 1 mV | 0.65, -0.20 | ss_cold, ss_cold | extracted core | met (2 nA: 0.14 at tt, -0.58 at ff_hot) |
| cint_leakage_h, cint_leakage_l (own) | at most 10 pA | 0.42, 5.31 | ff_hot | extracted core | met |
| drivers_gap (own) | at least 5 ns | 14.1 | ff_hot | schematic | met |
| drivers_sequence (own) | 1 | 1 | every corner | schematic | met |
| sel_glitch, rst_glitch (own) | at most 0.3 V | 0.0013, 0.0000004 | ss_cold, tt | schematic | met |
| power_up_hold, power_up_hold_fast, power_up_hold_slow (own, 5, 1 and 50 us ramps) | at most 0.3 V | 0.151, 0.168, 0.137 | ss_cold | schematic | met |
| rst_sel_gap (own) | at least 5 ns | 14.1 | ff_hot | extracted core | met |
| frame_drift (own) | at most 0.3 mV | 0.107 | ss_cold | extracted core | met |
| injection_2na (own, 2 nA and 10 Mohm) | at least 95% | 96.87 | ss_cold | extracted core | met |
| startup_mismatch (own, 10 samples at tt) | at most 100 us | 61 | sample 10 | extracted core | met (59 to 61) |
| startup_fast_ramp, startup_slow_ramp (own, 1 and 50 us) | at most 100 us | 63, 63 | ff_hot | extracted core | met |
| startup_detcom (own, DETCOM 100 mV above VSS) | at most 100 us | 63 | ff_hot | extracted core | met (59 at tt, 57 at ss_cold) |
| injection_10na, injection_50na (own, 10 Mohm) | at least 99.5% | 99.756, 99.951 | ff_hot, ss_cold | extracted core | met |
| frame_1g_drift (own, 1 Gohm shunts) | at most 0.3 mV | 0.159 | ss_cold | extracted core | met at ss_cold and ff_hot (0.080); no figure at tt, where the run stops at 151.016 us (signoff/pending) |
| frame_1g_inl (own, 1 Gohm shunts) | at most 0.5% FS | 0.008 | ss_cold | extracted core | met at ss_cold and ff_hot (0.007); no figure at tt (signoff/pending) |


The settle bench takes the settling row from one imaging pixel whose detector carries 50 nA (100 Mohm,
1 pF) from the clamp through 19 us of integration and the select, with HOLD raised one phase before SEL,
RST opened 10 ns before it and the trim's code for the corner, against the line that the output settles
onto, fitted over the last 2 us of the select. The output stays within 0.1% of that line from 338, 390
and 285 ns after SEL closes at tt, ss_cold and ff_hot, and a 25 nA pixel's error is 0.012, 0.0001 and
0.037% of full scale. The bench's dark pixel, with no detector current and its mirror off, settles
within 0.1% of its step in 406 to 414 ns at code 0 and 319 to 328 ns at code 31. The loop bench's
readout copies read 83.1 degrees or more, and 86.6 degrees or more with the selected pixel's C_INT on
SUM, so the reset loop sets pm_deg. The drivers bench prints the VDDD at the power-up detector's
release as por_vddd_v, and the powerup benches print it for each ramp, 0.53 to 0.80 V over the corners
and ramps, below the logic's 1.08 V minimum, where the sequencer is held by its asynchronous reset
(doc/failures.rst 1.3). The supply power is the mean of every supply source over the judged frame, with IBIAS
counted at VDD. The noise figure is an estimate from .noise of the readout, the reset loop and an
integrating pixel, with the C_FB and C_INT reset terms added.

### 2.1 Trim

The trim bench runs the production test on a reduced deck (amplifier, reset switch, C_FB, test pixel,
injector, bias, gate reference, level shifters, phase gating and the sequencer, with no imaging pixels),
once for each process corner. At 27 C and 3.3 V the injector's current is read at the ITEST pad at codes
4 and 12 with MEAS set, and the test pixel's slot-8 samples at both codes are fitted by trim/. The fit
takes C_FB from the least-squares slope of sample against injected charge with an offset term, so the
amplifier's reset offset does not enter the gain, and it rejects a part only where the residuals exceed
the tester's 5 mV rms. The code is picked ratiometrically from the slope. The same run then powers the
part up again at each of the four supply and temperature points of the locked rows, four decks side by
side at the corner's own VDDD, holds the picked code, reads ITEST and the slot-8 sample at codes 4 and
12, and takes gain_error_pct from the slope between the two samples against the two injected charges on
1 pF. The offset of that line is printed beside each gain error (offset_<point>_mv). The results of the
CI run on c95b427, all on the extracted core, are given in the following table.

| Corner | C_FB fitted at code 16 (pF) | Fitted offset (mV) | Code held | Gain error at 0 C, 3.0 V / 70 C, 3.0 V / 0 C, 3.6 V / 70 C, 3.6 V (%) | Offset at the same points (mV) |
|---|---|---|---|---|---|
| tt | 1.01252 | -1.850 | 14 | 0.3471 / 0.2024 / 0.3598 / 0.2178 | -1.503 / -1.471 / -2.303 / -2.239 |
| ss_cold | 1.11077 | -1.463 | 3 | -0.0532 / -0.2147 / -0.0481 / -0.1998 | -1.203 / -1.254 / -1.871 / -1.948 |
| ff_hot | 0.91425 | -2.357 | 28 | 0.1336 / 0.0073 / 0.1426 / 0.0217 | -1.765 / -1.716 / -2.588 / -2.514 |

The largest slot-8 swing in any run is 1.023 V (ff_hot), the largest settle_step_uv is 11 uV, and every
run went through at the bench's first time-step setting (10 ns, xtrtol 2) (CI run on c95b427). The
offsets are about 0.8 mV further from zero than before the pixel's input cascode, and the gain errors
moved by under 0.01%.

The trimmed gain error is budgeted as in the following table against the 1% of the locked rows. The
shares are planned allocations, not figures of a run, except the offset term, whose offsets are those
of the table above. It is the reset offset, which a single sample would carry and the slope does not.

| Term | Budget (%) | Note |
|---|---|---|
| Half a trim step | 0.44 | DR8 |
| Amplifier gain drift | 0.15 | row amp_gain_loss |
| Test-pixel efficiency drift | 0.05 | |
| C_FB tempco | 0.03 | |
| Injector measurement | 0.10 | ITEST read at both codes at every point |
| Settling and switch charge | 0.10 | settle_step_uv, at most 0.5 mV |
| Reset offset | 0 on the slope | -1.20 to -2.59 mV at the hold points, which on one code-12 sample of about 1 V would read 0.12 to 0.26% |
| Total | 0.87 | |

The fit run ends at the code-12 sample, with no frame at the picked code. Such a frame can step the
code only for a part that lies within the bank's ratio error of a half-way point between two codes, and
then it gains at most twice that error. The extracted bank's ratios of codes 0 and 31 to code 16 are
within 0.02% of nominal (core bench, tt, doc/failures.rst 1.13). The bench prints the fitted offset
(offset_fit_mv) and the largest change of a VALID sample from the frame before it at the same code
(settle_step_uv), and it stops when that change exceeds 0.5 mV, a fifth of a trim step at code 4.

### 2.2 Core layout

layout/kaimir_core.py draws the amplifier, the reset switch and the C_FB bank with the kit's PCells
(`make layout`, into build/gds). The input pair is interleaved ABBA with a dummy at each end, the
folding sinks, the cascodes and the PMOS mirror are interleaved likewise, and each cascode bias device
sits beside the devices that it biases. The 31 C_FB units lie in an 8 x 8 array inside a ring of dummy
units. Every unit has its own full-height Metal4 riser in a bus with a VSS line at each side, and
TopMetal1 strips on VSS between the rows screen each unit from its neighbours, so that the wiring
scales with each bit's unit count. The bits are placed so that each takes its share of the places at
the array's edge and beside a dummy. The units are drawn at 2.13 um, so that each unit with its wiring
is the bank's 7.74 fF (doc/failures.rst 1.9 and 1.13). The cells' figures in the CI run are given in
the following table.

| Cell | Area (um2) | Extracted wiring (fF) | Picture |
|---|---|---|---|
| kaimir_amp | 8645.4 | 582.6 | doc/kaimir_amp.png |
| kaimir_rst | 347.4 | 24.3 | doc/kaimir_rst.png |
| kaimir_cfb | 9251.6 | 705.3 | doc/kaimir_cfb.png |

signoff/core.toml signs the core off on its own: the kit's KLayout DRC with zero errors, Magic and
netgen LVS, capacitance extraction, and the core bench on the extracted netlists at the three corners.
Its rows were met in the CI run as follows: A_OL at mid-swing 84.7 dB or more (at least 76), A_OL from
V_BUS - 0.05 V to VDD - 0.35 V 75.5 dB or more (at least 70), unity-gain frequency into 3 pF 25.7 MHz or
more (at least 21), reset switch resistance 1.28 kOhm or less (at most 3), and a C_FB DNL of 0.013 LSB
or less (every step within 0.1 LSB of the mean step, at ff_hot). The extracted bank reads 0.8794,
1.0031 and 1.1189 pF at codes 0, 16 and 31 at tt. The kit's MIM corners scale the whole bank, so its
range is judged by 1 pF lying inside it at every corner: code 0 reads 0.9665 pF at most (ss_cold) and
code 31 1.0108 pF at least (ff_hot).

### 2.3 Crossings

crossings/kaimir_cross.toml runs the shortest bench of each block at the two crossings of devices and
passives that the locked corners leave out, on the extracted core. `make crossings` runs it and CI never
does. The loop, settle, bias, gref, pixel, startup, injection and injection_low benches were run at both
crossings on the pixel of c95b427 and 49dc702 (`signoff sim crossings/kaimir_cross.toml BENCH`,
2026-12-25), and the injector, drivers and power-up rows come from the last whole run (2026-12-23, on
commit 32e0e70, SIGNOFF PASS), which came before the pixel's input cascode. The results are given in the
following table.

| Row | Limit | ss, bcs, 3.0 V, 70 C | ff, wcs, 3.6 V, 0 C |
|---|---|---|---|
| phase_margin (deg) | at least 60 | 65.04 | 69.56 |
| settling, detector at 50 nA (%) | at most 0.1 | 0.0058 | 0.0123 |
| vpix_phase_margin, vpix_gain_margin | at least 60 deg, 10 dB | 82.7, 23.3 | 82.4, 22.7 |
| vpix_error (mV) | at most 20 | 3.00 | 3.32 |
| vtc_level (V) | 0.6 to 0.8 | 0.746 | 0.699 |
| gref_phase_margin, gref_gain_margin | at least 60 deg, 10 dB | 82.4, 39.6 | 81.5, 40.2 |
| gref_error (mV) | within 5 | -0.71 | -0.14 |
| injector_dnl, no mismatch (LSB), 32e0e70 | at most 0.5 | 0.00005 | 0.00002 |
| drivers_gap (ns), 32e0e70 | at least 5 | 20.0 | 12.6 |
| power_up_hold (V), 32e0e70 | at most 0.3 | 0.169 | 0.134 |
| detector_bias_2na, detector_bias_50na (mV) | within 1 | 0.90, -0.10 | -0.48, -0.11 |
| cint_leakage_h, cint_leakage_l (pA) | at most 10 | 271, 17.8 (no converged operating point) | 0.01, 0.53 |
| startup (us) | at most 100 | 63 | 57 |
| injection_efficiency (%) | at least 95 | 99.998 | 99.984 |
| injection_2na (%) | at least 95 | 96.57 | 97.74 |

Every row but the leakage at ss, bcs, 70 C is met at both crossings. There the pixel bench's operating
point failed by Newton, gmin and source stepping, and the leakage was read from ngspice's transient
fallback, which stops while the nodes still move. The clamp decode's stacked PMOS leaves its middle node
floating in the leakage pixel's held state, as in the model bench's static deck (doc/failures.rst 1.14).
A decode by a transmission gate, with no floating node, read 0.19 and 0.61 pA at that crossing (pixel
bench on acac868) but is not kept, so the case stands in signoff/pending (crossing_leakage). The readout
loop's margin is lowest with slow devices and small capacitors (65.04 degrees in the reset loop), and
the 2 nA detector bias is largest with slow devices at 70 C (0.90 mV).

### 2.4 Bench times

The spec check of signoff/kaimir.toml took 52 min 51 s on 8 cores in the CI run on c95b427, and the whole
of CI 65 min 50 s, against the 45 minutes planned (signoff/pending ci_time). signoff starts runs eight at a
time in the order of the rows, the locked limits' rows first and then the project's, so the project's
rows on the longest benches come first in signoff/kaimir.toml (file times of the CI run on 1eaa2a2).
The trim's figure is the CPU time that the bench reads for each ngspice process. Every other figure is
the wall time of each run from its files' times, one ngspice thread a run, with more runs than cores
while the trim's holds run four at a time, so those core-minutes are upper bounds. They are given in
the following table, from the CI run on c95b427.

| Bench | Runs | Time a run | Core-minutes |
|---|---|---|---|
| trim | 3 corners, each one fit and four holds | fit 10.6 to 11.1 min, hold 11.2 to 11.9 min of CPU, 36 min wall | 172 |
| frame | 3 corners at 100 Mohm | 27.5 to 28.6 min | 85 |
| frame_1g | 3 corners at 1 Gohm | 33.5 min at ss_cold and ff_hot, 23.3 min to the stop at tt | 88 |
| drivers | 3 corners | 4.2 to 8.9 min | 21 |
| startup, startup_detcom, startup_fast, startup_slow | 3 corners each, 10 samples of startup | 1.8 to 3.3 min | 50 |
| detbias, injector | 30 samples each | 0.3 to 0.5 min, 0.1 min | 13 |
| injection, injection_low, pixel, model | 3 corners each | 1.0 to 3.3 min | 22 |
| powerup, powerup_fast, powerup_slow | 3 corners each | 0.3 to 1.2 min | 5 |
| flow | once | 1.3 min | 1 |
| loop, noise, gref, settle, bias, logic | 3 corners each, logic once | under 1 min | 4 |

The runs add up to at most 461 core-minutes, so the check is bound by the cores. The settle bench's lit
pixels, which run from the supply ramp through a 5 us select, take 0.5 to 0.6 min a corner. The
whole-channel decks cost what they do because of the design's sequencer machinery, as doc/failures.rst
1.7 shows: a CLK edge of a frame read costs about 250 accepted time points, and the frame deck needs
xtrtol 3 with a 10 ns step limit. The 1 Gohm frames start after the locked rows' benches, and with
every core shared they end last.

### 2.5 Sequencer flow

The sequencer (rtl/kaimir_seq.sv) is placed and routed by the kit's stock OpenROAD flow for
ihp-sg13g2, which repairs it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.
flow/kaimir_seq_flow.py runs it into build/flow and then times the routed design in its own OpenROAD
session, one corner's Liberty at a time, with the extracted parasitics and a derate of 0.95 early and
1.05 late. The clock is CLK at 500 kHz. Every input and output is given a fifth of the period, with a
clock uncertainty of 0.5 ns for setup and 0.1 ns for hold. The results of the CI run on ed24566 (flow
bench, command.log) are given in the following table.

| Figure | Slow | Fast | Judged |
|---|---|---|---|
| Routing DRC errors and antenna violations | 0 | 0 | 0 |
| Worst setup slack (ns) | 1598.218 | 1598.960 | 1598.218 |
| Worst hold slack (ns) | 0.355 | 0.091 | 0.091 |

The routed block covers 19,987 um2 and holds 324 cells, of which 42 are flip-flops, 65 are repair
buffers and 9 are clock buffers (the flow's own reports of one `signoff sim` run of the flow bench). The worst hold path runs from SELEN[7] to HOLD[7] at the fast corner.
The flow takes about 65 s with two threads.

### 2.6 Behavioural model

The model under model/ predicts each sample as V - V_BUS = (eta(I, R_sh) I T_INT + Q_sel(I)) /
(C_FB(code) (1 + 1 / (A_OL beta))) + V_os, with one function a quantity. The model bench
(benches/model_bench.py, a command bench over the amplifier, reset switch, C_FB, pixel, bias and gate
reference) runs short block decks at each corner: A_OL over the swing, the unity-gain frequency and the
input noise density of the extracted amplifier at the corner and at the trim's five points of supply
and temperature, C_FB of every code with the open reset switch, the summing-node capacitance, the
pixel's static bias and input conductance (with gmin at 10 pS, because the pixel's clamp decode leaves
a node floating in that state, and refused beyond 20 mV of bias), the clocked pixel's charge and mean
detector bias into an ideal charge amplifier at 2, 10 and 50 nA, and the core's offset after reset. It
writes params.json, predicts the 30 nA output and compares it with one pixel at 30 nA read through the
amplifier on transistors. The model bench on 49dc702 (`signoff sim` at the three corners) read
0.592910 V against 0.591869 V at tt. `make
model` prints the model's tables at typical beside any transistor run under build/, and doc/datasheet.rst
section 6 compares its figures with the benches'.

### 2.7 Sequencer timing

The sequencer's timing and the benches' power-up schedule are kept once, in benches/timing.inc, as
given in the following table. The frame, drivers, powerup, startup and trim benches take their sources
and windows from it, and the pixel, injection, injection_low, detbias and model benches, whose phases
are written out for 2 us slots of 20 us frames, stop when it no longer has those slots. A test holds
its slot count, clamp frames, start frames and test slot to the constants of rtl/kaimir_seq.sv.

| Name | Value | Meaning |
|---|---|---|
| t_slot, slots | 2 us, 10 | CLK period and slots a frame (reset phase while CLK is high) |
| clamp_frames, start_frames | 1, 6 | frames of the clamp state after reset, frames before VALID |
| t_ramp, t_clk0, t_rstn | 5, 6, 13.5 us | end of the supply ramp, first CLK rise, RST_N release |
| t_start, t_clamp_end, t_read | 14, 34, 36 us | first CLK rise after release, clamp end (blank slot), first frame read |
| t_valid | 136 us | first frame marked VALID, the frame that the frame bench judges |

### 2.8 Detector shunt range

The frame bench's detectors carry the specification's 100 Mohm shunts, and the detector model spans 10
Mohm to 1 Gohm. The 1 Gohm frame is the bench frame_1g, judged in CI by the rows frame_1g_drift and
frame_1g_inl, and the 10 Mohm frame is recorded outside CI (`make shunts`). The figures at both ends of
the range are given in the following table, for 1 Gohm from the CI run on c95b427 and for 10 Mohm from
`signoff sim` runs on commit 8c17222, which came before the pixel's clamp dummies and the gate
reference's correction and have not been repeated since.

| Shunt | Corner | Run | error_pct (% FS) | inl_pct (% FS) | vin_drift_mv (pixel) |
|---|---|---|---|---|---|
| 10 Mohm | tt | 8c17222 | 1.168 | 0.104 | 0.0095 (0) |
| 10 Mohm | ss_cold | 8c17222 | 9.871 | 0.097 | 0.0086 (3) |
| 10 Mohm | ff_hot | 8c17222 | 9.380 | 0.123 | 0.0097 (0) |
| 1 Gohm | tt | c95b427 | stopped at 151.016 us | | |
| 1 Gohm | ss_cold | c95b427 | 9.926 | 0.008 | 0.159 (0) |
| 1 Gohm | ff_hot | c95b427 | 9.342 | 0.007 | 0.080 (0) |

The error at ss_cold and ff_hot is the untrimmed C_FB at code 16, which the trim removes, and only the
error at tt is a row. With 10 Mohm the shunt current that each pixel's detector bias sets (0.1 nA a
mV) enters the reading, which bends the line to 0.12% FS at most, and the fast loops settle within
0.01 mV by the first valid frame. With 1 Gohm the 2 nA loop is least damped, and the clamp dummies
brought its drift over the first valid frame from 0.419 to 0.206 mV at ff_hot (doc/failures.rst 1.12),
and with the pixel's input cascode it is 0.080 mV there. The 1 Gohm run at tt stops with 'timestep too
small', at 61.016 us before the input cascode and at 151.016 us with it, inside the judged frame: a
Newton iterate runs away at a switching event and the kit's PSP103 model returns NaN (doc/failures.rst
1.7), so both rows stand open at tt (signoff/pending frame_stop). With 1 fF on every node and the VPIX-gated pixel the same
frame ran through at tt with 0.065 mV and 0.003% FS (frame_1g bench, tt, on fbf9b82), but the 100 Mohm frame at ff_hot then
stopped instead (CI run on 1eaa2a2).

## 3. Sign-off

The project needs the tool `signoff` (installed on the project's machines), which judges every row of
the specification's locked limits (signoff/kaimir.limits.toml, an unchanged copy) and the project's own
rows in signoff/kaimir.toml against the benches. Only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

The CI run on a clean clone of 49dc702 with an empty HOME (2026-12-25) exited 0 in 68 min 22 s on 8
cores, with other runs of the crossings on the machine for its first quarter hour, and the run on
c95b427, whose pixel is the same, in 65 min 50 s: about 45 s for the set-up, the core's layout and
extraction, the tests and the core check, 52 min 51 s for the spec check of signoff/kaimir.toml and
12 min 18 s for its planted faults, of which the drivers bench's runs under the SELEN fault take the
most. Both ended "SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals" and "SIGNOFF OPEN
kaimir (not signed off): 2 passed; open: spec", with "OPEN spec 55 of 57 items passed". Every binding
row of the locked limits was met at every corner, among them the settling row with the detector at
50 nA, and the stretch row input_noise was missed as before (2535 e- rms at ff_hot). The two items
open are the project's own rows frame_1g_drift and frame_1g_inl at tt, where the 1 Gohm frame stops at
151.016 us. All six planted faults were caught: one C_FB unit left open in the layout script fails the
core's LVS, the pixel's M_P1 drawn twice as wide fails detector_bias_2na (17.1 to 20.1 mV), XMPCT of the
amplifier drawn at l = 1 um fails amp_gain_loss through the model's A_OL parameter (0.198 to 0.280%),
HOLD released one slot early fails the sequencer's bench (340 failures), SELEN[4] set one slot late
fails the drivers bench's drivers_sequence (seq_runs 0 at every corner), and XMBS's gate on VSS fails
greft_exit_fast_ramp (-312 to -551 mV).

The CI run on acac868, with the pixel's clamp decode by a transmission gate, stopped the 100 Mohm frame
at tt at 57.016 us and was stopped there, and the decode was not kept (doc/failures.rst 1.14).

`signoff run --release` was run once on a clean clone of 05f46d1 (2026-12-23), and not since. The items
open now, each with its reason and best figure in signoff/pending, are input_noise (the stretch row),
ci_time (CI over the 45 minutes planned), frame_stop (the whole-channel decks can stop at a switching
event, doc/failures.rst 1.7), the two 1 Gohm rows at tt that it leaves without a figure, and
crossing_leakage (the pixel bench's leakage at one crossing, read without a converged operating
point).

## 4. Use

The following commands do all the set-up and checking on a fresh machine.

| Command | Effect |
|---|---|
| `make` | compiles the sequencer, draws and extracts the core, runs the whole channel at typical with the specification's 100 Mohm shunts, and prints the eight readings beside their ideal values as a table (benches/frame_table.py), exiting non-zero when the run stops or a reading is missing |
| `make shunts` | runs the frame at the three corners with 10 Mohm shunts, outside CI |
| `make test` | runs the trim procedure's tests and `signoff run` on each configuration in signoff/, after printing signoff/pending |
| `make logic` | runs the sequencer's self-checking bench in Icarus |
| `make flow` | places and routes the sequencer into build/flow and prints violations, setup_slack_ns and hold_slack_ns |
| `make model` | runs the model bench at typical and prints the model's tables, with the transistor figures of any run under build/signoff/kaimir beside them |
| `make plots RUN=folder LABEL=name` | draws the datasheet's curves in doc/ from one sign-off run's logs and the model's parameter files |
| `make layout`, `make layout-png` | draws the core into build/gds, and renders the pictures in doc/ |
| `make extract` | extracts the core and merges its parallel fingers into build/merged, for the channel's benches |
| `make crossings` | runs crossings/kaimir_cross.toml, outside CI |
| `bash .ci/run` | the CI entry point, which installs what it needs and calls `make test` |

`make` on a fresh clone of bb4baf3 with an empty HOME printed the table of the eight readings and exited 0,
in about 20 minutes with other runs on the machine.

The sequencer runs in ngspice's d_cosim under Icarus Verilog and reaches the level shifters through
the kit's sg13g2_buf_1 cells at VDDD. The datasheet is doc/datasheet.rst. Failures met in design are
noted in doc/failures.rst, and the design review's findings with the runs that cover them are in
doc/design_review.rst.
