Kaimir pixels: start-up of the detector loops from a 50 us supply ramp
* ------------------------------------------------------------------------------
*  startup_slow.sp  Detector-node settling after a 50 us ramp
* ------------------------------------------------------------------------------
.param ramp=50u
.param detcom=0
.include $ROOT/benches/startup_body.inc
