* ------------------------------------------------------------------------------
*  kaimir_seq.sp  Sequencer in d_cosim with its bridges and buffers
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- Models --------------------------------------------------------------------
* A single threshold, because a band would pass through X and Icarus would count
* every edge twice. Bridge and simulator delays are set, since their 1 ns
* defaults would add up unseen.
.model kaimir_seq_adc adc_bridge (in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model kaimir_seq_dac dac_bridge (out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15
+                                 t_rise=0.5n t_fall=0.5n)
.model kaimir_seq_sim d_cosim (simulation="ivlng" delay=1p
+                              sim_args=["$ROOT/build/kaimir_seq_cosim.vvp"])

* ---- Input bridges -------------------------------------------------------------
ASI_clk      [clk] [q_clk] kaimir_seq_adc
ASI_rst_n    [rst_n] [q_rst_n] kaimir_seq_adc
ASI_test     [test] [q_test] kaimir_seq_adc
ASI_meas     [meas] [q_meas] kaimir_seq_adc
ASI_tcode3   [tcode3] [q_tcode3] kaimir_seq_adc
ASI_tcode2   [tcode2] [q_tcode2] kaimir_seq_adc
ASI_tcode1   [tcode1] [q_tcode1] kaimir_seq_adc
ASI_tcode0   [tcode0] [q_tcode0] kaimir_seq_adc
ASI_trim4    [trim4] [q_trim4] kaimir_seq_adc
ASI_trim3    [trim3] [q_trim3] kaimir_seq_adc
ASI_trim2    [trim2] [q_trim2] kaimir_seq_adc
ASI_trim1    [trim1] [q_trim1] kaimir_seq_adc
ASI_trim0    [trim0] [q_trim0] kaimir_seq_adc

* ---- Sequencer -----------------------------------------------------------------
ASEQ [q_clk q_rst_n q_test q_meas q_tcode3 q_tcode2 q_tcode1
+     q_tcode0 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0]
+    [s_selen8 s_selen7 s_selen6 s_selen5 s_selen4 s_selen3 s_selen2 s_selen1 s_selen0
+     s_hold8 s_hold7 s_hold6 s_hold5 s_hold4 s_hold3 s_hold2 s_hold1 s_hold0
+     s_clamp s_injen s_injcode3 s_injcode2 s_injcode1 s_injcode0 s_measen s_trim4 s_trim3
+     s_trim2 s_trim1 s_trim0 s_pix3 s_pix2 s_pix1 s_pix0 s_frame s_valid]
+    kaimir_seq_sim

* ---- Output bridges and buffers ---------------------------------------------------
ASO_selen8   [s_selen8] [b_selen8] kaimir_seq_dac
XSB_selen8   d_selen8 b_selen8 vddd 0 sg13g2_buf_1
ASO_selen7   [s_selen7] [b_selen7] kaimir_seq_dac
XSB_selen7   d_selen7 b_selen7 vddd 0 sg13g2_buf_1
ASO_selen6   [s_selen6] [b_selen6] kaimir_seq_dac
XSB_selen6   d_selen6 b_selen6 vddd 0 sg13g2_buf_1
ASO_selen5   [s_selen5] [b_selen5] kaimir_seq_dac
XSB_selen5   d_selen5 b_selen5 vddd 0 sg13g2_buf_1
ASO_selen4   [s_selen4] [b_selen4] kaimir_seq_dac
XSB_selen4   d_selen4 b_selen4 vddd 0 sg13g2_buf_1
ASO_selen3   [s_selen3] [b_selen3] kaimir_seq_dac
XSB_selen3   d_selen3 b_selen3 vddd 0 sg13g2_buf_1
ASO_selen2   [s_selen2] [b_selen2] kaimir_seq_dac
XSB_selen2   d_selen2 b_selen2 vddd 0 sg13g2_buf_1
ASO_selen1   [s_selen1] [b_selen1] kaimir_seq_dac
XSB_selen1   d_selen1 b_selen1 vddd 0 sg13g2_buf_1
ASO_selen0   [s_selen0] [b_selen0] kaimir_seq_dac
XSB_selen0   d_selen0 b_selen0 vddd 0 sg13g2_buf_1
ASO_hold8    [s_hold8] [b_hold8] kaimir_seq_dac
XSB_hold8    d_hold8 b_hold8 vddd 0 sg13g2_buf_1
ASO_hold7    [s_hold7] [b_hold7] kaimir_seq_dac
XSB_hold7    d_hold7 b_hold7 vddd 0 sg13g2_buf_1
ASO_hold6    [s_hold6] [b_hold6] kaimir_seq_dac
XSB_hold6    d_hold6 b_hold6 vddd 0 sg13g2_buf_1
ASO_hold5    [s_hold5] [b_hold5] kaimir_seq_dac
XSB_hold5    d_hold5 b_hold5 vddd 0 sg13g2_buf_1
ASO_hold4    [s_hold4] [b_hold4] kaimir_seq_dac
XSB_hold4    d_hold4 b_hold4 vddd 0 sg13g2_buf_1
ASO_hold3    [s_hold3] [b_hold3] kaimir_seq_dac
XSB_hold3    d_hold3 b_hold3 vddd 0 sg13g2_buf_1
ASO_hold2    [s_hold2] [b_hold2] kaimir_seq_dac
XSB_hold2    d_hold2 b_hold2 vddd 0 sg13g2_buf_1
ASO_hold1    [s_hold1] [b_hold1] kaimir_seq_dac
XSB_hold1    d_hold1 b_hold1 vddd 0 sg13g2_buf_1
ASO_hold0    [s_hold0] [b_hold0] kaimir_seq_dac
XSB_hold0    d_hold0 b_hold0 vddd 0 sg13g2_buf_1
ASO_clamp    [s_clamp] [b_clamp] kaimir_seq_dac
XSB_clamp    d_clamp b_clamp vddd 0 sg13g2_buf_1
ASO_injen    [s_injen] [b_injen] kaimir_seq_dac
XSB_injen    d_injen b_injen vddd 0 sg13g2_buf_1
ASO_injcode3 [s_injcode3] [b_injcode3] kaimir_seq_dac
XSB_injcode3 d_injcode3 b_injcode3 vddd 0 sg13g2_buf_1
ASO_injcode2 [s_injcode2] [b_injcode2] kaimir_seq_dac
XSB_injcode2 d_injcode2 b_injcode2 vddd 0 sg13g2_buf_1
ASO_injcode1 [s_injcode1] [b_injcode1] kaimir_seq_dac
XSB_injcode1 d_injcode1 b_injcode1 vddd 0 sg13g2_buf_1
ASO_injcode0 [s_injcode0] [b_injcode0] kaimir_seq_dac
XSB_injcode0 d_injcode0 b_injcode0 vddd 0 sg13g2_buf_1
ASO_measen   [s_measen] [b_measen] kaimir_seq_dac
XSB_measen   d_measen b_measen vddd 0 sg13g2_buf_1
ASO_trim4    [s_trim4] [b_trim4] kaimir_seq_dac
XSB_trim4    d_trim4 b_trim4 vddd 0 sg13g2_buf_1
ASO_trim3    [s_trim3] [b_trim3] kaimir_seq_dac
XSB_trim3    d_trim3 b_trim3 vddd 0 sg13g2_buf_1
ASO_trim2    [s_trim2] [b_trim2] kaimir_seq_dac
XSB_trim2    d_trim2 b_trim2 vddd 0 sg13g2_buf_1
ASO_trim1    [s_trim1] [b_trim1] kaimir_seq_dac
XSB_trim1    d_trim1 b_trim1 vddd 0 sg13g2_buf_1
ASO_trim0    [s_trim0] [b_trim0] kaimir_seq_dac
XSB_trim0    d_trim0 b_trim0 vddd 0 sg13g2_buf_1
ASO_pix3     [s_pix3] [b_pix3] kaimir_seq_dac
XSB_pix3     d_pix3 b_pix3 vddd 0 sg13g2_buf_1
ASO_pix2     [s_pix2] [b_pix2] kaimir_seq_dac
XSB_pix2     d_pix2 b_pix2 vddd 0 sg13g2_buf_1
ASO_pix1     [s_pix1] [b_pix1] kaimir_seq_dac
XSB_pix1     d_pix1 b_pix1 vddd 0 sg13g2_buf_1
ASO_pix0     [s_pix0] [b_pix0] kaimir_seq_dac
XSB_pix0     d_pix0 b_pix0 vddd 0 sg13g2_buf_1
ASO_frame    [s_frame] [b_frame] kaimir_seq_dac
XSB_frame    d_frame b_frame vddd 0 sg13g2_buf_1
ASO_valid    [s_valid] [b_valid] kaimir_seq_dac
XSB_valid    d_valid b_valid vddd 0 sg13g2_buf_1
