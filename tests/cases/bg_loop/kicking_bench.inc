xloop in loop
vin in 0 0
vreference vref 0 1.0
vkick kick 0 1.5
