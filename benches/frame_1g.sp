Kaimir channel: one frame of eight detector currents with 1 Gohm shunts
* ------------------------------------------------------------------------------
*  frame_1g.sp  Whole channel with the lightest detector shunts
* ------------------------------------------------------------------------------
* The detector model's 1 Gohm shunts, where the 2 nA loop is least damped
.param r_shunt = 1g
.include $ROOT/benches/frame_body.inc
.end
