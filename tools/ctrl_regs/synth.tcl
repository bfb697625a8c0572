# Control register to sky130_fd_sc_hd cells, run from the project root
yosys -import

set out_dir [expr {[info exists ::env(CTRL_REGS_BUILD)] ? $::env(CTRL_REGS_BUILD) : "build/ctrl_regs"}]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $out_dir

read_liberty -lib $liberty
read_slang rtl/ctrl_regs.sv
hierarchy -check -top ctrl_regs
synth -flatten -top ctrl_regs

# Map to the kit, leaving out the low-power isolation cells
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

stat -liberty $liberty
check -assert
write_json $out_dir/ctrl_regs_synth.json
write_verilog -noattr $out_dir/ctrl_regs_synth.v
