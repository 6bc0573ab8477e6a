* ------------------------------------------------------------------------------
*  kaimir_ls.sp  Level shifter from VDDD to VDD
* ------------------------------------------------------------------------------
.subckt kaimir_ls A Y POR VDDD VDD VSS

* Input pair
* XM2 takes A on its source with its gate on VDDD, so no input inverter is
* needed. Both are sized to beat the latch with 1.08 V on the gate at ss_cold.
XM1   N1    A     VSS   VSS sg13_hv_nmos w=1.5u l=0.45u
XM2   N2    VDDD  A     VSS sg13_hv_nmos w=1.5u l=0.45u

* Latch
* Weak on purpose. XP2 alone charges N2, so a rising output comes a few ns
* after a falling one, and a select enable that rises with the clock edge is
* still gated off by the phase logic.
XP1   N1    N2    VDD   VDD sg13_hv_pmos w=0.3u l=2u
XP2   N2    N1    VDD   VDD sg13_hv_pmos w=0.3u l=6u

* Power-up state
* POR holds N2 low until VDDD is up, so every output stays low.
XMR   N2    POR   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u

* Output buffer
XI1N  NB    N2    VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XI1P  NB    N2    VDD   VDD sg13_hv_pmos w=1u   l=0.4u
XI2N  Y     NB    VSS   VSS sg13_hv_nmos w=1.5u l=0.45u
XI2P  Y     NB    VDD   VDD sg13_hv_pmos w=3u   l=0.4u

* Output held to VSS
* Below the thresholds nothing drives Y, and the PMOS loads couple it to VDD.
* The capacitor keeps it under 0.3 V until the hold can act.
XCY   Y     VSS   cap_cmim w=4u l=4u
.ends kaimir_ls
