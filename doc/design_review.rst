Design review
=============

The plan was reviewed before design work by reading the specification, the
architecture and the locked rows, and by working concrete cases through them by
hand. A second reading of the plan added the cases at the end of the table. Each
row gives the failing case, its severity, the fix now in the design (or the
reason for none) and the row or run that covers it. Rows named in the last
column are rows of ``signoff/bantel.toml`` and of the locked limits it includes;
a run named there is a one-off record under ``doc/runs``.

Findings 20 to 29 come from runs of the first landed design, each at the named
corner on the schematic. Findings 30 and 31 come from an independent review of the
changed design (release assist, pass current floor, Miller resistor, output
capacitor, cascoded bandgap and the loop-break ports), made with only the
specification and the changed netlists as its input. Findings 32 to 37 come from a
review of the model, the controller and the drawn core, run again on a clean clone
with the sign-off's own decks. Findings 38 to 40 come from an independent review
of the changed detector, level shifters and enable logic, made with only the
specification and the changed netlists as its input. Findings 41 to 43 were found
while the bypass benches were moved onto the controller's netlist and the sign-off's
simulations were cut. Finding 44 comes from the phase-margin rows with 10 to 50 pF
on the extracted core, and finding 45 from a reading of the datasheet as its user.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit draws one 10 % Is deviation per npn13G2 instance whatever its
       size. With one device against eight, vref's sigma is about 23 mV at
       27 C, so the output's 3 sigma is about 84 mV against the 48 mV that
       the specification allows.
     - high
     - The pair is built from separate unit instances, with the density ratio
       raised to cut the gain R3/R1, and the npn term is budgeted at 0.8 %.
     - ``vout_low_3sigma``, ``vout_high_3sigma``; the bandgap-alone sample run
   * - 2
     - A Miller capacitor of 5 to 10 pF gives 21 to 42 degrees at 10 uA,
       100 pF and 105 C, because the hot rsil divider draws only 28 to 37 uA
       and the output pole's C1 C2 term had been left out.
     - high
     - Adaptive tail through a replica of the pass device, a 50 uA divider,
       Cc of 10 to 15 pF, and the full pole expression in the sizing.
     - ``phase_margin``
   * - 3
     - The bandgap amplifier cannot bias at 1.6 V, ss, -40 C with hv inputs
       at Vbe (0.81 V) against hv thresholds of about 0.85 V.
     - high
     - Long-channel lv NMOS input pair under hv cascodes.
     - ``regulates``, ``bandgap_loop_margin`` and ``powerup`` at the slow
       corner, ``junction_stress``
   * - 4
     - The accuracy budget summed to 4.05 % before the npn term, against 4 %.
     - medium
     - Budget redone as 2.0 % systematic and 1.1 % random, with the 26 %
       read-high of a 30-sample sigma, 3.4 % in all.
     - ``vout_low_3sigma``, ``vout_high_3sigma``
   * - 5
     - At the start of a 0.1 to 5 mA edge the gate must slew at about
       1.2 V/us, three times the plan's figure.
     - medium
     - Replica-driven tail, Cc coupling of the output's fall to the gate; a
       capacitively coupled tail boost is the next step if undershoot misses.
     - ``undershoot``
   * - 6
     - Leaving bypass with VCORE forced at 0.9 V lets the amplifier pull the
       gate to its floor, and the pass device drives about 0.3 A into the
       tester. A stopped test clock after AMP_OFF left the gate floating.
     - high
     - The tester forces 1.30 V before entry and before exit; the amplifier's
       off state has a weak keeper towards VIN.
     - ``bypass`` (entry and exit against a 10 ohm tester source, peak
       current and peak VOUT printed)
   * - 7
     - Power-up with EN tied to VIN let VOUT overshoot to about 2.9 V, because
       nothing drove the pass gate before the bias ran.
     - high
     - ``bias_ok`` holds the clamp on, and the clamp is on by default from the
       lowest VIN at which it conducts.
     - ``startup_peak``, ``powerup_peak``
   * - 8
     - The VCORE detector and level shifters failed at VCORE 0.9 V, ss, -40 C,
       where hv thresholds are about 0.85 V.
     - high
     - lv sensing and lv input devices under hv cascodes, trip window 0.5 to
       0.75 V with hysteresis.
     - ``bypass_hold``
   * - 9
     - A collapse of VCORE left the controller in bypass, so the regulator
       could hiccup as VCORE came back.
     - medium-high
     - The macro exports ``vcore_ok`` for the controller's reset, and the
       enable logic ignores the test lines after ``vcore_ok`` falls until all
       of them have been low again.
     - ``bypass_recovery``
   * - 10
     - At ff and 105 C the pass device leaks 0.5 to 2 uA, which a row on total
       bypass current would miss.
     - medium
     - The row is on current sunk from VCORE; the pass device's outflow is
       printed as its own figure; the pass device is sized from two
       single-device runs.
     - ``bypass_leakage``; the bench's ``isource_ua``; the pass-device sizing
       run
   * - 11
     - The npn term, found again from the budgets.
     - high
     - As finding 1.
     - As finding 1
   * - 12
     - The Miller capacitor, found again from the budgets.
     - high
     - As finding 2.
     - As finding 2
   * - 13
     - The pass device was sized with 0.45 V across it, which means VOUT of
       1.15 V, below the 1.152 V limit, and its gate at the amplifier's
       floor, where the loop has no gain.
     - medium
     - Sized for 0.35 V across with the gate at least 0.1 V above the floor.
     - ``vout_low_3sigma`` at the slow corner; the pass-device sizing run
   * - 14
     - The accuracy budget, found again.
     - medium
     - As finding 4.
     - As finding 4
   * - 15
     - The CI time left out whole runs: faults rerun their rows at every
       corner, the drawn core's checks were not counted, and HBT self-heating
       can stall cold starts at zero current.
     - medium
     - ``selft=0`` on every npn13G2, at most 200 ns steps on the 1 ms ramp,
       faults on short rows, and the CI wall time recorded at each landing.
     - The CI run's wall time
   * - 16
     - Until the npn pair conducts, both inputs of the bandgap amplifier sit at
       the same drop across R2, so a start-up that lets go once the zero-current
       state is left can leave a part whose amplifier offset has the wrong sign
       in that resistor-only state, with vref near 0.33 V at -40 C. The
       start-up rows had no offset, and the operating-point rows can find the
       good state without starting up.
     - high
     - The kick stays on until two npn13G2 units that mirror the Q1 bank carry
       current, and only then lets go. Project rows start the whole circuit
       from enable and from a VIN ramp with the bandgap amplifier's offset
       set to 4 mV of either sign (3 sigma from the bandgap-alone sample
       run), at both temperature ends.
     - ``startup_offset``, ``powerup_offset``
   * - 17
     - In bypass with VCORE forced to 0.9 V at VIN 3.6 V, a core reset sent
       the controller back to normal mode at once: AMP_OFF, CLAMP and
       DIV_OPEN fell together, the amplifier saw fb at 0.75 V against a 1.0 V
       reference and drove the pass device into the tester far above 5 mA.
     - high
     - The controller's mode and its four lines are reset from ``vcore_ok``
       alone. The core's ``por_n`` clears only the serial port (a frame in
       progress and the unlock), so a core reset during bypass leaves the
       tester in charge.
     - ``controller_bench``: a ``por_n`` pulse in bypass with VCORE at 0.9 V
       and VIN at 3.6 V, with the lines checked unchanged
   * - 18
     - Junction stress was measured only in the power-up bench, with EN tied
       high, so nodes biased from branches that EN turns off, and the enable,
       disable and bypass transitions, were never measured.
     - high
     - The same stress figure is taken in the start-up bench, from a settled
       EN-low state through enable and disable, and in the bypass bench
       through entry, the forced sweep, exit and release. The first start-up
       runs found the drain of the VCORE detector's lv sense device at 1.85 V
       while VOUT was still below the trip, lifted by its cascode's leakage;
       a diode from that drain to VOUT and a pull-down while disabled hold it
       below 1.5 V.
     - ``startup_stress``, ``bypass_stress``, ``junction_stress``
   * - 19
     - No figure covered ATEST, so a switch that never closed met every row.
       Behind the switch the bandgap's output resistance of about 0.8 Mohm
       read 8.3 mV low into the tester's 100 Mohm.
     - medium
     - The tester's load on ATEST is stated as 100 Mohm with 100 pF. The
       bandgap's output branch carries four units into a quarter of R3, and
       its filter resistor is 20 kohm, so the output resistance is about a
       quarter; the regulator's own filtering moved into a soft-start filter
       at the amplifier's reference input. A project row holds ATEST to
       within 3 mV of the unloaded reference in observe mode.
     - ``atest_observe``

