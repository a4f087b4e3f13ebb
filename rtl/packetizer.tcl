# ----------------------------------------------------------------------------
# packetizer.tcl   Packetizer mapped to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# cell directions for check
yosys read_liberty -lib $liberty

yosys read_slang rtl/packetizer.sv
yosys synth -top packetizer -flatten

# cells
# lpflow cells serve power domains, and the stock flow does not use them either.
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# netlists
yosys write_json build/packetizer/packetizer.json
yosys write_verilog -noattr -noexpr build/packetizer/packetizer.v
