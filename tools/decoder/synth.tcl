# Logic to sky130_fd_sc_hd cells, run from the project root: TOP names the module in rtl/
yosys -import

set top [expr {[info exists ::env(TOP)] ? $::env(TOP) : "phase_decoder"}]
set out_dir [expr {[info exists ::env(SYNTH_BUILD)] ? $::env(SYNTH_BUILD) : "build/decoder"}]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $out_dir

read_liberty -lib $liberty
# A_SPLIT in the environment overrides the decoder's own value
if {$top eq "phase_decoder" && [info exists ::env(A_SPLIT)] && $::env(A_SPLIT) ne ""} {
    read_slang -G A_SPLIT=$::env(A_SPLIT) rtl/$top.sv
} else {
    read_slang rtl/$top.sv
}
hierarchy -check -top $top
synth -flatten -top $top

# Map to the kit, leaving out the low-power isolation cells
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# Constants come from tie cells. The output buffers are added by the
# converter, because abc may leave an output on a weak gate or a bare wire.
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

stat -liberty $liberty
check -assert
write_json $out_dir/${top}_synth.json
write_verilog -noattr $out_dir/${top}_synth.v
