# VOUT collapse when the tester hands VCORE back

## Seen

The bypass testbench holds VCORE at 1.30 V through the exit and opens the tester at 360 us into 10 uA and 100 pF. With the new `release_min_v` figure it printed 0.728 V at slow, 1.6 V, -40 C (schematic), against the 1.05 V of the `bypass_handback` row. At that level the VCORE detector is at its trip point.

## Cause

While VCORE is above the regulated level, fb is above ref and the amplifier drives the gate to VIN. After the tester lets go, the divider and the load discharge VOUT at about 0.5 V/us, and once fb falls below ref the gate can only come down at the tail current (4 to 6 uA, the replica being off) through the Miller capacitor and the pass gate. It has to travel 0.7 to 0.8 V before the pass device conducts again.

## Fix

A floor on the pass current (`xfloor_*` in the error amplifier). A 1/50 replica of the pass device, on the same gate, is compared with 0.4 uA taken from `ibias`. Below about 20 uA of pass current the difference flows in a PMOS diode and is mirrored up 60 times into a pull-down on the gate, up to about 24 uA, which beats the whole tail. The loop of replica, mirrors and gate then holds the pass device near 20 uA whenever the amplifier would drive it further off. The floor also holds the release assist off.

- In regulation the pass device carries at least the divider's current (about 35 uA when hot at wcs) plus the load, so the replica supplies more than 0.4 uA and the floor draws nothing.
- Its bias comes from `ibias`, which is shorted while the amplifier is off, so bypass and the leakage rows see no floor.
- Between the amplifier's turn-on and the clamp's release in the exit sequence both act on the gate. The clamp's 30 kohm then carries the difference, and the gate sits a few hundred mV below VIN while the tester still holds VCORE.

The rerun of the same case (schematic, `bypass` at slow, 1.6 V, -40 C) printed a `release_min_v` of 1.1986 V.

## Result

Final figures are in the run table of this change.
