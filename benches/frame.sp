Kaimir channel: one frame of eight detector currents from power-up
* ------------------------------------------------------------------------------
*  frame.sp  Whole channel read from the supply ramp
* ------------------------------------------------------------------------------
* The specification's 100 Mohm detector shunts
.param r_shunt = 100meg
.include $ROOT/benches/frame_body.inc
.end
