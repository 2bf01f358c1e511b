yosys -import

set root    [pwd]
set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     $root/build/seq
file mkdir $out
set ::env(TMPDIR) /tmp

read_liberty -lib $liberty
read_slang -D SYNTHESIS $root/rtl/seq.sv --top seq
hierarchy -check -top seq
synth -top seq -flatten
# flops; no power-gating (lpflow) cells
set avoid {-dont_use *lpflow* -dont_use *probe*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
# constant drivers as tie cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/seq_syn.v
