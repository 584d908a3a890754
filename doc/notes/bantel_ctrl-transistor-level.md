# Controller at transistor level in the bypass benches

## What was tried

The bypass and VCORE-release benches were changed to drive the macro from the controller itself: the netlist that Yosys maps onto the kit's standard cells (`make build/ctrl/bantel_ctrl.spice`, about 170 cells), with each cell's transistors from the kit's SPICE library, powered from VOUT, with tclk, tsel and tdi from sources at VCORE level through 500 ohm, tclk at 10 MHz while the frames and sequences run and stopped through the forced sweep, and the macro's vcore_ok into the controller's reset.

## What was seen

With the benches' own options (gear, reltol 1e-4, chgtol 1e-16, abstol 1e-14, vntol 1e-7), `signoff sim` of the release bench at tt, -40 C, 1.6 V stopped at the sign-off's 30-minute limit, and the bypass bench at tt, 105 C, 3.6 V had used more than 18 minutes of CPU without finishing (2026-12-25, extracted core). The controller alone, over 3 us of clocking, ran for more than 9 minutes. Run by hand without the time limit, the release bench at tt, -40 C, 1.6 V finished after 1962 s with VOUT back in the window 11.46 us after the tester let go (the row allows 50 us); 1739 s of it was the evaluation of the devices, where the standard cells' transistors add several times the macro's own count. With the test lines as waveforms, the same runs take 70 to 100 s, so the 26 runs of the two benches would add about 14 hours of CPU.

## Where it stands

The benches play the four test lines as waveforms in the controller's order, 2 us apart, and the item is on the pending list. The controller's sequences, a core reset in bypass at 0.9 V and 3.6 V and a VCORE collapse are checked on the real-number model by the controller's bench.