Findings on the first landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A 5 mA to 10 uA release with a 1 us edge took VOUT to 1.349 V at tt
       with 100 pF, 1.372 V at tt with 0 pF and 1.413 V at slow, 1.6 V,
       105 C, 100 pF. The gate rose at about 0.3 V/us after the load fell
       and nothing pulled VOUT down meanwhile.
     - high
     - A release assist in the error amplifier mirrors the fb side's excess
       over 0.6 of the tail up 64 times into a gate pull-up. A 5 kohm rppd
       resistor in series with the Miller capacitor and 10 pF of cap_cmim at
       VOUT keep fast gate steps out of VOUT. The base tail is 8 uA.
     - ``release_peak``; ``undershoot``; ``phase_margin``
   * - 21
     - 6 of the 270 sample runs of the ``dc`` bench stopped on timestep
       failures at -40 C, so neither 3-sigma row had a figure.
     - high
     - The bench walks one DC path through the grid from a hinted operating
       point and prints only if the path returns to its first Newton point
       within 0.1 mV. The pass current floor's pull node had no DC path while
       idle, and a bleed of 0.1 uA now holds it. Newton still fails at the
       first point for some samples, so not every run ends (see the pending
       list).
     - ``vout_low_3sigma``, ``vout_high_3sigma``
   * - 22
     - The mean -+ 3 sigma was only 4 mV inside 1.152 V, with no room for
       the extracted core's own offset. The bandgap's MOS term was twice its
       computed value, and branch A's mirror rested on two channel lengths.
     - high
     - Every bandgap mirror ratio is whole units of w=32u l=32u under hv
       cascodes, the loop amplifier's output mirrors are full copies of its
       loads, and the npn pair is 24 and 168 units.
     - ``vout_low_3sigma``, ``vout_high_3sigma``; the bandgap sample record
   * - 23
     - PSRR at 1 kHz was 35.2 dB at slow, 1.6 V, -40 C, because the
       bandgap's output branch sat at the edge of saturation with 0.6 V left
       from VIN.
     - high
     - Each bandgap mirror branch has an hv PMOS cascode on the shared gate,
       which leaves the output branch 0.34 V across its cascode at that
       corner, and the bench prints the ripple on vref beside VOUT.
     - ``psrr_1k``
   * - 24
     - ``ac_loop`` built the loop from ``error_amp`` and ``power_stage``
       instances, so it would keep measuring the schematic after the core is
       drawn.
     - medium
     - ``ldo_core`` has two ports, the divider tap and the amplifier input,
       joined in ``bantel``. The bench breaks the loop between them.
     - ``phase_margin``
   * - 25
     - VIN stepping 1.6 to 3.6 V in 1 us at 1 mA and 100 pF took VOUT to
       2.41 V at tt, and the step back collapsed it to 0 V.
     - high
     - The release assist holds the rising edge. A line-step bench steps VIN
       both ways at the power-up row's fastest slew, and the 1 us result and
       the highest slew held are recorded.
     - ``line_step_peak``; the line-step slew record
   * - 26
     - CI took about 45 minutes on 8 cores.
     - medium
     - The start-up, ATEST, quiescent and bypass benches stop once settled
       and use 200 ns steps on their plateaus, and the ``dc`` bench is a DC
       path. The whole ``.ci/run`` still took 44.8 and 47.4 minutes in two
       runs on a clean clone on 8 cores, over the aim, and stays on the
       pending list (see the CI time record).
     - The CI time record
   * - 27
     - After bypass, the tester opened at 360 us into 10 uA and 100 pF and
       VOUT fell to 0.728 V at slow, 1.6 V, -40 C, at the VCORE detector's
       trip, because the gate sat at VIN and could only slew down at the
       tail current.
     - high
     - A pass current floor in the error amplifier (a 1/50 replica against
       0.4 uA, mirrored 60 times into a gate pull-down) keeps the pass device
       near 20 uA whenever the amplifier would turn it fully off.
     - ``bypass_handback``
   * - 28
     - ``psrr`` and ``ac_loop`` printed figures from operating points that
       only ngspice's transient fallback had reached, and 0 and 100 pF
       differed by 2 dB at 1 kHz. ``bg_loop`` printed a margin without
       checking that the bandgap was running.
     - medium
     - ``psrr`` measures in a transient from a settled state. ``ac_loop``
       holds its operating point for 10 us and prints only if seven nodes
       stay within 0.1 mV. ``bg_loop`` refuses a point with vref outside 0.9
       to 1.1 V or the kick on, with its own test cases.
     - ``psrr_1k``; ``phase_margin``; ``bandgap_loop_margin`` and the
       ``bg_loop`` unit tests
   * - 29
     - ``load_step`` printed the undershoot whatever VOUT did after the
       step, so a gate stuck at its floor could pass as a dip.
     - medium
     - The undershoot is printed only if VOUT is back within 1.152 to
       1.248 V at the end of the run.
     - ``undershoot``

