Kaimir pixels: start-up of the detector loops from the supply ramp
* ------------------------------------------------------------------------------
*  startup.sp  Detector-node settling after power-up
* ------------------------------------------------------------------------------
.param ramp=5u
.param detcom=0
.include $ROOT/benches/startup_body.inc
