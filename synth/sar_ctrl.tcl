# yosys -c synth/sar_ctrl.tcl, run from the project root
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/logic

read_liberty -lib $liberty
read_slang rtl/sar_ctrl.sv --top sar_ctrl
hierarchy -check -top sar_ctrl
synth -top sar_ctrl -flatten

# mapping
# The kit's only plain flip-flop has a rising clock and a low-active clear,
# so falling-edge and preset flip-flops get inverters around it.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
tee -o $out_dir/sar_ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/sar_ctrl_synth.v