Findings on the changed design
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - With the amplifier on and the tester holding VOUT at 1.3 V (before
       bypass entry and after exit), the floor settles with its pull node at
       a tenth of the tail, which is exactly the release assist's threshold.
       At 3.3 V and above the assist's sense device sees a larger drain
       voltage than its diode, the assist turns on, and the floor loop's gain
       rises about seven times. The gate oscillated at 8 to 12 MHz with up to
       52 mV peak to peak (ff, 3.6 V, -40 C, blocks alone), and 39.8 mV in
       the ``bypass`` bench at tt, 3.6 V, -40 C.
     - medium
     - The floor holds the assist off through three copies of its pull
       diode in place of one. The bench prints the gate's peak-to-peak swing
       while the tester holds 1.30 V, and the same bench at tt gives under
       0.03 mV.
     - ``bypass_gate_settled``
   * - 31
     - Above the zero of the Miller resistor the loop gain flattens near
       0 dB, and with rppd at wcs it crosses 0 dB three times at ff, 3.6 V,
       -40 C, 5 mA. ``ac_loop`` took the first crossing and would print 128
       to 132 deg where the margin at the last crossing is 67 to 70 deg.
     - low
     - ``ac_loop`` takes the smallest margin over every downward crossing up
       to 1 GHz, and prints the number of crossings and the gain margin. The
       resistor stays at 5 kohm, because the release peak and the undershoot
       need it, and a capacitor across it ends the shelf (finding 44).
     - ``phase_margin``; the corner-crossing record

