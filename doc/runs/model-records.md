# Records on the real-number model

Made by `make records` (tools/model_records.py) on the real-number model, with the parameters that the model bench took from its block benches at tt, 27 C (signoff sim of the model bench at every corner, -40, 27 and 105 C, extracted core, 2026-12-26). These are model figures, not transistor figures. The model agrees with the transistors within the model_agreement row at the six points that the model bench compares.

| parameter | value |
|---|---|
| bias_ready_s | 1.7747e-07 |
| divider_ratio | 0.838939 |
| divider_resistance_ohm | 23543.6 |
| drive_floor_high_v | 3.53995 |
| drive_floor_low_v | 1.52687 |
| drive_full_high_v | 0.848963 |
| drive_full_low_v | 0.860345 |
| drive_light_high_v | 0.534515 |
| drive_light_low_v | 0.542083 |
| drive_mid_high_v | 0.688613 |
| drive_mid_low_v | 0.696993 |
| gain_high | 289.011 |
| gain_low | 206.66 |
| offset_high_v | 2.47574e-05 |
| offset_low_v | -4.06636e-05 |
| reference_settle_s | 1.27346e-05 |
| ron_floor_high_ohm | 4.94604 |
| ron_floor_low_ohm | 7.98792 |
| ron_full_high_ohm | 474.993 |
| ron_full_low_ohm | 79.3766 |
| ron_light_high_ohm | 39328.6 |
| ron_light_low_ohm | 6587.97 |
| ron_mid_high_ohm | 2282.76 |
| ron_mid_low_ohm | 381.517 |
| shifter_release_v | 0.235335 |
| vcore_ok_fall_v | 0.518537 |
| vcore_ok_rise_v | 0.647465 |
| vin_high_v | 3.6 |
| vin_low_v | 1.6 |
| vref_high_v | 1.00713 |
| vref_low_v | 1.00568 |

## Detector and level shifters by corner and temperature

The detector's trips and the VCORE at which a level shifter lets go of a held line, at 3.3 V on a ramp of 13 mV/us, and the lowest margin of the falling trip over the shifters' release at 1.6 and 3.6 V (release_margin_v), from the model bench at each corner and temperature. The last two columns are the times from a collapse of VCORE from 0.9 V to 0 in 1 ns to vcore_ok low and to the shifter's release, at 3.3 V. A collapse must clear vcore_ok before the lines let go, so every margin must be positive and every release must come later than vcore_ok.

| run | vcore_ok_rise_v | vcore_ok_fall_v | shifter_release_v | release_margin_v | collapse_vcore_ok_ns | collapse_release_ns |
|---|---|---|---|---|---|---|
| fast_temp_-40.0 | 0.5808 | 0.4547 | 0.2068 | 0.2300 | 1129 | 3246 |
| fast_temp_105.0 | 0.5908 | 0.4638 | 0.1622 | 0.2770 | 539 | 3031 |
| fast_temp_27.0 | 0.5589 | 0.4333 | 0.1842 | 0.2285 | 674 | 3155 |
| slow_temp_-40.0 | 0.7708 | 0.6457 | 0.3106 | 0.3128 | 1071 | 4750 |
| slow_temp_105.0 | 0.7105 | 0.5737 | 0.2581 | 0.2876 | 620 | 4348 |
| slow_temp_27.0 | 0.7358 | 0.6047 | 0.2856 | 0.2945 | 910 | 4590 |
| tt_temp_-40.0 | 0.6793 | 0.5548 | 0.2594 | 0.2754 | 1115 | 3933 |
| tt_temp_105.0 | 0.6440 | 0.5136 | 0.2097 | 0.2777 | 570 | 3637 |
| tt_temp_27.0 | 0.6475 | 0.5185 | 0.2353 | 0.2607 | 807 | 3815 |

## VOUT over supply and load

VOUT in V at 100 pF, 21 supplies from 1.6 to 3.6 V and 10 loads from 10 uA to 5 mA. Lowest 1.1978 V, highest 1.2011 V; 0 of 210 points outside 1.152 to 1.248 V.

