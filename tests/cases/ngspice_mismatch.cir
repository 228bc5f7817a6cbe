* Divider with a drawn resistor
* ==============================================================================
* ngspice_mismatch.cir  Drawn divider with a parameterized pwl input
* ==============================================================================

.param r_upper = agauss(1k, 100, 1)
.param v_start = 1
.param v_end   = 1

v1  in   0    pwl(0 {v_start} 1u {v_end})
r1  in   out  {r_upper}
r2  out  0    1k
.end
