* ------------------------------------------------------------------------------
*  timing.inc  Sequencer timing shared by the benches
* ------------------------------------------------------------------------------

* ---- Sequencer -----------------------------------------------------------------
* The values of rtl/kaimir_seq.sv. A frame is ten slots of one CLK period, with
* the reset phase while CLK is high and the select phase while it is low.
.param t_slot       = 2u
.param slots        = 10
.param clamp_frames = 1
.param start_frames = 6
.param test_slot    = 8
.param t_phase      = {t_slot / 2}
.param t_frame      = {slots * t_slot}

* ---- Bench schedule ------------------------------------------------------------
* VDD and VDDD ramp together to t_ramp, CLK first rises at t_clk0, and RST_N is
* released in a select phase at t_rstn.
.param t_ramp       = 5u
.param t_clk0       = 6u
.param t_rstn       = 13.5u

* ---- Derived times -------------------------------------------------------------
* The first CLK rise after the release starts a blank slot. Frame 1 follows and
* is the clamp frame, the clamp ends into its blank slot, and pixel 0 of frame
* clamp_frames + 1 is the first read. VALID rises with frame start_frames + 1.
.param t_start      = {t_clk0 + t_slot * ceil((t_rstn - t_clk0) / t_slot)}
.param t_frame1     = {t_start + t_slot}
.param t_clamp_end  = {t_start + clamp_frames * t_frame}
.param t_read       = {t_clamp_end + t_slot}
.param t_valid      = {t_frame1 + start_frames * t_frame}

* ---- Control-section copies ----------------------------------------------------
.csparam t_slot      = {t_slot}
.csparam slots       = {slots}
.csparam t_phase     = {t_phase}
.csparam t_frame     = {t_frame}
.csparam t_ramp      = {t_ramp}
.csparam t_rstn      = {t_rstn}
.csparam t_start     = {t_start}
.csparam t_frame1    = {t_frame1}
.csparam t_clamp_end = {t_clamp_end}
.csparam t_read      = {t_read}
.csparam t_valid     = {t_valid}
