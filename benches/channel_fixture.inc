* ------------------------------------------------------------------------------
*  channel_fixture.inc  Supplies, clock and detectors around the channel
* ------------------------------------------------------------------------------
.include $ROOT/netlists/kaimir_channel.sp
.include $ROOT/netlists/kaimir_seq.sp

.include $ROOT/benches/timing.inc

* ---- Supplies ------------------------------------------------------------------
* VDD and VDDD ramp together; V_BUS follows at half of VDD.
VDD   vdd    0      pwl(0 0 {t_ramp} {vdd})
VDDD  vddd   0      pwl(0 0 {t_ramp} {vddd})
VBS   vbss   0      pwl(0 0 {t_ramp} {vdd/2})
RBS   vbss   vbus   50
IBS   vdd    ibias  5u
RIBS  vdd    ibias  10meg
VDC   detcom 0      0

* ---- Clock and sequencer inputs ------------------------------------------------
VCK   clks   0      pulse(0 {vddd} {t_clk0} 2n 2n {t_phase - 2n} {t_slot})
RCK   clks   clk    50
VRN   rsts   0      pwl(0 0 {t_rstn} 0 {t_rstn + 2n} {vddd})
RRN   rsts   rst_n  50
RTS   test   0      50
RMS   meas   0      50
RC3   tcode3 0      50
RC2   tcode2 0      50
RC1   tcode1 0      50
RC0   tcode0 0      50

* Trim code 16
RT4   vddd   trim4  50
RT3   trim3  0      50
RT2   trim2  0      50
RT1   trim1  0      50
RT0   trim0  0      50

* ---- Detectors -----------------------------------------------------------------
* Current source, shunt and 1 pF for each pixel. The deck that includes
* this fixture sets the shunt, r_shunt.
ID0   in0 detcom 2n
ID1   in1 detcom 5n
ID2   in2 detcom 10n
ID3   in3 detcom 17n
ID4   in4 detcom 25n
ID5   in5 detcom 33n
ID6   in6 detcom 42n
ID7   in7 detcom 50n
RD0   in0 detcom {r_shunt}
RD1   in1 detcom {r_shunt}
RD2   in2 detcom {r_shunt}
RD3   in3 detcom {r_shunt}
RD4   in4 detcom {r_shunt}
RD5   in5 detcom {r_shunt}
RD6   in6 detcom {r_shunt}
RD7   in7 detcom {r_shunt}
XCD0  in0 detcom cparasitic c=1p
XCD1  in1 detcom cparasitic c=1p
XCD2  in2 detcom cparasitic c=1p
XCD3  in3 detcom cparasitic c=1p
XCD4  in4 detcom cparasitic c=1p
XCD5  in5 detcom cparasitic c=1p
XCD6  in6 detcom cparasitic c=1p
XCD7  in7 detcom cparasitic c=1p

* ---- Channel -------------------------------------------------------------------
* The tester's ITEST pad is forced to 0.7 V.
VIT   itest  0      0.7
XCH   in0 in1 in2 in3 in4 in5 in6 in7 detcom vbus ibias vout itest clk d_clamp
+     d_selen0 d_selen1 d_selen2 d_selen3 d_selen4 d_selen5 d_selen6 d_selen7 d_selen8
+     d_hold0 d_hold1 d_hold2 d_hold3 d_hold4 d_hold5 d_hold6 d_hold7 d_hold8
+     d_injen d_measen d_injcode0 d_injcode1 d_injcode2 d_injcode3
+     d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 vdd vddd 0 kaimir_channel

* Next stage's sampling capacitor
XCL   vout   0      cparasitic c=2p
