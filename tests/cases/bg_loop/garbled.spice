.subckt loop in
rdriver third out 3k
+ this is not spice
.ends loop
