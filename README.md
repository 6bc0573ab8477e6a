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
 injector -> IN8 [test pixel, DCOM = VTC]            [bias: IBIAS, VPIX, VTC, amplifier current]
 [sequencer, 1.2 V, d_cosim] -> [kit buffers] -> [level shifters, power-up detector, phase gating, 3.3 V]
                                                   -> SEL0..8, HOLD0..8, RST, TRIM, INJ
```

The blocks are one subcircuit each under cells/, and netlists/kaimir_channel.sp connects them with the
bus and the estimated wire loads (the kit's cparasitic).

| Cell | Function |
|---|---|
| kaimir_pixel | CMDI pixel: NMOS pair 100 um2, PMOS mirror 50 um2, hold switch S_P, 2 pF C_INT, select switches |
| kaimir_amp | folded-cascode charge amplifier with its cascode bias |
| kaimir_rst | reset switch |
| kaimir_cfb | C_FB = 0.88 pF + code x 7.74 fF, binary cap_cmim bank |
| kaimir_inj | 4-bit binary test-current sink, 4 nA LSB, with the MEAS route to ITEST |
| kaimir_bias | IBIAS mirrors, VPIX regulator at the 2 nA point, VTC |
| kaimir_ls, kaimir_por | 1.2 V to 3.3 V level shifter and the shared VDDD power-up detector |
| kaimir_nov | reset and select phases with break-before-make |
| rtl/kaimir_seq.sv | slot sequencer, clamp state, test latch and VALID |

## 2. Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit f46aba1 (`signoff
run signoff/kaimir.toml`, 2026-12-23, 29 min on 8 cores), simulated from the schematics in ngspice. No
figure comes from an extracted layout or from the model yet, because neither exists. Bench times are the
wall time of each run in that CI run, one ngspice thread a run, with every core busy.

The judged frame is the first one marked VALID, which starts 136 us after the start of the supply ramp.
Its eight readings at tt (VOUT minus V_BUS at the end of each select, trim code 16) are given in the
following table, with the ideal I x T_INT / 1 pF.

| Pixel | Detector current (nA) | Reading (V) | Ideal (V) |
|---|---|---|---|
| 0 | 2  | 0.039012 | 0.04 |
| 1 | 5  | 0.097541 | 0.10 |
| 2 | 10 | 0.196641 | 0.20 |
| 3 | 17 | 0.335529 | 0.34 |
| 4 | 25 | 0.494306 | 0.50 |
| 5 | 33 | 0.653091 | 0.66 |
| 6 | 42 | 0.831735 | 0.84 |
| 7 | 50 | 0.990552 | 1.00 |

The worst error is 0.94% of full scale (pixel 7), about half of it from the untrimmed C_FB of 1.005 pF
at code 16, and the readings lie within 0.075% of full scale of a straight line. The largest change of
any detector node between the frame's two select ends (vin_drift_mv) is 0.56 mV at tt, on the 2 nA
pixel, so the frame is periodic to within 0.56 fC on that pixel's 1 pF detector, against its 40 fC
packet. The project's frame_drift row asks for 0.3 mV and stands in signoff/pending, with 2.72 mV at
ss_cold, where the 2 nA loop is still settling from its slow start-up.

The rows of the specification and of the project's own configuration are listed in the following
table, with the worst corner.

| Row | Limit | Worst | Where | Status | Bench time per run |
|---|---|---|---|---|---|
| frame_typical, error_pct | at most 2% FS | 0.945 | tt | met | frame 10 to 11 min |
| inl, inl_pct | at most 0.5% FS | 0.231 | ss_cold | met | frame |
| power, power_mw | at most 1.3 mW | 0.452 | tt | met | frame |
| gain_error_trimmed, gain_error_pct | within 1% | 0.462 | tt, 0 C, 3.0 V | met at all 12 points | trim 13 to 14 min |
| injection_efficiency, eta_pct | at least 95% | 99.942 | ff_hot | met | injection 28 to 31 s |
| detector_bias_sigma, vdet_mv | at most 2 mV | 1.032 | 30 samples, tt | met | detbias 10 to 14 s a sample |
| detector_bias_mean (own) | within 5 mV | 0.746 | 30 samples, tt | met | detbias |
| settling, error_pct | at most 0.1% | 0.00195 | ff_hot | met | settle 1 to 2 s |
| phase_margin, pm_deg | at least 60 deg | 68.3 | ff_hot | met | loop 15 to 17 s |
| startup, time_us | at most 100 us | 115 | ss_cold | met at tt (81) and ff_hot (83), missed at ss_cold | startup 28 to 32 s |
| logic_bench, failures | 0 | 0 | Icarus | met | logic, under 1 s |
| logic_reset, unknown_outputs | 0 | 0 | Icarus | met | logic |
| input_noise, electrons_rms (stretch) | at most 1500 e- | 2529 | ss_cold | missed | noise 4 to 5 s |
| injector_dnl, dnl_lsb (stretch) | at most 0.5 LSB | 0.279 | 30 samples, tt | met | injector 4 to 8 s a sample |
| vpix_phase_margin (own) | at least 60 deg | 62.0 | ff_hot | met | bias 1 to 2 s |
| vpix_error (own) | at most 20 mV | 4.28 | ff_hot | met | bias |
| vtc_level (own) | 0.6 to 0.8 V | 0.794 | ss_cold | met | bias |
| detector_bias_2na, detector_bias_50na (own) | within 5 mV | 3.71, 0.61 | ff_hot | met | pixel 35 to 41 s |
| cint_leakage_h, cint_leakage_l (own) | at most 10 pA | 0.35, 4.53 | ff_hot | met | pixel |
| drivers_gap (own) | at least 5 ns | 14.1 | ff_hot | met | drivers 3.1 to 4.0 min |
| rst_sel_gap (own) | at least 5 ns | 14.2 | ff_hot | met | frame |
| frame_drift (own) | at most 0.3 mV | 2.72 | ss_cold | missed | frame |
| model_agreement, flow rows | | none | | not built | |

The supply power of 0.45 mW is the mean of every supply source over the judged frame, with IBIAS
counted at VDD. The noise figure is an estimate from .noise of the readout, the reset loop and an
integrating pixel, with the C_FB and C_INT reset terms added. Its largest terms are the bus reset
through the amplifier (1591 e- at tt), the amplifier over the sample band (1194 e-) and the pixel
mirror on C_INT at 10 nA (1153 e-).

### 2.1 Trim

The trim bench runs the production test on a reduced deck (amplifier, reset switch, C_FB, test pixel,
injector, bias, level shifters, phase gating and the sequencer, with no imaging pixels). At 27 C and
3.3 V the injector's current is read at the ITEST pad at codes 4 and 12 with MEAS set, and the test
pixel's slot-8 samples at both codes are fitted by trim/. The code is picked ratiometrically, and the
same power-up continues at that code for one more frame, from which the code is kept or stepped by one.
At each of the row's four supply and temperature points a new power-up reads ITEST and the slot-8
sample at code 12, and gain_error_pct compares that sample with the injected charge on 1 pF. The
results of the CI run are given in the following table.

| Corner | C_FB fitted at code 16 (pF) | Code held | C_FB verified (pF) | Gain error at 0 C, 3.0 V / 0 C, 3.6 V / 70 C, 3.0 V / 70 C, 3.6 V (%) |
|---|---|---|---|---|
| tt | 1.01223 | 14 | 0.99620 | 0.462 / 0.381 / 0.307 / 0.233 |
| ss_cold | 1.11167 | 3 | 1.00053 | 0.044 / -0.030 / -0.135 / -0.203 |
| ff_hot | 0.91271 | 28 | 0.99682 | 0.394 / 0.307 / 0.257 / 0.180 |

The largest slot-8 swing in any run is 1.027 V (ff_hot, code 12 before trim). One point costs a fit and
verify run of 234 us and a hold run of 154 us, 13 to 14 min on one core. Every one of the 24 runs went
through at the bench's first time-step setting (10 ns, xtrtol 2).

## 3. Sign-off

The project needs the tool `signoff` (installed on the project's machines), which judges every row of
the specification's locked limits (signoff/kaimir.limits.toml, an unchanged copy) and the project's own
rows in signoff/kaimir.toml against the benches. Only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. The
behavioural model, the sequencer's flow, the planted faults and the datasheet are not built yet, and
each stands in signoff/pending with its reason.

The core (kaimir_amp, kaimir_rst, kaimir_cfb) is drawn by layout/kaimir_core.py with the kit's PCells
(`make layout`, pictures in doc/ by `make layout-png`) and signed off on its own in signoff/core.toml:
DRC, LVS, capacitance extraction and the core bench on the extracted netlists at the three corners.

## 4. Use

The following commands do all the set-up and checking on a fresh machine.

| Command | Effect |
|---|---|
| `make` | compiles the sequencer and runs the whole channel at typical, printing the eight readings (signal0_v to signal7_v) |
| `make test` | runs the trim procedure's tests and `signoff run` on each configuration in signoff/, after printing signoff/pending |
| `make logic` | runs the sequencer's self-checking bench in Icarus |
| `bash .ci/run` | the CI entry point, which installs what it needs and calls `make test` |

The sequencer runs in ngspice's d_cosim under Icarus Verilog and reaches the level shifters through
the kit's sg13g2_buf_1 cells at VDDD. Failures met in design are noted in doc/failures.rst, and the
design review's findings with the runs that cover them are in doc/design_review.rst.
