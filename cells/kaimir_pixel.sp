* ------------------------------------------------------------------------------
*  kaimir_pixel.sp  Current-mirroring direct-injection pixel
* ------------------------------------------------------------------------------
.subckt kaimir_pixel IN DCOM VPIX BUS VBUS SEL HOLD GREF VSS

* NMOS pair, 100 um2 each for 0.7 mV Vt sigma
XMN1 G  G DCOM VSS sg13_hv_nmos w=10u l=10u ng=2
XMN2 L  G IN   VSS sg13_hv_nmos w=10u l=10u ng=2

* PMOS mirror, 50 um2 each for 0.64 mV Vt sigma
XMP1 G  P VPIX VPIX sg13_hv_pmos w=5u l=10u
XMP2 H  P VPIX VPIX sg13_hv_pmos w=5u l=10u

* Hold switch
* PMOS, so its charge on opening pushes IN negative
XSP  P HOLD H VPIX sg13_hv_pmos w=0.6u l=0.6u

* Integration capacitor, 2 pF
XCINT H L cap_cmim w=36.5u l=36.5u

* Select switches
XSH  H SEL VBUS VSS sg13_hv_nmos w=2u l=0.45u
XSL  L SEL BUS  VSS sg13_hv_nmos w=2u l=0.45u

* ---- Select charge cancellation ------------------------------------------------
* A PMOS dummy on H, driven by the inverse select, turns off as SEL opens and
* returns holes to the H-L island, which S_P would otherwise refill through
* M_P2 on reclosing. At 1.8 um the detector bias stays within 1 mV from 2 to
* 50 nA at every corner. The inverter runs from VPIX, so it switches only once
* SEL has fallen below the select switches' threshold, and the dummy's charge
* stays on the island.
XISP SELN SEL VPIX VPIX sg13_hv_pmos w=0.6u l=0.45u
XISN SELN SEL VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
XDH  H    SELN H    VPIX sg13_hv_pmos w=1.8u l=0.45u

* ---- Clamp state ---------------------------------------------------------------
* SEL high with HOLD low happens only in the clamp state. There G is held at the
* 2 nA gate reference and IN at DCOM, so that every loop leaves the clamp at
* its 2 nA point whatever charge G had to gain. The devices on G and IN are
* gated by SEL, the full-swing signal.
XIHP HOLDN HOLD VPIX VPIX sg13_hv_pmos w=0.6u l=0.45u
XIHN HOLDN HOLD VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
XCG1 G     SEL  GX   VSS  sg13_hv_nmos w=0.6u l=0.45u
XCI1 IN    SEL  IX   VSS  sg13_hv_nmos w=0.6u l=0.45u

* Dummies on G and IN, driven by the inverse select
* As SEL falls at clamp exit, XCG1 and XCI1 leave their channel charge on G and
* IN, about -9 mV and -3 mV at ff_hot, and the 2 nA loop carries that error
* into the first valid frame. Each dummy takes the charge back as SELN rises.
* At the switch's own size the imaging pixels' G and IN step by 0.12 to 0.61 mV
* (startup bench, clamp_step_mv). At the test pixel's GREFT, SELN's VPIX swing
* takes back too little, and G8 steps by up to -3.7 mV (signoff/pending).
XDG  G     SELN G    VSS  sg13_hv_nmos w=0.6u l=0.45u
XDI  IN    SELN IN   VSS  sg13_hv_nmos w=0.6u l=0.45u

* HOLD-side transmission gates
* HOLDN swings only to VPIX, so an NMOS alone passes the test pixel's GREFT
* (1.5 V at ss_cold) with about 0.6 V of gate drive. A PMOS on HOLD, its well
* on VPIX, completes each gate for the upper levels.
* NMOS 2 um, for GREF and DCOM near VSS
XCG2 GX    HOLDN GREF VSS  sg13_hv_nmos w=2u   l=0.45u
XCI2 IX    HOLDN DCOM VSS  sg13_hv_nmos w=2u   l=0.45u
* PMOS 0.6 um, microamps at GREFT, edge charge below the NMOS's and opposed
XCGP GX    HOLD  GREF VPIX sg13_hv_pmos w=0.6u l=0.45u
XCIP IX    HOLD  DCOM VPIX sg13_hv_pmos w=0.6u l=0.45u
.ends kaimir_pixel
