yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang rtl/stab_seq.sv
hierarchy -check -top stab_seq
synth -top stab_seq -flatten
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty -dont_use *lpflow* -dont_use *clkinv* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
tee -o $::env(OUT).stat stat -liberty $liberty
write_verilog -noattr -noexpr $::env(OUT)
