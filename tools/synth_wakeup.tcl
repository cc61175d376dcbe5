yosys -import
set lib $::env(STDCELL_LIB)

read_slang rtl/kb_wakeup.sv
hierarchy -top kb_wakeup
synth -top kb_wakeup -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
stat -liberty $lib
write_verilog -noattr -noexpr build/seq/kb_wakeup_syn.v
