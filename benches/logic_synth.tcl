# Gate-level netlist of adc_digital on sky130_fd_sc_hd for the logic bench (LIBERTY, RTL and NETLIST from the environment)
yosys -import

read_liberty -lib $::env(LIBERTY)
yosys read_slang {*}$::env(RTL) --top adc_digital

synth -top adc_digital -flatten

# The lpflow cells are for power domains and stay out, as in the flow
dfflibmap -liberty $::env(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $::env(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
select -assert-none {t:$*}
stat -liberty $::env(LIBERTY)
write_verilog -noattr -noexpr $::env(NETLIST)
