set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# the stock flow's own synthesis result
yosys read_liberty -lib $liberty
yosys read_verilog build/ctrl/bantel_ctrl.v
yosys hierarchy -check -top bantel_ctrl

# every cell a kit cell, every net driven
yosys check -assert -mapped
yosys select -assert-none {t:$*}
yosys tee -o build/ctrl/stat.txt stat -liberty $liberty

yosys write_json build/ctrl/bantel_ctrl.json
