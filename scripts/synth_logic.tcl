yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/logic
file mkdir $out_dir

# READ AND ELABORATE
read_liberty -lib $liberty
read_slang rtl/dac_logic.sv --top dac_logic
hierarchy -check -top dac_logic
synth -flatten -top dac_logic

# MAP TO KIT CELLS
dfflibmap -liberty $liberty -dont_use *probe* -dont_use *lpflow*
opt -purge
abc -liberty $liberty -dont_use *probe* -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
yosys rename -enumerate

# CHECK AND WRITE
check -assert
stat -liberty $liberty
write_verilog -noattr $out_dir/dac_logic.v
write_json $out_dir/dac_logic.json
