* two-pole loop of known gain, Z1 = 3k driving Z2 = 1k
.subckt loop in
eforward first 0 out 0 2000
rpole1 first pole1 1k
cpole1 pole1 0 159.1549n
ebuffer1 second 0 pole1 0 1
rpole2 second pole2 1k
cpole2 pole2 0 159.1549p
ebuffer2 third 0 pole2 0 1
rdriver third out 3k
rload out 0 1k
rin in 0 1k
.ends loop
