* Diode with an undefined model
* ==============================================================================
* ngspice_unknown_model.cir  Diode whose model is never defined
* ==============================================================================

v1  in  0  1
r1  in  a  1k
d1  a   0  no_such_diode
.end
