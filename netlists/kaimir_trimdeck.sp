* ------------------------------------------------------------------------------
*  kaimir_trimdeck.sp  Charge amplifier and test pixel for trim
* ------------------------------------------------------------------------------
* The channel without its imaging pixels. Wiring, drivers and wire loads are
* those of kaimir_channel for every block kept.
.subckt kaimir_trimdeck VBUS IBIAS VOUT ITEST CLK D_CLAMP D_SELEN8 D_HOLD8 D_INJEN D_MEASEN
+ D_INJCODE0 D_INJCODE1 D_INJCODE2 D_INJCODE3 D_TRIM0 D_TRIM1 D_TRIM2 D_TRIM3 D_TRIM4
+ VDD VDDD VSS

* ---- Bias ----------------------------------------------------------------------
XBIAS IBIAS VBUS VPIX VPIX VTC VCN IBAMP IBINJ VDD VSS kaimir_bias
* GREF drives no pixel here, so its replica's detector common is VSS.
XGREF IBIAS VTC VSS GREF GREFT GREF GREFT VDD VSS kaimir_gref

* ---- Level shifters ---------------------------------------------------------------
* One supply detector holds every shifter's output low until VDDD is up.
XPOR    POR        VDDD VDD VSS kaimir_por
XLSCL   D_CLAMP    CLAMPH   POR VDDD VDD VSS kaimir_ls
XLSS8   D_SELEN8   SELENH8  POR VDDD VDD VSS kaimir_ls
XLSH8   D_HOLD8    HOLD8    POR VDDD VDD VSS kaimir_ls
XLSIE   D_INJEN    INJENH   POR VDDD VDD VSS kaimir_ls
XLSME   D_MEASEN   MEASENH  POR VDDD VDD VSS kaimir_ls
XLSIC0  D_INJCODE0 INJCH0   POR VDDD VDD VSS kaimir_ls
XLSIC1  D_INJCODE1 INJCH1   POR VDDD VDD VSS kaimir_ls
XLSIC2  D_INJCODE2 INJCH2   POR VDDD VDD VSS kaimir_ls
XLSIC3  D_INJCODE3 INJCH3   POR VDDD VDD VSS kaimir_ls
XLST0   D_TRIM0    TRIMH0   POR VDDD VDD VSS kaimir_ls
XLST1   D_TRIM1    TRIMH1   POR VDDD VDD VSS kaimir_ls
XLST2   D_TRIM2    TRIMH2   POR VDDD VDD VSS kaimir_ls
XLST3   D_TRIM3    TRIMH3   POR VDDD VDD VSS kaimir_ls
XLST4   D_TRIM4    TRIMH4   POR VDDD VDD VSS kaimir_ls

* ---- Phase gating ------------------------------------------------------------------
* The imaging pixels' select enables are tied low, and their outputs load nothing.
XNOV CLK CLAMPH VSS VSS VSS VSS VSS VSS VSS VSS SELENH8
+    RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 POR VDDD VDD VSS kaimir_nov

* ---- Test pixel and injector ---------------------------------------------------------
XPIX8 IN8 VTC VPIX BUS VBUS SEL8 HOLD8 GREFT VPIX VSS kaimir_pixel
XINJ  IN8 ITEST INJENH MEASENH INJCH0 INJCH1 INJCH2 INJCH3 IBINJ VDD VSS kaimir_inj

* ---- Charge amplifier --------------------------------------------------------------
XAMP VBUS BUS VOUT IBAMP VDD VSS kaimir_amp
XRST BUS VOUT RST VDD VSS kaimir_rst
XCFB BUS VOUT VBUS TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 VDD VSS kaimir_cfb

* ---- Bus and wire loads ---------------------------------------------------------------
* The bus keeps the whole column's 5 pF, so the loop's feedback factor is the channel's.
XCBUS BUS  VSS cparasitic c=5p
XCVB  VBUS VSS cparasitic c=0.5p
XCVP  VPIX VSS cparasitic c=0.5p
XCRST RST  VSS cparasitic c=30f
XCS8  SEL8  VSS cparasitic c=40f
XCH8  HOLD8 VSS cparasitic c=40f
XCIN8 IN8  VSS cparasitic c=50f
XCOUT VOUT VSS cparasitic c=50f
.ends kaimir_trimdeck
