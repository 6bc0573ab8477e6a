* ------------------------------------------------------------------------------
*  kaimir_inj.sp  Four-bit binary test-current sink
* ------------------------------------------------------------------------------
.subckt kaimir_inj OUT ITEST EN MEAS B0 B1 B2 B3 IB VDD VSS

* Reference diode, ten units on 40 nA
XMR0 IB IB VSS VSS sg13_hv_nmos w=3u l=10u
XMR1 IB IB VSS VSS sg13_hv_nmos w=3u l=10u
XMR2 IB IB VSS VSS sg13_hv_nmos w=3u l=10u
XMR3 IB IB VSS VSS sg13_hv_nmos w=3u l=10u
XMR4 IB IB VSS VSS sg13_hv_nmos w=3u l=10u
XMR5 IB IB VSS VSS sg13_hv_nmos w=3u l=10u
XMR6 IB IB VSS VSS sg13_hv_nmos w=3u l=10u
XMR7 IB IB VSS VSS sg13_hv_nmos w=3u l=10u
XMR8 IB IB VSS VSS sg13_hv_nmos w=3u l=10u
XMR9 IB IB VSS VSS sg13_hv_nmos w=3u l=10u

* Binary units, 4 nA each
XMU0 D0 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU1 D1 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU2 D1 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU3 D2 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU4 D2 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU5 D2 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU6 D2 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU7 D3 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU8 D3 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU9 D3 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU10 D3 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU11 D3 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU12 D3 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU13 D3 IB VSS VSS sg13_hv_nmos w=3u l=10u
XMU14 D3 IB VSS VSS sg13_hv_nmos w=3u l=10u

* Bit switches
XSB0 D0 B0 X VSS sg13_hv_nmos w=1u l=1u
XSB1 D1 B1 X VSS sg13_hv_nmos w=1u l=1u
XSB2 D2 B2 X VSS sg13_hv_nmos w=1u l=1u
XSB3 D3 B3 X VSS sg13_hv_nmos w=1u l=1u

* MEAS inverter
XMIP MEASB MEAS VDD VDD sg13_hv_pmos w=1u l=1u
XMIN MEASB MEAS VSS VSS sg13_hv_nmos w=1u l=1u

* Output steering, two switches in series on each path
XSO1 OUT   EN    NO VSS sg13_hv_nmos w=1u l=1u
XSO2 NO    MEASB X  VSS sg13_hv_nmos w=1u l=1u
XST1 ITEST EN    NT VSS sg13_hv_nmos w=1u l=1u
XST2 NT    MEAS  X  VSS sg13_hv_nmos w=1u l=1u
.ends kaimir_inj
