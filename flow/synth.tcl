# ctrl to kit cells, for the supply bench
set liberty $::env(LIBERTY)
set out $::env(OUT)

yosys read_liberty -lib $liberty
yosys read_slang rtl/ctrl.sv rtl/sequencer.sv rtl/sar.sv --top ctrl
yosys hierarchy -top ctrl
yosys synth -top ctrl -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys tee -o $out.stat stat -liberty $liberty
yosys write_verilog -noattr $out.v
