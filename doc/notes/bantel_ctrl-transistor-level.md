# Controller at transistor level in the bypass benches

## What was tried

The bypass and VCORE-release benches were changed to drive the macro from the controller itself: the netlist that Yosys maps onto the kit's standard cells (`make build/ctrl/bantel_ctrl.spice`, about 170 cells), with each cell's transistors from the kit's SPICE library, powered from VOUT, with tclk, tsel and tdi from sources at VCORE level through 500 ohm, tclk at 10 MHz while the frames and sequences run and stopped through the forced sweep, and the macro's vcore_ok into the controller's reset.

## What was seen

With the benches' own options (gear, reltol 1e-4, chgtol 1e-16, abstol 1e-14, vntol 1e-7), `signoff sim` of the release bench at tt, -40 C, 1.6 V stopped at the sign-off's 30-minute limit, and the bypass bench at tt, 105 C, 3.6 V had used more than 18 minutes of CPU without finishing (2026-12-25, extracted core). The controller alone, over 3 us of clocking, ran for more than 9 minutes. Run by hand without the time limit, the release bench at tt, -40 C, 1.6 V finished after 1962 s with VOUT back in the window 11.46 us after the tester let go (the row allows 50 us); 1739 s of it was the evaluation of the devices, where the standard cells' transistors add several times the macro's own count. With the test lines as waveforms, the same runs take 70 to 100 s, so the 26 runs of the two benches would add about 14 hours of CPU.

## Fix

The `bypass` and `atest` benches run the controller as the netlist of the stock flow's own synthesis step (`make build/ctrl/ctrl_cosim.vvp`, 171 cells), in Icarus with the kit's standard-cell Verilog models, through one XSPICE `d_cosim` instance with a single input vector and a single output vector. The inputs (tclk, tsel and tdi from the tester, vcore_ok from the macro, por_n tied to VCORE) are read by adc bridges at half of VCORE, and each output reaches its test line as VCORE times its state through the bench's 1 kohm. Both bridge thresholds sit exactly at half of VCORE, because an input between them on a clock edge makes the kit's flip-flop models unknown. The bridges take 0.1 ns in and give 0.2 ns edges out, in place of XSPICE's 1 ns, and the decks set `xtrtol=3`, because ngspice otherwise forces trtol to 1 for any XSPICE device. A run takes about as long as with the lines as waveforms.

If the compiled netlist is missing, d_cosim only warns of mismatched port counts and runs on with a dead controller. The benches then find tdo and the lines wrong when the tester's clock stops, print a failure line and no figures, so the rows fail.

The VCORE-release bench keeps its stuck lines, because it stands for a controller that failed to reset. A bypass run with the cells at transistor level (slow, -40 C, 1.6 V) ran outside CI for 8580 s of CPU without finishing (record of the controller at transistor level).
