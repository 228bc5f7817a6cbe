* ==============================================================================
* comparator_top.spice  Comparator 15 with its reference bank
* ==============================================================================

.include comparator.spice
.include reference_banks.spice

.subckt comparator_top vinp vinn ck outp outn rng trim0 trim1 trim2 trim3 trim4 trim5 vtail vdd vss
xcore  vinp vinn ck outp outn vrp vrn trim0 trim1 trim2 trim3 trim4 trim5 rng vtail vdd vss comparator
xbank  vrp  vrn  rng vdd vss reference_bank_7
.ends comparator_top
