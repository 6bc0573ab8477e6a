* ------------------------------------------------------------------------------
*  kaimir_amp.sp  Folded-cascode charge amplifier with cascode bias
* ------------------------------------------------------------------------------
.subckt kaimir_amp INP INN OUT IB VDD VSS

* Reference diode, 5 uA in
XMREF  IB   IB   VSS VSS sg13_hv_nmos w=4u  l=2u

* PMOS reference, 5 uA
XMNPD  PD   IB   VSS VSS sg13_hv_nmos w=4u  l=2u
XMPD   PD   PD   VDD VDD sg13_hv_pmos w=8u  l=2u

* PMOS cascode bias, 5 uA
* The long top device runs in triode and stands in for the mirror's drop,
* so both mirror devices stay saturated at VDD - 0.35 V
XMNCP  VCP  IB   VSS VSS sg13_hv_nmos w=4u  l=2u
XMPCT  XCP  VCP  VDD VDD sg13_hv_pmos w=48u l=4u ng=4
XMPCR  VCP  VCP  XCP XCP sg13_hv_pmos w=48u l=1u ng=4

* NMOS cascode bias, 5 uA
* Long diode puts the sinks near 0.6 V, well clear of triode
XMPCN  VCN  PD   VDD VDD sg13_hv_pmos w=8u  l=2u
XMNCN  VCN  VCN  VSS VSS sg13_hv_nmos w=1u  l=6u

* Tail, 70 uA
XMTAIL TAIL PD   VDD VDD sg13_hv_pmos w=112u l=2u ng=8

* Input pair
XMINP  FA   INP  TAIL TAIL sg13_hv_pmos w=192u l=0.5u ng=16
XMINN  FB   INN  TAIL TAIL sg13_hv_pmos w=192u l=0.5u ng=16

* Folding sinks, 45 uA each
XMSA   FA   IB   VSS VSS sg13_hv_nmos w=36u l=2u ng=4
XMSB   FB   IB   VSS VSS sg13_hv_nmos w=36u l=2u ng=4

* NMOS cascodes
XMCA   XA   VCN  FA  VSS sg13_hv_nmos w=24u l=1u ng=4
XMCB   OUT  VCN  FB  VSS sg13_hv_nmos w=24u l=1u ng=4

* Mirror, 8 uA a side, near weak inversion for a small saturation voltage
XMTA   SA   XA   VDD VDD sg13_hv_pmos w=96u l=1u ng=8
XMTB   SB   XA   VDD VDD sg13_hv_pmos w=96u l=1u ng=8

* PMOS cascodes
XMPA   XA   VCP  SA  SA  sg13_hv_pmos w=96u l=1u ng=8
XMPB   OUT  VCP  SB  SB  sg13_hv_pmos w=96u l=1u ng=8
.ends kaimir_amp
