* ------------------------------------------------------------------------------
*  kaimir_channel.sp  Eight-pixel channel with test pixel and drivers
* ------------------------------------------------------------------------------
.subckt kaimir_channel IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 DETCOM VBUS IBIAS VOUT ITEST CLK D_CLAMP
+ D_SELEN0 D_SELEN1 D_SELEN2 D_SELEN3 D_SELEN4 D_SELEN5 D_SELEN6 D_SELEN7 D_SELEN8 D_HOLD0
+ D_HOLD1 D_HOLD2 D_HOLD3 D_HOLD4 D_HOLD5 D_HOLD6 D_HOLD7 D_HOLD8 D_INJEN D_MEASEN D_INJCODE0
+ D_INJCODE1 D_INJCODE2 D_INJCODE3 D_TRIM0 D_TRIM1 D_TRIM2 D_TRIM3 D_TRIM4 VDD VDDD VSS

* ---- Bias ----------------------------------------------------------------------
XBIAS IBIAS VBUS VPIX VPIX VTC VCN IBAMP IBINJ VDD VSS kaimir_bias
XGREF IBIAS VTC DETCOM GREF GREFT GREF GREFT VDD VSS kaimir_gref

* ---- Level shifters ---------------------------------------------------------------
* One supply detector holds every shifter's output low until VDDD is up.
XPOR    POR        VDDD VDD VSS kaimir_por
XLSCL   D_CLAMP    CLAMPH   POR VDDD VDD VSS kaimir_ls
XLSS0   D_SELEN0   SELENH0  POR VDDD VDD VSS kaimir_ls
XLSS1   D_SELEN1   SELENH1  POR VDDD VDD VSS kaimir_ls
XLSS2   D_SELEN2   SELENH2  POR VDDD VDD VSS kaimir_ls
XLSS3   D_SELEN3   SELENH3  POR VDDD VDD VSS kaimir_ls
XLSS4   D_SELEN4   SELENH4  POR VDDD VDD VSS kaimir_ls
XLSS5   D_SELEN5   SELENH5  POR VDDD VDD VSS kaimir_ls
XLSS6   D_SELEN6   SELENH6  POR VDDD VDD VSS kaimir_ls
XLSS7   D_SELEN7   SELENH7  POR VDDD VDD VSS kaimir_ls
XLSS8   D_SELEN8   SELENH8  POR VDDD VDD VSS kaimir_ls
XLSH0   D_HOLD0    HOLD0    POR VDDD VDD VSS kaimir_ls
XLSH1   D_HOLD1    HOLD1    POR VDDD VDD VSS kaimir_ls
XLSH2   D_HOLD2    HOLD2    POR VDDD VDD VSS kaimir_ls
XLSH3   D_HOLD3    HOLD3    POR VDDD VDD VSS kaimir_ls
XLSH4   D_HOLD4    HOLD4    POR VDDD VDD VSS kaimir_ls
XLSH5   D_HOLD5    HOLD5    POR VDDD VDD VSS kaimir_ls
XLSH6   D_HOLD6    HOLD6    POR VDDD VDD VSS kaimir_ls
XLSH7   D_HOLD7    HOLD7    POR VDDD VDD VSS kaimir_ls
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
XNOV CLK CLAMPH SELENH0 SELENH1 SELENH2 SELENH3 SELENH4 SELENH5 SELENH6 SELENH7 SELENH8
+    RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 POR VDDD VDD VSS kaimir_nov

* ---- Imaging pixels ------------------------------------------------------------------
XPIX0 IN0 DETCOM VPIX BUS VBUS SEL0 HOLD0 GREF VCN VSS kaimir_pixel
XPIX1 IN1 DETCOM VPIX BUS VBUS SEL1 HOLD1 GREF VCN VSS kaimir_pixel
XPIX2 IN2 DETCOM VPIX BUS VBUS SEL2 HOLD2 GREF VCN VSS kaimir_pixel
XPIX3 IN3 DETCOM VPIX BUS VBUS SEL3 HOLD3 GREF VCN VSS kaimir_pixel
XPIX4 IN4 DETCOM VPIX BUS VBUS SEL4 HOLD4 GREF VCN VSS kaimir_pixel
XPIX5 IN5 DETCOM VPIX BUS VBUS SEL5 HOLD5 GREF VCN VSS kaimir_pixel
XPIX6 IN6 DETCOM VPIX BUS VBUS SEL6 HOLD6 GREF VCN VSS kaimir_pixel
XPIX7 IN7 DETCOM VPIX BUS VBUS SEL7 HOLD7 GREF VCN VSS kaimir_pixel

* ---- Test pixel and injector ---------------------------------------------------------
XPIX8 IN8 VTC VPIX BUS VBUS SEL8 HOLD8 GREFT VPIX VSS kaimir_pixel
XINJ  IN8 ITEST INJENH MEASENH INJCH0 INJCH1 INJCH2 INJCH3 IBINJ VDD VSS kaimir_inj

* ---- Charge amplifier --------------------------------------------------------------
XAMP VBUS BUS VOUT IBAMP VDD VSS kaimir_amp
XRST BUS VOUT RST VDD VSS kaimir_rst
XCFB BUS VOUT VBUS TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 VDD VSS kaimir_cfb

* ---- Bus and wire loads ---------------------------------------------------------------
* The bus load stands for nine pixels' select wiring along the column.
XCBUS BUS  VSS cparasitic c=5p
XCVB  VBUS VSS cparasitic c=0.5p
XCVP  VPIX VSS cparasitic c=0.5p
XCGR  GREF VSS cparasitic c=0.3p
XCVC  VCN  VSS cparasitic c=0.3p
XCRST RST  VSS cparasitic c=30f
XCS0  SEL0  VSS cparasitic c=40f
XCS1  SEL1  VSS cparasitic c=40f
XCS2  SEL2  VSS cparasitic c=40f
XCS3  SEL3  VSS cparasitic c=40f
XCS4  SEL4  VSS cparasitic c=40f
XCS5  SEL5  VSS cparasitic c=40f
XCS6  SEL6  VSS cparasitic c=40f
XCS7  SEL7  VSS cparasitic c=40f
XCS8  SEL8  VSS cparasitic c=40f
XCH0  HOLD0 VSS cparasitic c=40f
XCH1  HOLD1 VSS cparasitic c=40f
XCH2  HOLD2 VSS cparasitic c=40f
XCH3  HOLD3 VSS cparasitic c=40f
XCH4  HOLD4 VSS cparasitic c=40f
XCH5  HOLD5 VSS cparasitic c=40f
XCH6  HOLD6 VSS cparasitic c=40f
XCH7  HOLD7 VSS cparasitic c=40f
XCH8  HOLD8 VSS cparasitic c=40f
XCIN8 IN8  VSS cparasitic c=50f
XCOUT VOUT VSS cparasitic c=50f
.ends kaimir_channel
