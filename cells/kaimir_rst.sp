* ------------------------------------------------------------------------------
*  kaimir_rst.sp  Reset switch across the feedback capacitor
* ------------------------------------------------------------------------------
.subckt kaimir_rst SUM OUT RST VDD VSS

* Local inverter
XMIN  RSTB RST VSS VSS sg13_hv_nmos w=1u l=0.45u
XMIP  RSTB RST VDD VDD sg13_hv_pmos w=2u l=0.4u

* Transmission gate
* About 1.3 kOhm at V_BUS on ss_cold; equal gate areas so that the
* two channel charges mostly cancel on opening
XMN   SUM RST  OUT VSS sg13_hv_nmos w=3u l=0.45u
XMP   SUM RSTB OUT VDD sg13_hv_pmos w=3u l=0.45u
.ends kaimir_rst
