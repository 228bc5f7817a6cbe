# ============================================================================
# encoder_synth.tcl  Yosys synthesis of the encoder
# ============================================================================

set liberty $::env(ENCODER_LIBERTY)
set outdir  $::env(ENCODER_BUILD)
set source  $::env(ENCODER_RTL)

# Read and elaborate
yosys read_liberty -lib $liberty
yosys read_slang $source --top encoder
yosys hierarchy -check -top encoder

# Generic synthesis
yosys synth -flatten -top encoder

# Technology mapping
yosys dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *decap*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *decap*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Reports and netlist
# Both registers must take the rising edge of cke: 15 thermometer and 4 code
# flip-flops with reset, and no other.
yosys check -assert
yosys select -assert-count 19 t:sky130_fd_sc_hd__*df*
yosys select -assert-count 19 w:cke %co:+\[CLK\] t:sky130_fd_sc_hd__dfrtp_* %i
yosys tee -o $outdir/encoder_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $outdir/encoder_synth.v
