Kaimir pixels: start-up of the detector loops from a 1 us supply ramp
* ------------------------------------------------------------------------------
*  startup_fast.sp  Detector-node settling after a 1 us ramp
* ------------------------------------------------------------------------------
.param ramp=1u
.param detcom=0
.include $ROOT/benches/startup_body.inc
