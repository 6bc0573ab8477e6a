RC for the trim bench's ngspice session
* ------------------------------------------------------------------------------
*  trim_session_rc.sp  RC step for the ngspice session test
* ------------------------------------------------------------------------------
VIN   a  0  dc 1
R1    a  b  10k
C1    b  0  1n
.end
