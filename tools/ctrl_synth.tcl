set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/bantel_ctrl.sv
yosys hierarchy -check -top bantel_ctrl
yosys synth -top bantel_ctrl -flatten

# kit cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# every cell mapped, every net driven
yosys check -assert
yosys select -assert-none {t:$*}
yosys tee -o build/ctrl/stat.txt stat -liberty $liberty

yosys write_json build/ctrl/bantel_ctrl.json
