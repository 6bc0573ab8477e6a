Kaimir pixels: start-up of the detector loops with the detector common 100 mV above VSS
* ------------------------------------------------------------------------------
*  startup_detcom.sp  Detector-node settling with DETCOM at 100 mV
* ------------------------------------------------------------------------------
.param ramp=5u
.param detcom=100m
.include $ROOT/benches/startup_body.inc
