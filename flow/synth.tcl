# one part of ctrl to kit cells, for the supply bench
set liberty $::env(LIBERTY)
set out $::env(OUT)
set top $::env(TOP)

yosys read_liberty -lib $liberty
yosys read_slang rtl/ctrl_core.sv rtl/ctrl_hold.sv rtl/sequencer.sv rtl/sar.sv --top $top
yosys hierarchy -top $top
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys tee -o $out.stat stat -liberty $liberty
yosys write_verilog -noattr $out.v
