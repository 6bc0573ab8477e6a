* ------------------------------------------------------------------------------
*  kaimir_gref.sp  Pixel gate references for the clamp state
* ------------------------------------------------------------------------------
.subckt kaimir_gref IBIAS VTC DCOM GREF GREFT FBG FBT VDD VSS

* ---- Currents ------------------------------------------------------------------
* One finger of the bias cell's input diode, 200 nA
* Cascoded, so that its drain sits at the diode's own voltage. Uncascoded at
* VDD less a PMOS diode it ran 1.6 to 3.0% high with the supply.
XMN0 NC   IBIAS VSS  VSS  sg13_hv_nmos w=2u   l=10u
XMNC PC   KC    NC   VSS  sg13_hv_nmos w=2u   l=2u
XMN1 PB   IBIAS VSS  VSS  sg13_hv_nmos w=10u  l=10u ng=5

* Cascode bias, 1 uA from PB
* KB copies the input diode's voltage, and KC adds the cascode's own
* gate-source voltage at the same density and body bias.
XMPK KC   PB    VDD  VDD  sg13_hv_pmos w=2u   l=8u
XMKC KC   KC    KB   VSS  sg13_hv_nmos w=10u  l=2u  ng=5
XMKB KB   KB    VSS  VSS  sg13_hv_nmos w=10u  l=10u ng=5

* PMOS diode at 200 nA, 2 nA on 108 fingers
* The bias input arrives 4.4 to 5.9% above 5 uA through its 10 Mohm from VDD.
* 108 fingers take that out, with the followers' offsets, and leave GREF and
* GREFT within 0.7 mV of a 2 nA pixel's gate at every corner.
XMPC PC   PC    VDD  VDD  sg13_hv_pmos w=108u l=10u ng=108
XMRG RG   PC    VDD  VDD  sg13_hv_pmos w=1u   l=10u
XMRT RT   PC    VDD  VDD  sg13_hv_pmos w=1u   l=10u

* PMOS diode at 1 uA for the buffer tails
XMPB PB   PB    VDD  VDD  sg13_hv_pmos w=2u   l=8u
XMTG TG   PB    VDD  VDD  sg13_hv_pmos w=2u   l=8u
XMTT TT   PB    VDD  VDD  sg13_hv_pmos w=2u   l=8u

* ---- Replicas of M_N1 at 2 nA --------------------------------------------------
* Same geometry as the pixel's pair, so that GREF is the gate voltage of a
* 2 nA pixel with its detector at zero bias. The imaging replica's source is
* on DCOM and its body on VSS, as each imaging pixel's M_N1, so that an offset
* of the detector common from VSS moves GREF with it.
XMDG RG   RG    DCOM VSS  sg13_hv_nmos w=10u  l=10u ng=2
XMDT RT   RT    VTC  VSS  sg13_hv_nmos w=10u  l=10u ng=2

* ---- Unity-gain buffers ----------------------------------------------------------
* PMOS pairs, since the inputs sit near 0.5 V
* The feedback gates come out on FBG and FBT, which every instance ties to GREF
* and GREFT, so that the gref bench can open each loop there.
XMAG DG   RG    TG   TG   sg13_hv_pmos w=20u  l=4u
XMBG GREF FBG   TG   TG   sg13_hv_pmos w=20u  l=4u

* Loads in weak inversion
* Five times the former 4u/8u, so that DG sits nearer GREF and the offset from
* their unequal drain voltages drops from 0.87 to 0.73 mV at ff_hot.
XMLG DG   DG    VSS  VSS  sg13_hv_nmos w=20u  l=8u  ng=2
XMOG GREF DG    VSS  VSS  sg13_hv_nmos w=20u  l=8u  ng=2

XMAT DT   RT    TT   TT   sg13_hv_pmos w=20u  l=4u
XMBT GREFT FBT  TT   TT   sg13_hv_pmos w=20u  l=4u

* Loads lifted by a diode
* DT then sits near GREFT (1.1 to 1.5 V) and not 0.5 to 0.7 V below it, which
* put -0.7 mV on GREFT.
XMLT DT   DT    ST   VSS  sg13_hv_nmos w=4u   l=8u
XMOT GREFT DT   ST   VSS  sg13_hv_nmos w=4u   l=8u
XMST ST   ST    VSS  VSS  sg13_hv_nmos w=4u   l=2u

* ---- GREFT start-up ---------------------------------------------------------------
* RT has to rise to VTC plus a gate-source voltage on 2 nA, far slower than one
* clamp frame. A replica-size sense device on GREFT pulls SN low against a 1.8 nA
* load as GREFT nears its level. Until then SN holds the switch on and some tens
* of nA charge RT. The follower's delay lets RT pass its level by tens of mV,
* which the replica discharges within a few us. Settled, SN sits near VTC and
* the switch is off.
XMSS SN   GREFT VTC  VSS  sg13_hv_nmos w=10u  l=10u ng=2
XMSL SN   PC    VDD  VDD  sg13_hv_pmos w=0.9u l=10u
XMBC BC   PB    VDD  VDD  sg13_hv_pmos w=1u   l=16u
XMBS RT   SN    BC   VSS  sg13_hv_nmos w=1u   l=1u

* Output capacitors, 1 pF
XCG  GREF  VSS  cap_cmim w=25.8u l=25.8u
XCT  GREFT VSS  cap_cmim w=25.8u l=25.8u
.ends kaimir_gref
