* RC low-pass step response
* ==============================================================================
* ngspice_rc.cir  RC step response, tau of 1 us
* ==============================================================================

v1  in   0    pwl(0 0 1p 1)
r1  in   out  1k
c1  out  0    1n
.end
