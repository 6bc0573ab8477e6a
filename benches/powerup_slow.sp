Kaimir power-up: drivers behind the sequencer in reset, 50 us supply ramp
* ------------------------------------------------------------------------------
*  powerup_slow.sp  Driver outputs through a 50 us supply ramp
* ------------------------------------------------------------------------------
.param ramp=50u
.include $ROOT/benches/powerup_body.inc
.end
