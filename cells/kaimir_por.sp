* ------------------------------------------------------------------------------
*  kaimir_por.sp  Logic supply detector for the level shifters
* ------------------------------------------------------------------------------
.subckt kaimir_por POR VDDD VDD VSS

* Threshold
* SENSE falls once VDDD turns XMS on against the 0.2 uA load, near one NMOS
* threshold, which is well below the 1.08 V minimum of VDDD.
XMS   SENSE VDDD VSS   VSS sg13_hv_nmos w=1u   l=1u
XML   SENSE VSS  VDD   VDD sg13_hv_pmos w=0.3u l=20u

* Ramp hold
* XML alone charges SENSE at a few nA, so a fast ramp leaves SENSE low and
* releases the shifters before VDDD is up. The capacitor lifts SENSE with VDD.
XCS   SENSE VDD  cap_cmim w=5u l=5u

* Output buffer
* Two stages square up the slow SENSE edge and drive 31 shifter gates.
XB1N  OK    SENSE VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XB1P  OK    SENSE VDD  VDD sg13_hv_pmos w=0.5u l=0.4u
XB2N  POR   OK    VSS  VSS sg13_hv_nmos w=2u   l=0.45u
XB2P  POR   OK    VDD  VDD sg13_hv_pmos w=4u   l=0.4u
.ends kaimir_por
