yosys -import

set liberty $::env(LIBERTY)
set build   $::env(BUILD)

# READ
read_liberty -lib $liberty
read_slang rtl/lpf_ctrl.sv --top lpf_ctrl
hierarchy -check -top lpf_ctrl

# MAP
synth -flatten -top lpf_ctrl
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# REPORT
check -assert
tee -o $build/lpf_ctrl.stat stat -liberty $liberty
write_verilog -noattr $build/lpf_ctrl.v
write_json $build/lpf_ctrl.json
