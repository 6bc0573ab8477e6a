* ------------------------------------------------------------------------------
*  kaimir_pixel.sp  Current-mirroring direct-injection pixel
* ------------------------------------------------------------------------------
.subckt kaimir_pixel IN DCOM VPIX BUS VBUS SEL HOLD VSS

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
* Narrow, because every femtocoulomb they inject on opening must come back
* through M_P2 when S_P closes (pushing IN positive) or is lost to the bus.
XSH  H SEL VBUS VSS sg13_hv_nmos w=2u l=0.45u
XSL  L SEL BUS  VSS sg13_hv_nmos w=2u l=0.45u
.ends kaimir_pixel