| VIN (V) | 0.01 mA | 0.02 mA | 0.05 mA | 0.1 mA | 0.2 mA | 0.5 mA | 1 mA | 2 mA | 3.5 mA | 5 mA |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.6 | 1.1996 | 1.1995 | 1.1994 | 1.1993 | 1.1992 | 1.1989 | 1.1987 | 1.1983 | 1.1980 | 1.1978 |
| 1.7 | 1.1997 | 1.1996 | 1.1995 | 1.1994 | 1.1992 | 1.1990 | 1.1988 | 1.1984 | 1.1981 | 1.1979 |
| 1.8 | 1.1997 | 1.1997 | 1.1996 | 1.1995 | 1.1993 | 1.1991 | 1.1989 | 1.1985 | 1.1982 | 1.1980 |
| 1.9 | 1.1998 | 1.1998 | 1.1997 | 1.1995 | 1.1994 | 1.1992 | 1.1990 | 1.1986 | 1.1983 | 1.1981 |
| 2.0 | 1.1999 | 1.1998 | 1.1997 | 1.1996 | 1.1995 | 1.1993 | 1.1991 | 1.1987 | 1.1984 | 1.1982 |
| 2.1 | 1.2000 | 1.1999 | 1.1998 | 1.1997 | 1.1996 | 1.1993 | 1.1992 | 1.1988 | 1.1985 | 1.1983 |
| 2.2 | 1.2000 | 1.2000 | 1.1999 | 1.1998 | 1.1996 | 1.1994 | 1.1992 | 1.1989 | 1.1986 | 1.1984 |
| 2.3 | 1.2001 | 1.2001 | 1.2000 | 1.1999 | 1.1997 | 1.1995 | 1.1993 | 1.1990 | 1.1987 | 1.1985 |
| 2.4 | 1.2002 | 1.2002 | 1.2001 | 1.2000 | 1.1998 | 1.1996 | 1.1994 | 1.1991 | 1.1988 | 1.1986 |
| 2.5 | 1.2003 | 1.2002 | 1.2001 | 1.2000 | 1.1999 | 1.1997 | 1.1995 | 1.1992 | 1.1989 | 1.1987 |
| 2.6 | 1.2004 | 1.2003 | 1.2002 | 1.2001 | 1.2000 | 1.1998 | 1.1996 | 1.1993 | 1.1990 | 1.1988 |
| 2.7 | 1.2004 | 1.2004 | 1.2003 | 1.2002 | 1.2001 | 1.1999 | 1.1997 | 1.1994 | 1.1991 | 1.1989 |
| 2.8 | 1.2005 | 1.2005 | 1.2004 | 1.2003 | 1.2001 | 1.2000 | 1.1998 | 1.1995 | 1.1992 | 1.1990 |
| 2.9 | 1.2006 | 1.2005 | 1.2005 | 1.2004 | 1.2002 | 1.2000 | 1.1999 | 1.1996 | 1.1993 | 1.1991 |
| 3.0 | 1.2007 | 1.2006 | 1.2005 | 1.2004 | 1.2003 | 1.2001 | 1.2000 | 1.1997 | 1.1994 | 1.1992 |
| 3.1 | 1.2007 | 1.2007 | 1.2006 | 1.2005 | 1.2004 | 1.2002 | 1.2001 | 1.1998 | 1.1995 | 1.1993 |
| 3.2 | 1.2008 | 1.2008 | 1.2007 | 1.2006 | 1.2005 | 1.2003 | 1.2001 | 1.1998 | 1.1996 | 1.1994 |
| 3.3 | 1.2009 | 1.2009 | 1.2008 | 1.2007 | 1.2006 | 1.2004 | 1.2002 | 1.1999 | 1.1997 | 1.1995 |
| 3.4 | 1.2010 | 1.2009 | 1.2009 | 1.2008 | 1.2007 | 1.2005 | 1.2003 | 1.2000 | 1.1998 | 1.1996 |
| 3.5 | 1.2011 | 1.2010 | 1.2010 | 1.2009 | 1.2007 | 1.2006 | 1.2004 | 1.2001 | 1.1999 | 1.1997 |
| 3.6 | 1.2011 | 1.2011 | 1.2010 | 1.2009 | 1.2008 | 1.2007 | 1.2005 | 1.2002 | 1.2000 | 1.1998 |

## Start-up over EN toggles

EN held low for the time given, then high for 100 us, at 100 pF. Settling is the last time VOUT is outside 2 % of its final value after EN rises (limit 50 us); the peak is held to 1.32 V.

| VIN (V) | load (mA) | EN low (us) | final (V) | peak (V) | settled (us) |
|---|---|---|---|---|---|
| 1.6 | 0.01 | 0.5 | 1.19960 | 1.19960 | 14.0 |
| 1.6 | 0.01 | 2.0 | 1.19960 | 1.19960 | 12.1 |
| 1.6 | 0.01 | 10.0 | 1.19960 | 1.19960 | 13.9 |
| 1.6 | 0.01 | 50.0 | 1.19960 | 1.19960 | 14.0 |
| 1.6 | 0.01 | 200.0 | 1.19960 | 1.19960 | 14.0 |
| 1.6 | 5 | 0.5 | 1.19776 | 1.19776 | 9.9 |
| 1.6 | 5 | 2.0 | 1.19776 | 1.19776 | 12.2 |
| 1.6 | 5 | 10.0 | 1.19776 | 1.19776 | 13.9 |
| 1.6 | 5 | 50.0 | 1.19776 | 1.19776 | 14.0 |
| 1.6 | 5 | 200.0 | 1.19776 | 1.19776 | 14.0 |
| 3.6 | 0.01 | 0.5 | 1.20115 | 1.20115 | 8.9 |
| 3.6 | 0.01 | 2.0 | 1.20115 | 1.20115 | 12.1 |
| 3.6 | 0.01 | 10.0 | 1.20115 | 1.20115 | 13.9 |
| 3.6 | 0.01 | 50.0 | 1.20115 | 1.20115 | 14.0 |
| 3.6 | 0.01 | 200.0 | 1.20115 | 1.20115 | 14.0 |
| 3.6 | 5 | 0.5 | 1.19985 | 1.19985 | 9.9 |
| 3.6 | 5 | 2.0 | 1.19985 | 1.19985 | 12.3 |
| 3.6 | 5 | 10.0 | 1.19985 | 1.19985 | 13.9 |
| 3.6 | 5 | 50.0 | 1.19985 | 1.19985 | 14.0 |
| 3.6 | 5 | 200.0 | 1.19985 | 1.19985 | 14.0 |
