# ctl: synthesis to sg13g2 cells
yosys -import
set lib $::env(LIB)
set out $::env(OUT)

read_liberty -lib $lib
read_slang rtl/ctl.sv --top ctl
synth -flatten -top ctl
abc -liberty $lib
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
tee -o $out/ctl_stat.txt stat -liberty $lib
write_json $out/ctl.json
write_verilog -noattr $out/ctl_netlist.v
