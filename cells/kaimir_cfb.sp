* ------------------------------------------------------------------------------
*  kaimir_cfb.sp  Five-bit trimmed feedback capacitor bank
* ------------------------------------------------------------------------------
.subckt kaimir_cfb SUM OUT VBUS T0 T1 T2 T3 T4 VDD VSS

* Fixed part, 0.88 pF with its drawn wiring
XCFIX  SUM OUT cap_cmim w=24.11u l=24.11u

* Units of 7.74 fF as drawn
* Each plate is 7.15 fF, because the drawn tab, landing and riser add about
* 0.58 fF from the bit's plate to OUT, so the schematic alone reads low.
* Bit 0, 1 units of 7.74 fF
XC0_0   P0 OUT cap_cmim w=2.13u l=2.13u
XMIP0  N0 T0 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMIN0  N0 T0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMON0  P0 T0 SUM  VSS sg13_hv_nmos w=1u l=0.45u
XMOFF0 P0 N0 VBUS VSS sg13_hv_nmos w=1u l=0.45u

* Bit 1, 2 units of 7.74 fF
XC1_0   P1 OUT cap_cmim w=2.13u l=2.13u
XC1_1   P1 OUT cap_cmim w=2.13u l=2.13u
XMIP1  N1 T1 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMIN1  N1 T1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMON1  P1 T1 SUM  VSS sg13_hv_nmos w=1u l=0.45u
XMOFF1 P1 N1 VBUS VSS sg13_hv_nmos w=1u l=0.45u

* Bit 2, 4 units of 7.74 fF
XC2_0   P2 OUT cap_cmim w=2.13u l=2.13u
XC2_1   P2 OUT cap_cmim w=2.13u l=2.13u
XC2_2   P2 OUT cap_cmim w=2.13u l=2.13u
XC2_3   P2 OUT cap_cmim w=2.13u l=2.13u
XMIP2  N2 T2 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMIN2  N2 T2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMON2  P2 T2 SUM  VSS sg13_hv_nmos w=1u l=0.45u
XMOFF2 P2 N2 VBUS VSS sg13_hv_nmos w=1u l=0.45u

* Bit 3, 8 units of 7.74 fF
XC3_0   P3 OUT cap_cmim w=2.13u l=2.13u
XC3_1   P3 OUT cap_cmim w=2.13u l=2.13u
XC3_2   P3 OUT cap_cmim w=2.13u l=2.13u
XC3_3   P3 OUT cap_cmim w=2.13u l=2.13u
XC3_4   P3 OUT cap_cmim w=2.13u l=2.13u
XC3_5   P3 OUT cap_cmim w=2.13u l=2.13u
XC3_6   P3 OUT cap_cmim w=2.13u l=2.13u
XC3_7   P3 OUT cap_cmim w=2.13u l=2.13u
XMIP3  N3 T3 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMIN3  N3 T3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMON3  P3 T3 SUM  VSS sg13_hv_nmos w=1u l=0.45u
XMOFF3 P3 N3 VBUS VSS sg13_hv_nmos w=1u l=0.45u

* Bit 4, 16 units of 7.74 fF
XC4_0   P4 OUT cap_cmim w=2.13u l=2.13u
XC4_1   P4 OUT cap_cmim w=2.13u l=2.13u
XC4_2   P4 OUT cap_cmim w=2.13u l=2.13u
XC4_3   P4 OUT cap_cmim w=2.13u l=2.13u
XC4_4   P4 OUT cap_cmim w=2.13u l=2.13u
XC4_5   P4 OUT cap_cmim w=2.13u l=2.13u
XC4_6   P4 OUT cap_cmim w=2.13u l=2.13u
XC4_7   P4 OUT cap_cmim w=2.13u l=2.13u
XC4_8   P4 OUT cap_cmim w=2.13u l=2.13u
XC4_9   P4 OUT cap_cmim w=2.13u l=2.13u
XC4_10  P4 OUT cap_cmim w=2.13u l=2.13u
XC4_11  P4 OUT cap_cmim w=2.13u l=2.13u
XC4_12  P4 OUT cap_cmim w=2.13u l=2.13u
XC4_13  P4 OUT cap_cmim w=2.13u l=2.13u
XC4_14  P4 OUT cap_cmim w=2.13u l=2.13u
XC4_15  P4 OUT cap_cmim w=2.13u l=2.13u
XMIP4  N4 T4 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMIN4  N4 T4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMON4  P4 T4 SUM  VSS sg13_hv_nmos w=1u l=0.45u
XMOFF4 P4 N4 VBUS VSS sg13_hv_nmos w=1u l=0.45u
.ends kaimir_cfb
