* ------------------------------------------------------------------------------
*  kaimir_bias.sp  Bias currents, VPIX regulator and test-pixel DCOM
* ------------------------------------------------------------------------------

* ---- VPIX regulator ------------------------------------------------------------
* Kept as its own subcircuit so that the bias bench can open its loop at FB.
.subckt kaimir_bias_vpix REF VBUS FB OUT NB VDD VSS

* Pixel-size PMOS diodes, 2 nA each from REF
* Their well is on VPIX, not on REF, so that the gate-to-well capacitance does
* not load REF. Otherwise the 8 nA takes about 40 us to lift REF at power-up.
XMR1 VBUS VBUS REF  FB  sg13_hv_pmos w=5u  l=10u
XMR2 VBUS VBUS REF  FB  sg13_hv_pmos w=5u  l=10u
XMR3 VBUS VBUS REF  FB  sg13_hv_pmos w=5u  l=10u
XMR4 VBUS VBUS REF  FB  sg13_hv_pmos w=5u  l=10u

* Input pair, FB on the diode side
XMA  DA   FB   TAIL VSS sg13_hv_nmos w=4u  l=2u
XMB  GATE REF  TAIL VSS sg13_hv_nmos w=4u  l=2u
XML1 DA   DA   VDD  VDD sg13_hv_pmos w=2u  l=4u
XML2 GATE DA   VDD  VDD sg13_hv_pmos w=2u  l=4u

* Tail, 200 nA
XMT  TAIL NB   VSS  VSS sg13_hv_nmos w=2u  l=10u

* Pass device and 2 uA bleeder
XMP  OUT  GATE VDD  VDD sg13_hv_pmos w=10u l=1u
XMBL OUT  NB   VSS  VSS sg13_hv_nmos w=20u l=10u ng=10

* Overshoot clamp
* Off in regulation, where the pixel-size sense device carries 2 nA against a
* 20 nA sink. About 70 mV above the VPIX level its surplus lifts the diode on X
* and is mirrored ten to one into GATE. It has its own mirror, because pulling
* DA instead collapses TAIL and drags REF down through XMB.
XMS  X    VBUS OUT  OUT sg13_hv_pmos w=5u  l=10u
XMQ  X    NB   VSS  VSS sg13_hv_nmos w=1u  l=50u
XMX  X    X    VSS  VSS sg13_hv_nmos w=1u  l=1u
XMK  DK   X    VSS  VSS sg13_hv_nmos w=10u l=1u ng=10
* One to one into GATE
XMKD DK   DK   VDD  VDD sg13_hv_pmos w=2u  l=1u
XMKM GATE DK   VDD  VDD sg13_hv_pmos w=2u  l=1u

* Miller capacitor 4 pF, decoupling 2 pF
* The Miller capacitor is four times what the buffer alone needs, because
* REF, light without the well, couples back from GATE through XMB.
XCC  GATE OUT cap_cmim w=51.6u l=51.6u
XCD  OUT  VSS cap_cmim w=36.5u l=36.5u
.ends kaimir_bias_vpix

* ---- Bias cell -----------------------------------------------------------------
.subckt kaimir_bias IBIAS VBUS VPIX FB VTC VCN IBAMP IBINJ VDD VSS

* Input diode, 200 nA a finger
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=50u l=10u ng=25

* NMOS outputs
XMN1 PA    IBIAS VSS VSS sg13_hv_nmos w=50u l=10u ng=25
XMN2 PC    IBIAS VSS VSS sg13_hv_nmos w=2u  l=10u

* PMOS diode at 5 uA, outputs to the amplifier, VTC and VCN
XMPA PA    PA    VDD VDD sg13_hv_pmos w=10u l=8u ng=5
XMPB IBAMP PA    VDD VDD sg13_hv_pmos w=10u l=8u ng=5
XMPH VTC   PA    VDD VDD sg13_hv_pmos w=4u  l=8u ng=2
XMPN VCN   PA    VDD VDD sg13_hv_pmos w=4u  l=8u ng=2

* PMOS diode at 200 nA, 2 nA a finger
* IBINJ takes 18 fingers, not 20, because the injector units run at a higher
* drain voltage than their diode and gain about 9%.
XMPC PC    PC    VDD VDD sg13_hv_pmos w=100u l=10u ng=100
XMPD IBINJ PC    VDD VDD sg13_hv_pmos w=18u  l=10u ng=18
XMPE VREF  PC    VDD VDD sg13_hv_pmos w=4u   l=10u ng=4

* Test-pixel DCOM diode at 2 uA
XMNT VTC   VTC   VSS VSS sg13_hv_nmos w=4u l=2u

* Pixel cascode gate, a diode at 2 uA
* It follows the NMOS threshold, so the pixels' D node stays near 0.25 V at
* every corner. At VTC's W/L of 2, D fell to 0.11 V at 50 nA and ss_cold,
* where M_N2 has little left to saturate.
XMNC VCN   VCN   VSS VSS sg13_hv_nmos w=2u l=4u

* VPIX regulator, fed back from FB outside the cell
XREG VREF VBUS FB VPIX IBIAS VDD VSS kaimir_bias_vpix
.ends kaimir_bias
