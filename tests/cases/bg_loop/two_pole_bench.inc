xloop in loop
vin in 0 0
