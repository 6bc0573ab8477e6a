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
* its 2 nA point whatever charge G had to gain.
XIHP HOLDN HOLD VPIX VPIX sg13_hv_pmos w=0.6u l=0.45u
XIHN HOLDN HOLD VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u

* Select copies on VPIX
* The switches on G and IN and their dummies are gated from VPIX, not by SEL.
* A switch on SEL leaves charge in proportion to VDD - V - V_T, which its
* dummy on SELN cannot follow at the test pixel's GREFT, so G8 stepped by
* -3.7 mV at tt and IN8 by -1.7 mV at ff_hot as the clamp ended (startup
* bench). With every gate on VPIX the switch's charge and its dummy's track
* at any level and corner. SELD comes one inverter after SELB, so that each
* dummy closes after its switch opens.
XIBP SELB  SELN VPIX VPIX sg13_hv_pmos w=0.6u l=0.45u
XIBN SELB  SELN VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
XIDP SELD  SELB VPIX VPIX sg13_hv_pmos w=0.6u l=0.45u
XIDN SELD  SELB VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u

* Clamp switches on G and IN
* NMOS for GREF and DCOM near VSS. SELB's VPIX swing passes neither GREFT nor
* VTC far above 1 V, so G has a PMOS on SELN, its well on VPIX, for GREFT.
XCG1 G     SELB GX   VSS  sg13_hv_nmos w=0.6u  l=0.45u
XCG1P G    SELN GX   VPIX sg13_hv_pmos w=0.6u  l=0.45u
XCI1 IN    SELB IX   VSS  sg13_hv_nmos w=0.6u  l=0.45u

* Dummies on G and IN
* Each takes back the charge that its switch leaves on G or IN at the
* clamp's end, where the 2 nA loop would carry it into the first valid frame.
* More than half of a switch's charge reaches G or IN, so the NMOS dummies are
* wider than half the switch. At 0.30 um, G stepped by -0.7 to -1.0 mV and IN8
* by -1.1 to -2.4 mV (scratch copy of the startup deck, three corners). IN8
* sets XDI's width because the test pixel's input is only about 50 fF. At
* these widths no node steps by more than 0.24 mV (startup bench, tt,
* ss_cold and ff_hot).
* PMOS dummy at the minimum width, half of XCG1P
XDG  G     SELD G    VSS  sg13_hv_nmos w=0.36u l=0.45u
XDGP G     SELB G    VPIX sg13_hv_pmos w=0.3u  l=0.45u
XDI  IN    SELD IN   VSS  sg13_hv_nmos w=0.34u l=0.45u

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
