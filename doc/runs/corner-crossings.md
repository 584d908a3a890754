# Corner crossings

Runs outside CI, on the schematic, 2026-12-25, at the crossings that the ranges allow beyond the three locked corners:

    signoff sim benches/crossings.toml bg_loop ac_loop startup load_step psrr powerup bypass \
        bypass_release atest line_step quiescent --corner ss_passives_bcs,ff_passives_wcs -j 8

`benches/crossings.toml` includes the sign-off configuration and adds two corners: ss MOS with the rsil, MIM and npn13G2 models at their bcs corners (`ss_passives_bcs`), and ff MOS with them at wcs (`ff_passives_wcs`). Each bench ran at the grid of its rows in the sign-off configuration, so both crossings were run at 1.6 and 3.6 V and at -40 and 105 C wherever a row names them. The other two crossings, slow process at -40 C and 1.6 V and fast process at 105 C and 1.6 V, are points of the locked `slow` and `fast` corners' grids and run in every sign-off run (table in the README).

The `ac_loop` runs were made at the full load grid (10 uA, 50 uA, 300 uA, 1 mA, 5 mA), 0 and 100 pF, 40 points a corner.

| Row or figure | Limit | ss, passives bcs | ff, passives wcs | Met |
|---|---|---|---|---|
| output after enable (`startup.vout_v`), V | 1.152 to 1.248 | 1.1918 to 1.1980 | 1.2029 to 1.2100 | yes |
| the same with the bandgap offset at -+4 mV, V | 1.152 to 1.248 | 1.1676 to 1.2228 | 1.1782 to 1.2343 | yes |
| enable to within 2 % (`settle_us`), us | at most 50 | 23.77 | 28.38 | yes |
| highest output at start-up, offset runs included, V | at most 1.32 | 1.2639 | 1.2343 | yes |
| highest junction voltage at start-up, offset runs included, V | at most 1.5 | 1.2639 | 1.2647 | yes |
| output after a VIN ramp (`powerup.vout_v`), offset included, V | 1.152 to 1.248 | 1.1699 to 1.2228 | 1.1782 to 1.2308 | yes |
| highest output during the VIN ramp, offset runs included, V | at most 1.32 | 1.2651 | 1.2316 | yes |
| regulator loop phase margin, deg | at least 45 | 67.17 | 64.31 | yes |
| bandgap loop phase margin, deg | at least 45 | 60.68 | 60.55 | yes |
| undershoot, 100 pF, mV | at most 150 | 94.78 | 101.05 | yes |
| highest output after the load release, 0 and 100 pF, V | at most 1.32 | 1.2875 | 1.3057 (15 of 16 runs; see below) | yes, where run |
| PSRR at 1 kHz, dB | at least 40 | 48.40 | 49.47 | yes |
| PSRR at 100 kHz, dB (stretch) | at least 26 | 20.29 | 18.69 | no |
| reference's own rejection at 1 kHz, dB | printed | 53.83 | 52.32 | |
| quiescent current at 3.3 V, 27 C, uA | at most 120 | 114.57 | 75.43 | yes |
| current sunk from a forced VCORE in bypass, uA | at most 1 | 0.0464 | 0.0731 | yes |
| current out into a forced VCORE in bypass, uA | at most 1 | -0.0354 | 0.0017 | yes |
| highest VCORE through bypass, V | at most 1.32 | 1.2999 | 1.2999 | yes |
| highest junction voltage through bypass, V | at most 1.5 | 1.3199 | 1.3199 | yes |
| lowest output after the hand-back, V | at least 1.05 | 1.1819 | 1.1862 | yes |
| gate ripple while the tester holds VCORE, mV | at most 5 | 0.0150 | 0.0404 | yes |
| return after a stuck controller's release, us | at most 50 | 10.46 | 13.68 | yes |
| highest output in the 5.6 us VIN step, V | at most 1.32 | 1.2621 | 1.2709 | yes |
| lowest output in the 5.6 us VIN step, V | 1.05 asked here | 1.1094 | 1.0648 | yes |
| ATEST less the reference, mV | -3 to 3 | -2.14 to -1.80 | -2.34 to -2.23 | yes |

The quiescent row of the specification is set at typical (91.0 uA in the sign-off run); at ss with passives at bcs it is 114.6 uA, 5.4 uA below the 120 uA limit; which of the bias, divider and other branch currents rose by how much was not broken down.

## What did not run to the end

- `load_step` at ff, passives wcs, 0 pF, -40 C, 3.6 V stopped at 7.74 us, during the start-up before any load step, with "Timestep too small" in the bandgap's npn13G2 `xdut.xbg.xq1_1`: the numerical failure of the design note on timestep failures in the cold. The same deck with gmin=1e-15 added to the options (the setting that the note found to let such decks run on, and not taken into the sign-off options) ran to the end with an undershoot of 60.2 mV and a release peak of 1.2510 V. The case stays on the pending list (`crossing_load_step`) because the sign-off options do not finish it.
- `atest` at ss, passives bcs, -40 C ran to the end at both supplies, but took about 14 minutes of CPU a run, against at most a minute at the locked corners; a rerun of the 1.6 V deck had reached 16.7 us after 150 s and 29.4 us after 330 s of its 430 us, so the time goes into the VIN ramp (0 to 20 us) and the start-up after it, in steps of about 1 ns; where exactly was not looked into. It is outside CI and no row missed, so it is only recorded here.

The whole command took 31 minutes on 8 cores (137 minutes of CPU).

## Load step on the extracted core

`signoff sim benches/crossings.toml load_step --corner ff_passives_wcs` on 2026-12-25, with the drawn core from its extraction and the load-step bench's 20 ns step limit, ran all 12 points to the end: worst undershoot 94.58 mV at 105 C and 1.6 V, highest release peak 1.3042 V at 0 pF, 105 C and 1.6 V, so the case is off the pending list. The ss-against-bcs-passives crossing was not rerun on the extracted core.
