vsupply vin 0 {vdd}
venable enable_source 0 {vdd}
venable_b enable_b_source 0 0
renable enable_source en 1k
renable_b enable_b_source enb 1k
xstart vin 0 en kick bg_startup
xbg vin 0 en enb kick vref bandgap
cload vref 0 1p
rload vref 0 10G
