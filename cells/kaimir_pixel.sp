* ------------------------------------------------------------------------------
*  kaimir_pixel.sp  Current-mirroring direct-injection pixel
* ------------------------------------------------------------------------------
.subckt kaimir_pixel IN DCOM VPIX BUS VBUS SEL HOLD GREF VCN VSS

* NMOS pair, 100 um2 each for 0.7 mV Vt sigma
XMN1 G  G DCOM VSS sg13_hv_nmos w=10u l=10u ng=2
XMN2 D  G IN   VSS sg13_hv_nmos w=10u l=10u ng=2

* Input cascode
* L steps by about 0.6 V as SEL dumps C_INT, and through M_N2's gate-drain
* overlap that step kicked G by 5 mV, which the held input loop took about a
* microsecond to work off. VCN holds D near 0.25 V, so the step stays on L.
* At 1/2 um the cascode's drain adds little to the H-L island, and D moved by
* 2 mV while L stepped 0.66 V at ff_hot (scratch copy of the settle deck).
* The test pixel's VCN is tied to VPIX, because IN8 sits at VTC and leaves
* no room for a cascode.
XMC  L  VCN D VSS sg13_hv_nmos w=1u l=2u

* PMOS mirror, 50 um2 each for 0.64 mV Vt sigma
XMP1 G  P VPIX VPIX sg13_hv_pmos w=5u l=10u
XMP2 H  P VPIX VPIX sg13_hv_pmos w=5u l=10u

* Hold switch and its dummy
* S_P opening lifted P by 3.7 mV at tt, and with P held the loop then moved IN
* by about 2 mV through the select. The PMOS dummy on HOLDN, half of S_P's
* width at its length, takes that charge back as HOLD rises.
XSP  P HOLD  H VPIX sg13_hv_pmos w=0.6u l=0.6u
XDP  P HOLDN P VPIX sg13_hv_pmos w=0.3u l=0.6u
XIHP HOLDN HOLD VPIX VPIX sg13_hv_pmos w=0.6u l=0.45u
XIHN HOLDN HOLD VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u

* Integration capacitor, 2 pF
XCINT H L cap_cmim w=36.5u l=36.5u

* Select switches
XSH  H SEL VBUS VSS sg13_hv_nmos w=2u l=0.45u
XSL  L SEL BUS  VSS sg13_hv_nmos w=2u l=0.45u

* ---- Select charge cancellation ------------------------------------------------
* A PMOS dummy on H, driven by the inverse select, turns off as SEL opens and
* returns holes to the H-L island, which S_P would otherwise refill through
* M_P2 on reclosing. The inverter runs from VPIX, so it switches only once
* SEL has fallen below the select switches' threshold, and the dummy's charge
* stays on the island. The island's charge sets the 2 nA detector bias
* through S_P's reclose, and at 2.2 um that bias lies within 0.7 mV at every
* corner (pixel bench).
XISP SELN SEL VPIX VPIX sg13_hv_pmos w=0.6u l=0.45u
XISN SELN SEL VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
XDH  H    SELN H    VPIX sg13_hv_pmos w=2.2u l=0.45u

* ---- Clamp state ---------------------------------------------------------------
* SEL high with HOLD low happens only in the clamp state. There G is held at the
* 2 nA gate reference and IN at DCOM, so that every loop leaves the clamp at
* its 2 nA point whatever charge G had to gain.

* Clamp decode on VPIX, CL = SEL and not HOLD
* The clamp devices are gated by CL alone, so that no edge of a readout
* reaches G or IN. CLD follows CLN by one inverter, so that every dummy
* closes after its switch opens.
XLP1 CLX  SELN VPIX VPIX sg13_hv_pmos w=0.6u l=0.45u
XLP2 CL   HOLD CLX  VPIX sg13_hv_pmos w=0.6u l=0.45u
XLN1 CL   SELN VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
XLN2 CL   HOLD VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
XLIP CLN  CL   VPIX VPIX sg13_hv_pmos w=0.6u l=0.45u
XLIN CLN  CL   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
XLDP CLD  CLN  VPIX VPIX sg13_hv_pmos w=0.6u l=0.45u
XLDN CLD  CLN  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u

* Clamp switches
* NMOS for GREF and DCOM near VSS. CL's VPIX swing does not pass the test
* pixel's GREFT (1.5 V at ss_cold), so G has a PMOS on CLN, its well on VPIX.
XCG1 G    CL   GREF VSS  sg13_hv_nmos w=0.6u l=0.45u
XCGP G    CLN  GREF VPIX sg13_hv_pmos w=0.6u l=0.45u
XCI1 IN   CL   DCOM VSS  sg13_hv_nmos w=0.6u l=0.45u

* Dummies on G and IN
* More than half of a switch's charge reaches G or IN as the clamp ends, so
* the NMOS dummies are wider than half the switch. The test pixel's input is
* only about 50 fF, so XDI is sized on IN8, which moves by some 50 mV per um
* of its width.
XDG  G    CLN  G    VSS  sg13_hv_nmos w=0.36u l=0.45u
XDGP G    CLD  G    VPIX sg13_hv_pmos w=0.3u  l=0.45u
XDI  IN   CLN  IN   VSS  sg13_hv_nmos w=0.32u l=0.45u
.ends kaimir_pixel
