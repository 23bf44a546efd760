yosys -import

set liberty $::env(LIBERTY)
read_liberty -lib $liberty
read_slang {*}[glob rtl/*.sv]
hierarchy -top chrono_logic
synth -top chrono_logic -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
opt_merge
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
stat -liberty $liberty
write_json build/logic/chrono_logic.json
write_verilog -noattr build/logic/chrono_logic.v
