# ldo_core: faults of the first layout

The first drawing of the core was checked with the kit's KLayout deck run by hand (`run_drc.py`, one thread, density off) and then with `signoff run signoff/ldo_core.toml`. Each fault below was found that way and fixed in `layout/ldo_core.py`.

| Found by | Fault | Cause | Fix |
|---|---|---|---|
| DRC Gat.b | poly spacing at every gate bar | the bar started 0.07 um past the finger ends, which stop 0.18 um beyond Activ | the bar starts at the finger ends, 0.18 um from Activ |
| DRC pSD.j, pSD.j1 | PMOS gate poly half in and half out of pSD | the PCell's pSD stops 0.4 um past Activ, inside the new gate bar | pSD drawn over every PMOS gate bar with 0.3 um margin |
| DRC V2.b1, V3.b1 | via arrays too dense | arrays of more than three cuts need 0.29 um between cuts | every via array uses 0.29 um |
| DRC NW.e1, TGO.a, TGO.e | well and thick-oxide slivers between rows | each PCell draws its own NWell and ThickGateOx | one NWell and one ThickGateOx over each column and over the pass row, enclosing the ties by 0.7 um |
| DRC LU.a, LU.b | no well or substrate ties | not drawn yet | n-well ties on both sides of the PMOS column and under the pass row, substrate ties on both sides of the NMOS column |
| wire check of the script | vin bar across the keepers' gate pads | the column's supply bar was drawn inside the top row | supply bars above the top row of each column |
| LVS | output capacitor's bottom plate floating | the link to the substrate tie ran above the upper plate | the link crosses the plate |
| DRC M1.a | notch between a dummy's strips and its gate line | the line was narrower than the strips | the dummy's line spans its strips |

The script's own wire check compares every routed shape that carries a net name with every other on the same metal and stops the build on a short or a spacing under the kit's minimum, so a routing slip fails `make layout` before DRC or LVS run.
