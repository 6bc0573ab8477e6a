Kaimir power-up: drivers behind the sequencer in reset, 1 us supply ramp
* ------------------------------------------------------------------------------
*  powerup_fast.sp  Driver outputs through a 1 us supply ramp
* ------------------------------------------------------------------------------
.param ramp=1u
.include $ROOT/benches/powerup_body.inc
.end
