* ------------------------------------------------------------------------------
*  kaimir_nov.sp  Reset and select phases with break-before-make
* ------------------------------------------------------------------------------

* ---- Gates ---------------------------------------------------------------------
.subckt kaimir_nov_inv A Y VDD VSS
XMN   Y     A     VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XMP   Y     A     VDD   VDD sg13_hv_pmos w=1u   l=0.4u
.ends kaimir_nov_inv

.subckt kaimir_nov_nor2 A B Y VDD VSS
XMNA  Y     A     VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XMNB  Y     B     VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XMPA  M     A     VDD   VDD sg13_hv_pmos w=2u   l=0.4u
XMPB  Y     B     M     VDD sg13_hv_pmos w=2u   l=0.4u
.ends kaimir_nov_nor2

.subckt kaimir_nov_nor3 A B C Y VDD VSS
XMNA  Y     A     VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XMNB  Y     B     VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XMNC  Y     C     VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XMPA  M1    A     VDD   VDD sg13_hv_pmos w=3u   l=0.4u
XMPB  M2    B     M1    VDD sg13_hv_pmos w=3u   l=0.4u
XMPC  Y     C     M2    VDD sg13_hv_pmos w=3u   l=0.4u
.ends kaimir_nov_nor3

.subckt kaimir_nov_nand2 A B Y VDD VSS
XMNA  Y     A     M     VSS sg13_hv_nmos w=1u   l=0.45u
XMNB  M     B     VSS   VSS sg13_hv_nmos w=1u   l=0.45u
XMPA  Y     A     VDD   VDD sg13_hv_pmos w=1u   l=0.4u
XMPB  Y     B     VDD   VDD sg13_hv_pmos w=1u   l=0.4u
.ends kaimir_nov_nand2

* Switch gate driver
* About 3 ns edges into 70 fF at ss_cold
.subckt kaimir_nov_drive A Y VDD VSS
XMN   Y     A     VSS   VSS sg13_hv_nmos w=2u   l=0.45u
XMP   Y     A     VDD   VDD sg13_hv_pmos w=4u   l=0.4u
.ends kaimir_nov_drive

* Falling-edge delay
* The long PMOS charges X at about 3 uA, so Y falls some 10 ns after A and
* rises within a gate delay.
.subckt kaimir_nov_delay A Y VDD VSS
XMN   X     A     VSS   VSS sg13_hv_nmos w=1u   l=0.45u
XMP   X     A     VDD   VDD sg13_hv_pmos w=0.3u l=8u
XC    X     VSS   cap_cmim  w=4u l=4u
XON   Y     X     VSS   VSS sg13_hv_nmos w=1u   l=0.45u
XOP   Y     X     VDD   VDD sg13_hv_pmos w=2u   l=0.4u
.ends kaimir_nov_delay

* Clock level shifter
* Unlike kaimir_ls, the output rises as soon as XM1 pulls N1 down, so the
* select phase ends ahead of any select enable that the same edge raises.
.subckt kaimir_nov_clk A Y POR VDDD VDD VSS
XM1   N1    A     VSS   VSS sg13_hv_nmos w=3u   l=0.45u
XM2   N2    VDDD  A     VSS sg13_hv_nmos w=1.5u l=0.45u
XP1   N1    N2    VDD   VDD sg13_hv_pmos w=0.3u l=2u
XP2   N2    N1    VDD   VDD sg13_hv_pmos w=0.3u l=1u
XON1  Y     N1    VSS   VSS sg13_hv_nmos w=1u   l=0.45u
XON2  Y     POR   VSS   VSS sg13_hv_nmos w=1u   l=0.45u
XOP1  M     POR   VDD   VDD sg13_hv_pmos w=3u   l=0.4u
XOP2  Y     N1    M     VDD sg13_hv_pmos w=3u   l=0.4u
.ends kaimir_nov_clk

* ---- Phase gating ----------------------------------------------------------------
.subckt kaimir_nov CLK CLAMP SELEN0 SELEN1 SELEN2 SELEN3 SELEN4 SELEN5 SELEN6 SELEN7 SELEN8
+ RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 POR VDDD VDD VSS

* Clock
XCK   CLK   CLKH  POR   VDDD VDD VSS kaimir_nov_clk

* Reset phase
* CLAMP asks for reset as the clock does, and both wait for the select phase
* to end, delayed.
XRQ   CLKH  CLAMP RQB   VDD VSS kaimir_nov_nor2
XPR   RQB   PSD   PR    VDD VSS kaimir_nov_nor2
XDS   PS    PSD   VDD   VSS kaimir_nov_delay

* Select phase
* It starts one delay after RST itself has fallen.
XPS   CLKH  RSTD  CLAMP PS   VDD VSS kaimir_nov_nor3
XDR   RST   RSTD  VDD   VSS kaimir_nov_delay

* Reset driver
XRB   PR    RSTB  VDD   VSS kaimir_nov_inv
XRD   RSTB  RST   VDD   VSS kaimir_nov_drive

* Select gating
* CLAMP opens every select enable's gate. The sequencer then sets all of them
* in the clamp state and none in the blank slot.
XPX   PS    CLAMP PSXB  VDD VSS kaimir_nov_nor2
XPXI  PSXB  PSX   VDD   VSS kaimir_nov_drive

* Select drivers
XN0   SELEN0 PSX   SB0  VDD VSS kaimir_nov_nand2
XS0   SB0    SEL0 VDD   VSS kaimir_nov_drive

XN1   SELEN1 PSX   SB1  VDD VSS kaimir_nov_nand2
XS1   SB1    SEL1 VDD   VSS kaimir_nov_drive

XN2   SELEN2 PSX   SB2  VDD VSS kaimir_nov_nand2
XS2   SB2    SEL2 VDD   VSS kaimir_nov_drive

XN3   SELEN3 PSX   SB3  VDD VSS kaimir_nov_nand2
XS3   SB3    SEL3 VDD   VSS kaimir_nov_drive

XN4   SELEN4 PSX   SB4  VDD VSS kaimir_nov_nand2
XS4   SB4    SEL4 VDD   VSS kaimir_nov_drive

XN5   SELEN5 PSX   SB5  VDD VSS kaimir_nov_nand2
XS5   SB5    SEL5 VDD   VSS kaimir_nov_drive

XN6   SELEN6 PSX   SB6  VDD VSS kaimir_nov_nand2
XS6   SB6    SEL6 VDD   VSS kaimir_nov_drive

XN7   SELEN7 PSX   SB7  VDD VSS kaimir_nov_nand2
XS7   SB7    SEL7 VDD   VSS kaimir_nov_drive

XN8   SELEN8 PSX   SB8  VDD VSS kaimir_nov_nand2
XS8   SB8    SEL8 VDD   VSS kaimir_nov_drive
.ends kaimir_nov