Findings on the model, controller and drawn core
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The level shifters let go of the test lines at a higher VCORE than
       the detector's falling trip (0.626 against 0.564 V at tt, 27 C). With
       the tester opened in bypass at slow, -40 C, 3.6 V, vcore_ok never
       went low in 10 of 25 mismatch samples, so a controller reset from
       vcore_ok would have kept BYPASS. The model's defaults had the same
       reversed order.
     - high
     - The shifters' cascode gate sits on the detector's cascode bias, so a
       line lets go at the lv input's threshold, 0.13 V or more below the
       falling trip at every corner and temperature. vcore_ok is pulled low
       from the VIN side at any VCORE below the trip. The model's defaults
       and ``ctrl_bench`` use the block figures of tt, 27 C.
     - ``bypass_release_reset`` (30 samples at slow, -40 C, 3.6 V); the
       model records' table of trips and releases; ``controller_bench``
   * - 33
     - EN low for 5 us in bypass, with the tester at 0.9 V through 10 ohm,
       reset the controller and disarmed the macro, and when EN returned
       the regulator drove about 30 mA into the tester.
     - high
     - The detector has no enable and reports VCORE alone, and the macro
       disarms on vcore_ok alone, so bypass stands through an EN pulse and
       the clamp holds the pass gate at VIN.
     - ``bypass_en_pulse``; ``controller_bench``
   * - 34
     - The whole 5.05 mA entered the core through a 2 um Metal3 trunk,
       2.5 mA/um against the kit's 2 mA/um.
     - medium
     - The vin trunk is 5 um of Metal3 with 50 cuts at each via level onto
       the pass row's source band. The project's rule script measures the
       narrowest width and the cut count along the vin and vout paths.
     - ``make rules``; ``signoff run signoff/ldo_core.toml``
   * - 35
     - At 105 C 8 of the 270 runs of the accuracy path found no operating
       point at the first point of the ``.dc`` path, so both 3-sigma rows
       had no figure.
     - high
     - The path is walked as a transient at every temperature. At 105 C it
       first started from a supply ramp; after the detector's rework 89 of
       the 90 hot runs start by Newton from the 105 C hints, and the one
       left starts from ngspice's transient fallback, within 60 uV of the
       ramped start (design note on the dc sweep).
     - ``vout_low_3sigma``, ``vout_high_3sigma``
   * - 36
     - A bypass run with the controller's standard cells at transistor level
       takes about 2000 s, so the bypass benches still play the lines as
       waveforms.
     - medium
     - The stock flow's synthesis of the controller runs in Icarus through
       d_cosim, with bridges at half of VCORE, and the tester follows the
       datasheet's steps. A bypass run with the cells at transistor level
       ran for 8580 s of CPU without finishing, which is kept as a record.
     - ``bypass`` and ``atest`` rows at every corner; the record of the
       controller at transistor level
   * - 37
     - The simulations of ``.ci/run`` take about 16,200 s of CPU, over
       120 minutes on a 2-core machine.
     - medium
     - Operating points from complete hints by temperature, step limits set
       by the waveforms, and a pivot threshold in the start-up bench (design
       note on the start-up bench's matrix order).
     - the CI time record; ``ci_time`` on the pending list while it is
       missed

Findings on the changed detector, shifters and enable logic
-----------------------------------------------------------

The review ran the changed blocks alone and the whole macro on the schematic at every
corner, -40, 27 and 105 C and VIN 1.6 and 3.6 V. It found these held: the static order of
the falling trip (0.448 to 0.666 V) over the release, with a margin of 85 mV at mean - 3 sigma
over 28 mismatch seeds at ff, -40 C, 3.6 V; vcore_ok low below the trip; a line at 0 V read
as low; no lv junction above 1.5 V on VIN ramps of 10 us and 1 ms, with VCORE at 0 or
1.32 V; the detector's start-up in 72 runs; no release of the pass gate when EN returns in
bypass (pulses of 50 ns to 30 us); and a net current from a forced VCORE of under 1 uA.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The order held only on slow ramps. With VCORE stepped from 0.9 V to
       0 in 1 ns, the lines read low 26 to 192 ns after the edge and
       vcore_ok_h fell 451 to 1129 ns after it, and a 1 us fall reversed the
       order at every corner; on the whole macro a release into 240 ohm
       dropped the lines 846 ns before the detector tripped.
     - high
     - Each shifter's load is 0.3 of the detector's unit from a bias leg of
       its own and charges an 8 by 8 um cap_cmim, so a line lets go 1.5 to
       5.3 us after a collapse, at least 2.5 times as late as vcore_ok falls
       at every corner. A dip shorter than the detector's response is
       filtered by both.
     - the model records' collapse columns at every corner and
       temperature; ``bypass_release_reset``
   * - 39
     - The shifters were gated by EN, so an EN pulse in bypass closed the
       divider across the forced VCORE: 39 uA at 0.9 V (tt, 27 C, 3.3 V),
       up to 63 uA at 1.32 V (ss, -40 C, 1.6 V), for pulses of 50 ns to
       30 us.
     - medium
     - The shifters have no EN input. EN still turns the amplifier off and
       clamps the pass gate inside en_logic, and the divider follows
       DIV_OPEN.
     - ``bypass_en_pulse``
   * - 40
     - The release followed VIN and fell to 0.100 V at ff, 105 C, 1.6 V, so
       a low CLAMP line offset to 0.15 V for 500 ns clamped the pass gate
       while regulating.
     - medium
     - A weak 0.15/16 um input under the mirrored load puts the release at
       0.25 to 0.40 V at every corner, independent of VIN. A capacitor on
       the input's drain holds the charge that a 1 ns line edge draws from
       it (9 V on a bare node) below 1.2 V.
     - the model records' release column; ``bypass_stress``

Findings on the CI time
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The error amplifier's off-state keeper is three hv PMOS in series,
       so with EN high its two inner nodes float. A line-step run started
       from the regulating point at 3.3 V with VIN walked down to 1.6 V left
       the inner node at -0.82 V against 1.68 V after a start-up at 1.6 V,
       and read a peak up to 4.95 mV higher (worst 1.2821 against 1.2813 V,
       against 1.32 V).
     - low
     - Open. One device of 0.3 by 90 um was drawn and passed the core's
       sign-off, and on the extracted core it read the same line-step peak
       as the three within 0.1 mV after the same walk, so the history
       effect does not come from these nodes. The whole-regulator sign-off
       with it lost three runs to npn13G2 timestep failures that the three
       devices do not have, so the three stay. The line-step bench keeps
       its start-up at 1.6 V.
     - ``line_step_peak``; ``error_amp_keeper_nodes`` on the pending list
   * - 42
     - The controller's SDC set its period through a Tcl variable, which
       the flow's own parser of the clock period does not read, so ABC was
       given no delay target.
     - low
     - The SDC names the period ``clk_period``, which the flow reads. The
       flow's worst slacks are unchanged (0.334 ns at slow and 0.110 ns
       at fast) and it routes without violations.
     - ``controller_slack_slow``, ``controller_slack_fast``, ``controller_route``
   * - 43
     - The VCORE-release bench starts in bypass at 3.3 V and walks VIN to
       its own value in 10 us. Run at slow, -40 C and 1.6 V with 30
       mismatch samples (outside its rows, which take the samples at
       3.6 V; ``signoff sim`` of ``bypass_release`` on the extracted core,
       2026-12-26), the detector reported VCORE low for some microseconds after
       the walk in samples 3, 24, 27 and 28 while the tester held 1.30 V.
       The arming latch cleared, the lines were ignored and VCORE never
       collapsed after the release, so those runs did not test the stuck
       lines. Sample 2 recovered in 55.0 us against the row's 50 us. The
       same samples did the same with the one-device keeper of finding 41.
     - medium
     - Open. A false report is safe (the macro leaves bypass with VCORE
       held above regulation). In sample 3, its deck rerun by hand with
       the detector's nets saved, the cascode bias fell with VIN from 1.46
       to 0.58 V and recovered only to 0.69 V by 31 us, so the sense
       cascode could not carry the sensing current, sense rose to 0.93 V
       and vcore_ok_h was low from 17.2 to 24.8 us. The hysteresis node
       ``extra`` floated to -1.78 V during the walk. No fix is made yet, and the slow
       recovery of sample 2 is not yet explained.
     - ``bypass_release_low_supply`` on the pending list

Findings on the extracted loop
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - With 10 to 50 pF on VCORE the extracted core's loop gain peaked
       through 0 dB again near 40 MHz: 37.8 deg at 20 pF (slow, -40 C,
       3.6 V, 5 mA).
     - high
     - A 2 pF cap_cmim across the Miller resistor.
     - ``phase_margin_mid_cload``, ``core_phase_margin_mid_cload``

Findings on the datasheet
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The datasheet omitted that the model's defaults hold at tt, 27 C
       alone, when the test mode arms after power-up, and when ATEST
       settles.
     - medium
     - Stated in the model section, the tester's steps and the ATEST row.
     - ``powerup``, ``atest``
