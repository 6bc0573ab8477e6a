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
 det0..det7 -> [pixel 0..7] --SEL--> BUS (5 pF) --> (-)[folded-cascode amp]--+-- VOUT
 injector   -> [test pixel]                 V_BUS --> (+)     |  C_FB, reset  |
 [bias: IBIAS, VPIX, VTC]     [sequencer 1.2 V] -> [level shifters, phase gating] -> SEL, HOLD, RST
```

## 2. Status

The design is at its first cut. The CMDI pixel subcircuit (cells/kaimir_pixel.sp) is written and not
yet simulated. Every other block, the channel netlist, the benches, the trim procedure, the model and the
core layout are not built yet. Each of them, and every row of the specification not met, stands in
signoff/pending, which CI prints. No figure has been measured, so no results table is given yet.

## 3. Sign-off

The project needs the tool `signoff` (installed on the project's machines), which judges every row of
the specification's locked limits (signoff/kaimir.limits.toml, an unchanged copy) against the project's
benches. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.

## 4. Use

The following commands do all the set-up and checking on a fresh machine.

| Command | Effect |
|---|---|
| `make` | runs the channel at typical (not built yet, so it says so) |
| `make test` | prints signoff/pending and runs `signoff run` on each configuration in signoff/ |
| `bash .ci/run` | the CI entry point, which calls `make test` |
