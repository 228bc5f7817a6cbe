* Deck that quits the simulator
* ==============================================================================
* ngspice_quit.cir  Control block that quits while the deck is sourced
* ==============================================================================

v1  a  0  1
r1  a  0  1k

.control
quit
.endc
.end
