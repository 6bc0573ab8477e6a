Kaimir power-up: drivers behind the sequencer in reset, 5 us supply ramp
* ------------------------------------------------------------------------------
*  powerup.sp  Driver outputs through a 5 us supply ramp
* ------------------------------------------------------------------------------
.param ramp=5u
.include $ROOT/benches/powerup_body.inc
.end
