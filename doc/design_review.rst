Design review
=============

This is the project's table of the findings from the design review of the first release. The review was done before any design work, by reading and hand calculation. It covered ordinary operation, limits and mode changes, and budgets. No limit was changed. Each row gives the case that fails, how serious it is, what the design does about it, and the test or run that shows that the fix holds.

In this release the lookup tables and the sizer are built, and the whole OTA is sized, drawn as an xschem schematic, checked at its operating point in ngspice and laid out in Magic. The block and its input pair (ABBA over BAAB with dummies, in a p+ guard ring) pass sign-off ``drc``, ``lvs`` and ``pex``, and the guard-ring check catches the planted fault ``guard_ring_removed``. The four benches (``ac``, ``cmstep``, ``noise`` and ``offset``) measure every row of the specification on the extracted block, and ``signoff run signoff/rx_icmfb.toml`` passes. The figures below come from that run unless a row names another. The prediction check runs in ``make``, and the planted faults ``tail_halved`` (twice, on ``ugb`` and ``cm_settle``) and ``gds_dropped`` are caught in sign-off. A row whose test is not yet built says so, and the parts that its test needs stay on the pending list in ``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - If ``cmstep`` starts with the nodes at vcm + vstep and C_SNS has just been reset at vcm, the whole error is stored on C_SNS. ``inn`` then sits at vcm, the common mode never moves, and ``settle_ns`` reads 0 even with ``ibias`` open.
     - serious
     - C_SNS is reset with the nodes at vcm, and the step is injected at t0. ``settle_ns`` is printed only when the final common mode lies within a fixed band of vcm. The reset is now made from vcm by switches (second review, case 11), and the band is 15 mV (case 14).
     - Covered by the ``cmstep`` bench, which prints ``settle_ns`` only when both final values lie within 15 mV of vcm, by a test in ``tests/benches.test`` that runs ``cmstep`` with ``ibias`` open and gets no value, and by the ``cm_settle`` row in sign-off, met at 16.1 ns at worst (``ss_hot``) since ``vbpc`` is bypassed (17.7 ns before).
   * - 2
     - A reset with the loop open and both inputs at vcm puts the output at its balance point plus the gain times the offset. With a balance point near 1.0 V and 3.3 mV of offset (1σ), most dies rail, and a die railed low can't correct a positive drift.
     - serious
     - ``out`` is held at vcm by its own switch while ``inn`` is reset, so the open loop can't rail. This replaced the unity-gain reset (second review, case 11).
     - Covered by three mismatch samples of ``cmstep`` in ``tests/benches.test``, which each print a value.
   * - 3
     - Tables with one temperature a process overstate gm at ss_hot. Sized from 27 °C data, the pair loses 12 to 15 % of gm at 85 °C, and settling takes 20.4 to 21 ns against the 20 ns row.
     - serious
     - The tables are keyed by the sign-off corners (process and temperature), with one model load a process, and the sizer designs gm at ss_hot from the 85 °C table.
     - The lookup-table tests load a table for each of the five corners and check that the hot and cold tables of one process differ (``tests/lut.test``). The sizer designs at ``ss_hot`` and then judges every corner. The ``ac`` bench measures the extracted block at every corner, and its worst UGB (84.7 MHz) is at ``ss_hot``. Covered later by the prediction check at ss_hot, not yet built.
   * - 4
     - An offset budget of 3.3 mV (1σ) for mismatch alone gives 9.9 mV at 3σ before the 1.3 to 2.1 mV of systematic offset. A sigma taken from 40 samples can also read 18 % high, so most seed sets fail the ±10 mV row.
     - serious
     - The budget is 2.2 mV (1σ) for mismatch and 1 mV systematic. Sigma comes from the kit's mismatch models through the tables. The pair has a W·L of 120 µm² or more, and the mirror and folding sources run at gm/ID near 5.
     - The sizer checks the systematic offset against 1 mV at every corner. The pair is 56 µm² instead of 120 µm², because the larger pair loads ``inn`` with 0.49 pF and the settling row then needs more supply current than the row allows. ``doc/studies/pair_mismatch.tcl`` gives this pair 1.61 mV (1σ) from the kit's mismatch models. The sizer now takes sigma from the mismatch columns of the tables and budgets 2.2 mV (1σ): the pair's share is 1.49 mV, and with the folding sources at L = 2 µm the total is 2.12 mV at tt. In sign-off the ``offset`` row (40 samples, tt) is met at 8.35 mV, mean and three sigma (6.53 mV before the bypass devices were added, which changed the order in which sign-off draws its samples). A second seed, ``tclsh ilot.tcl bench build/rx_icmfb -corners {tt ss ff} -mc 40 -seed 11``, gave a mean of −0.49 mV and a sigma of 1.97 mV (5.42 mV at mean and three sigma), recorded as a score.
   * - 5
     - The ABBA over BAAB array needs four fingers a device. A 15-finger device drawn as 16 fingers is 6.7 % too wide and fails LVS.
     - serious
     - The sizer rounds the pair to a multiple of four fingers and matched pairs to an even count. The generator draws exactly the fingers in the sizing file and never rounds again.
     - For the pair, a tcltest test of the reader that must reject a finger count that is not a multiple of four, the placement test of the common-centroid array, and ``lvs`` of the pair in sign-off. The sizer's checks of the finger counts are tested just inside and just past (``tests/ota.test``, rules ``pair_fingers`` and ``fold_fingers``).
   * - 6
     - The NMOS-to-PMOS transfer device of the bias sees 1.8 V at ss and 2.6 V at ff. Uncascoded, it moves the folding current by about 13 %. Sized at ss, the block draws 266 µA at ff. Sized at ff, the folding current at ss falls below the tail and a cascode turns off while the pair slews.
     - serious
     - The transfer device is cascoded. The sizer checks the folding-to-tail ratio at ss and ff, and the supply current at ff_hot.
     - The transfer device ``mtr`` is cascoded by ``mtrc``, and the PMOS diode's own cascode ``mpdc`` holds it at the folding sources' drain voltage. The sizer checks the ratio at ``ss_hot``, ``ss_cold``, ``ff_hot`` and ``ff_cold`` (1.057 to 1.078 in ``make sizing``) and predicts the supply current at every corner (231.2 to 232.4 µA). The rule is tested just inside and just past (``tests/ota.test``, rule ``folding``). The ``supply_current`` row is met at every corner, 232.0 µA at worst (``ff_cold``).
   * - 7
     - The planted gds fault either crashes the sizer (Inf times 0 is a domain error in Tcl), which catches nothing, or, with only one gds dropped, moves the gain by 5.4 dB, which a factor-of-2 tolerance lets through.
     - serious
     - A prediction is finite or is reported as failed. The tolerances are 3 dB on gain, 20 % on gm and 25 % on UGB, and the patch names the term it drops. The UGB is now held within 7 % to a prediction without wiring, because the check simulates the schematic (see the README's prediction check).
     - The sizer computes the gain from conductances, so a zero gds leaves it finite, and with every gds at zero it records an infinite gain without a Tcl error (``tests/report.test``). The ``gds_dropped`` fault drops the output PMOS cascode's gds, which raises the predicted gain by 8.7 dB at tt and 10.7 dB at ss_hot, and sign-off catches it through the prediction check. ``tests/report.test`` holds each tolerance just inside and just past and fails a missing, an infinite and a not-a-number prediction.
   * - 8
     - An estimate that counts only the folding-node pole overstates the phase margin. The mirror doublet costs about 8° and the cascode source nodes 2.5°, which leaves about 63° before extraction. A 1.2 µm PMOS cascode drops it to about 56°.
     - serious
     - The PMOS cascodes are 0.8 µm long or less, the mirror runs at gm/ID near 5, and the folding-node wiring is kept short. The sizer prints each phase term.
     - The sizer checks the PMOS cascode length and prints the phase of each node. With the wiring that ``signoff extract`` finds in the block's layout (82 to 83 fF on each folding node), it predicts 63.7° to 66.0° over the corners. The ``phase_margin`` row after extraction is met at every corner, 65.1° at worst (``ss_cold``).
   * - 9
     - When the gm of the folding sources is close to that of the pair, the input noise at ss_hot is about 10.5 nV/√Hz against the 10 nV/√Hz stretch row.
     - minor
     - The folding sources and the mirror run at gm/ID near 5, which gives about 9.2 nV/√Hz.
     - The sizer keeps the folding sources and the mirror between gm/ID 3.5 and 7. At L = 2 µm the folding sources run at gm/ID 4.4 at ``ss_hot``. The ``input_noise`` stretch row is missed at the hot corners (10.86 nV/√Hz at ``ss_hot``, 8.30 at ``ff_cold``). The sizer's white-noise estimate from the 8kT/3gm terms of the pair, folding sources and mirror is 7.20 nV/√Hz at tt, against 9.12 simulated, and ``tests/bench.test`` holds the two within a factor of two.
   * - 10
     - In the sensor, reading ΔVBE through the resistor adds about 0.31 °C per mV of core OTA offset after the one-point trim. The core current also spreads 2:1, which crowds the 10 µA supply row.
     - minor
     - ΔVBE is taken at the two emitters, the VBE branch runs at half the core current, and the resistor is sized for 1 µA at ss and 0 °C.
     - Covered later by the sensor's stretch rows and by ΔVBE at 27 °C compared with kT/q·ln 8 = 53.8 mV, not yet built.

The review also recomputed these budgets, and all of them close. The feedback factor is 0.42, and slewing adds about 0.6 ns for the 0.15 V step. With the tail halved, the UGB is near 63 MHz at ss_hot, so that fault fails its row. The NMOS pair's tail has about 0.54 V at ss_cold and stays saturated. CI needs about 100 model loads, some 10 minutes of simulation on two cores.

Second review
-------------

The second review of the design review of the first release took up the reset of C_SNS after the input pair was drawn, with a behavioural OTA (0.76 mS, output current limited to ±100 µA, 50 dB). Case 1 was filed first, from the plan. Cases 11 to 15 came from the scheme that replaced it, worked through small behavioural decks. The failing cases below are entered as that review gives them, and the figures in the last column come from the project's own runs.

Two covering runs exist now, the study decks ``ngspice -b doc/studies/reset_residual.sp`` and ``ngspice -b doc/studies/repeated_reads.sp``, and their set-up and results are in the studies "Reset of C_SNS from vcm" and "Repeated reads of one channel". The ``cmstep`` bench, ``tests/benches.test`` and the ``tail_halved`` faults now exist, and their results are given below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - After a read phase that corrected a full 0.15 V error, ``out`` sits 0.31 V from vcm. When the reset ties ``out`` to ``inn``, charge sharing over 3.15 pF leaves both about 0.20 V off, and the 5 ns left in the 25 ns read phase is far too short to settle this. The error that remains on C_SNS moves the regulated common mode away from vcm. ``cmstep`` starts from a finished reset, so it can't see this. With a behavioural OTA (0.76 mS, ±100 µA), 80 mV remains after 5 ns, and the residual falls under 0.75 mV only after 24.2 ns, because the last part settles at C/gm of about 4 ns.
     - serious
     - The reset is scheduled outside the read phase, with at least 25 ns of closed switch plus the non-overlap. That leaves 0.62 mV on C_SNS from the full 0.31 V start. The timing of the first release has no such slot, so the design must create one.
     - Superseded by case 11, which resets C_SNS from vcm inside the 5 ns slot, so no longer slot is needed. The figures of this row came from the first version of the study deck (C_in of 0.15 pF, a 100 Ω switch and ideal sources on the nodes). The reworked deck keeps the unity-gain reset for comparison, starting from the state that the read leaves with C_in of 0.13 pF and 500 Ω switches, and leaves 92.5 mV on C_SNS after 5 ns.
   * - 11
     - A read that corrected a full vstep leaves ``out`` about 0.3 V from vcm. A unity-gain reset then drives both C_CM, both C_SNS and C_in, and settles with τ = C/gm of about 4 ns once the error falls under I_tail/gm. After the 5 ns slot about 0.1 V stays on C_SNS, and the next common mode starts as far off. Read phases follow every 25 ns, and ``cmstep`` started from a finished reset, so no row saw it.
     - serious
     - C_SNS is reset from vcm by switches. When the read ends the read switches open, so C_CM leaves ``out``, and ``inn``, ``out`` and both ADC input nodes of the channel are tied to vcm for 4 ns, with 0.5 ns of non-overlap on each side. C_SNS then stores no offset, so the common mode rests at vcm plus about 1.13 times the OTA's input error, which the ``offset`` row bounds.
     - The study deck (exists). With 500 Ω switches the reset from vcm leaves 94 µV on C_SNS, 26 µV on the nodes and −35 µV on ``inn``, which a hand calculation of the two coupled R·C modes puts at 99, 28 and −36 µV. A unity-gain reset in the same 4 ns leaves 107 mV on C_SNS. Read B, which follows a 20 ns read of A and the reset slot, settles in 16.7 ns. The ``cmstep`` bench judges a read that follows a 20 ns read and the reset slot; on the extracted block that read settles in 16.1 ns at ``ss_hot`` with ``vbpc`` bypassed (17.7 ns before), the longer of the two reads.
   * - 12
     - Opening the read switch before ``out`` is tied to vcm leaves each channel's C_CM floating from one read to the next, so it keeps the charge of every read. With +vstep at every read, ``out`` walks away from vcm by about vstep a read, and a 3 mV offset alone walks it by a few millivolts a read.
     - serious
     - Each channel's C_CM is emptied in its phase S_i, both plates at vcm, as the ADC resets C_INT and C_DMY. Every read starts with ``out`` at vcm and an empty C_CM.
     - The repeated-read deck (exists). Over ten reads at 25 ns without the S_i reset, ``out`` ends the first five reads at 1.502, 1.353, 1.206, 1.059 and 0.913 V and the tenth at 0.189 V, and the 3 mV offset walks it up by 3.51 to 3.72 mV a read. With the S_i reset it holds between 1.502 and 1.504 V, and at 1.657 V with the offset. The deck also shows that an S_i reset inside the 4 ns reset slot leaves 11.8 mV on C_SNS, so a channel's S_i reset must not overlap the reset of its C_SNS. The ``cmstep`` bench starts each channel's C_CM empty, as its S_i reset leaves it.
   * - 13
     - A read cut off by the reset at 20 ns is judged against its own value at 20 ns, so ``settle_ns`` can't exceed 20 ns. The review found that a tail-halved OTA (0.44 mS) read 19.3 ns while it needs 31.8 ns to settle to 0.5 %, and that it ended only 6.3 mV off at 20 ns, inside the 10 mV check.
     - serious
     - Each judged read is held for 200 ns and judged against its value at the end. One read starts from the reset state, the other follows a 20 ns read and the reset slot.
     - The ``cmstep`` bench judges each read held for 200 ns. In ``tests/benches.test`` a behavioural OTA of 0.44 mS limited to 50 µA gives a ``settle_ns`` within 10 % of its own long single read (29.1 ns), not the 19 to 20 ns of a read cut off at 20 ns. The ``tail_halved`` faults fail ``ugb`` (44.4 MHz at ``ss_hot``) and ``cm_settle`` (39.2 ns at ``ss_hot``) in sign-off. ``cmstep`` on that copy in the project's own tests is not written; sign-off's fault run is the only place it runs.
   * - 14
     - The final common mode is vcm plus about 1.13 times the OTA's input error, which is its offset plus the static error of 50 dB of gain. A 10 mV final-value check therefore fails a die whose offset still meets the ``offset`` row.
     - minor
     - The check is 15 mV, still ten times under the 150 mV of a dead loop.
     - The 15 mV check in ``cmstep``, which ``tests/benches.test`` holds just inside (12.5 mV of offset) and just past (13 mV), and three mismatch samples of ``cmstep`` in the same file, each with a value. The study deck shows the factor: read B ends 1.716 mV from vcm with a 2 mV offset, against 1.13 × 1.515 mV = 1.711 mV by hand.
   * - 15
     - A ``reset_residual_mv`` row read through an ideal 500 Ω switch gives a few tens of microvolts whatever the OTA does, so it can't fail on the OTA. The charge that real switches inject is not modelled.
     - minor
     - No such row. The residual is shown once in the study deck, and the injected charge is the ADC's budget (under about 1.2 fC into ``inn``, which moves it by 1 mV).
     - The study deck (exists), where the reset network holds no part of the OTA and the residual only scales with the few millivolts that the read leaves. The ``cmstep`` bench carries no residual row.

Third review
------------

The third review took up the sensor, the sizer's search, the second chip, the shared tables and the views before their design work. The rows below are those whose parts are built. The other cases of that review (16, 17 and 20) come with the sensor, and its parts stay on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 16
     - A one-stage PMOS-input core OTA drives the PMOS mirror gate, which must sit at vdd − VSG (2.18 V at tt, 2.60 V at ff, 70 °C), while its output can't rise above its tail node (1.7 to 1.95 V). The loop does not regulate: 5.6 µA instead of 1.5 µA at tt, 15.3 µA and 53 µA of supply at ff, 70 °C.
     - serious
     - The OTA drives an NMOS device (``mnd``) that sinks the current of a PMOS diode, and the diode sets the mirror gate. The sizer checks the OTA's output range against the driver's gate voltage at every corner and at 0, 27 and 70 °C. The OTA's tail runs at half the core current.
     - The sizer's output-range table (least room 0.53 V, at ff, 70 °C, in the ``make`` run of the change that sized the sensor). The prediction check holds the core current at tt, 27 °C, to 1.501 µA predicted against 1.503 µA simulated. In sign-off the ``startup`` row is met on the schematic at every corner (1.18 to 2.05 µA) and the supply stretch row at 7.03 µA at worst (ff).
   * - 17
     - In the kit's models ΔVBE is 57.1 mV at 27 °C (the ideal law gives 53.8) and extrapolates to zero near 14 K. α chosen to make VBE + α·ΔVBE flat leaves −1.4 to +1.9 °C at tt after the trim, and a prediction from kT/q·ln 8 misses the 5 % check on a correct design.
     - serious
     - ΔVBE is predicted as VBE(I) − VBE(I/8) from the PNP table. α and A are fitted together at tt over 0 to 70 °C for the least error, with A set so that the reading is exact at the trim temperature before any trim, because the trim's term in ΔVBE otherwise trades α against A.
     - The sizer prints 57.15 mV against 53.78 mV from the ideal law, and zero near 13.9 K. The fit gives α = 9.325 and A = 713.9 K with 0.065 °C at most at tt. The prediction check holds ΔVBE at 27 °C to 57.15 mV against 57.15 mV on the schematic. In sign-off the ``trim_error`` stretch row is met at 0.065 °C at worst (ss). ``tests/tsense.test`` recovers a straight law's α and A within 0.1 % (``tsense-1.1``) and recomputes the sweep bench's trimmed error at 0 °C by hand from the runs of all three corners, where a trim of the wrong sign moves ss and ff by more than 0.5 °C (``tsense-2.3``).
   * - 18
     - ``check model`` compared gain and UGB, which are fitted, and the phase margin, which the second pole is placed to match, so all three agree by construction. ``cmstep`` moves only 1.7 to 3.4 % when the output current limit is halved, doubled or removed, inside its 10 % band. The swing limits are never reached, and a supply current 1000 times off is never compared.
     - serious
     - Each content of the model gets its own bench: supply current at the operating point (5 %), slew rate from a large step (10 %), swing limits from a DC sweep (50 mV), besides gain (1 dB), UGB (5 %) and ``cmstep`` (10 %).
     - ``tclsh ilot.tcl check model`` runs each of these benches on the extracted netlist and on the model at every corner in every ``make``, and ``tests/model.test`` holds each tolerance just inside and just past. The output current limits are fitted from a 1 V step (30 to 70 %), while the check reads a 0.6 V step (10 to 90 %), so the slew rate is not compared with its own fit. On the first blocks the model failed its slew rate (up to −17 %) and its ``cmstep`` settling (18 to 21 % fast). The slew rate came right once each edge's limit was fitted from the extracted block's slewing, which runs at about 1.2 times the DC short-circuit current. The settling came right once ``vbpc`` was bypassed, because the block's slow tail came from that bias line. In the ``make check-model`` run of this release every content passes at every corner of both blocks, the worst being the read settling (−8.83 % on ``rx_icmfb``, −7.70 % on ``lrx_icmfb``). The planted fault ``model_slew_halved`` in the model writer is a ``[[fault]]`` of both sign-off configurations, whose ``check model`` must fail on both slew rows.
   * - 19
     - Tables keyed only by process and temperature are written by every chip's ``lut build``. A chip with 5 µm fingers overwrites the 4 µm table of the same process and temperature, the last writer wins, the other chip's ``size`` is refused, and CI's rebuild-and-compare fails. The same happens for another length grid.
     - serious
     - Tables are keyed by device, finger width, process and temperature (``luts/nfet_g5v0d10v5/w4/ss_85.lut``), and the header repeats the key. One table set is built from the union of every specification's lengths, temperatures and finger widths, and a header that disagrees with its path is refused.
     - ``tests/lut.test`` builds the plan of two specifications of 4 and 5 µm fingers and different length grids, in which no table path is written twice and each width holds its own union of lengths (``lut-8.3`` and ``lut-8.4``), writes every planned table with a stand-in simulator (``lut-8.6``), and refuses a table filed under another width, process or temperature than its header names (``lut-2.8b`` and ``lut-2.8c``). ``tests/ota.test`` loads both widths for the sizer from one set without touching either (``ota-10.1``) and refuses a finger width or temperature that no table holds, naming the ``lut build`` to run (``ota-10.2`` and ``ota-10.3``). CI rebuilds the committed set and compares it with ``make check-luts``.
   * - 20
     - ngspice does not scale the kit's ``res_xhigh_po`` body by its card's tc1 and tc2: 38.17 kΩ at 0 °C and 38.16 kΩ at 70 °C against 40.4 and 34.0 kΩ from the card. Supply current at ff, 70 °C reads 9.5 µA in simulation and about 10.6 µA with the card's coefficients.
     - minor
     - The sizer budgets the supply current with the card's coefficients applied by hand, and prints it beside the simulated one. The readout depends on R through the current of the VBE branch, so the error rows, like the supply row, are judged on ngspice's flat resistor and leave out the card's tc1 and tc2.
     - The sizer's supply table: at tt the card gives 40.47 kΩ at 0 °C and 34.06 kΩ at 70 °C for the drawn 38.07 kΩ, and at ff, 70 °C the supply current reads 7.14 µA as ngspice simulates it and 7.95 µA with the card's coefficients. ``tests/tsense.test`` compares the card's value at 0 and 70 °C with a hand calculation (``tsense-3.2``), close enough to catch a swapped tc1 or a doubled tc2.
   * - 21
     - The sensor needs MOS tables at 70 °C and a PNP table, which the OTA's five corners don't give, so ``size tsense`` would stop on a missing table in every CI run.
     - minor
     - ``make luts`` builds the union of every specification's processes and temperatures, and the PNP table.
     - ``make luts`` and ``make check-luts`` build the union of every specification in ``specs/``, so the second chip's 70 °C corners gave the committed set its ``ss_70`` and ``ff_70`` tables, from which ``lrx_icmfb`` is sized and which CI rebuilds and compares. ``tests/lut.test`` plans a 70 °C specification next to the receive chip's (``lut-8.3``), and the sizer and the reader refuse a specification at 60 °C, which no table holds, naming the ``lut build`` to run (``ota-10.2`` and ``lut-8.7``). The PNP tables of tt, ss and ff (0 to 70 °C by 5 °C) and the MOS tables at 0, 27 and 70 °C of the sensor's processes are built by the same ``make luts`` from ``specs/probe_tsense.tcl``, and every table that the OTAs were signed off from stayed byte for byte the same. ``tests/pnp.test`` holds the PNP table to a direct ngspice operating point.
   * - 22
     - A second chip's block signed off at five corners and 40 samples adds sign-off time, and the first budget (25 minutes for one OTA) would have put CI over 60 minutes.
     - minor
     - The budget rests on measured times and gives the second chip 12 minutes. No corner, sample or fault is dropped.
     - The CI job's wall time on two cores with both blocks signed off whole, every corner, sample and fault kept: 36.5 minutes in the clean-clone run of ``a88d898`` (14.0 minutes at ``4485c86``, before the second chip). The second chip's sign-off took 22 of them, 13 in its four faults, most of it in ``cmstep`` runs held for 400 ns. The hold is now five settling allowances or 200 ns, whichever is longer, which halves those runs.
   * - 24
     - The sizer's settling estimate is 17 % pessimistic (19.17 ns predicted at fs_hot, 16.36 ns extracted on ``rx_icmfb``) while its UGB reads 3 to 6 % high. Once the UGB is right, the settling row asks for about 19 % more gm, a tail near 113 µA and about 261 µA at ff_hot on ``rx_icmfb``, over the 250 µA row, and the tail axis is empty.
     - serious
     - The sizer draws its own tail axis from the least current that the settling and UGB rows need up to what the supply row allows at the floor. When the least current already draws more than that, the axis is empty and the sizer says so, naming the tail that the rows need and the tail that the supply row allows. The sizer's loop model counts the pair's gate overlaps and the current that the folding node keeps, and the read's settling follows two poles placed at the read loop's crossover and phase margin, so the UGB now reads within 1 % and the settling within 4 % of the schematic's benches. Each row's guard is the largest error measured on it (UGB 1.5 %, phase margin 2 %, settling 4 %).
     - ``tests/ota.test`` checks the empty-axis note against a hand count (``ota-9.10``), and ``tests/cli.test`` sizes a specification whose supply row leaves no tail and must be refused with that note (``cli-3.4``). The prediction check holds the settling to the ``cmstep`` bench on the schematic within 10 % and the UGB to the extracted layout's ``ac`` run at the design corner within 3 %: in the sign-off build of the change that corrected the loop model, 13.16 against 13.48 ns and 15.64 against 15.77 ns on ``rx_icmfb``, and 84.2 against 84.52 MHz (+0.4 %) and 37.63 against 37.4 MHz (−0.6 %) after extraction.
   * - 26
     - A least-margin pick with one margin for every row spends the offset row's margin below its sampling error: with 5 % predicted margin on the 3σ offset of 40 samples, 28 % of seed sets fail the row. A pair at 0.5 µm rather than 0.8 µm keeps gm and UGB and raises the pair's σ by 26 %.
     - serious
     - Each row's margin is taken against its limit less its own guard. The offset row is predicted as the worst systematic offset plus three times the sigma at the offset corner, raised by 18 % for the spread of a sigma from 40 samples. Each predicted row's guard is the prediction check's measured error on it, and the specification's design margin is a floor over those.
     - ``tests/ota.test`` holds the offset row's value to a hand calculation just inside and just past its limit (``ota-8.offset``), and picks between two candidates whose least row is the offset row, in both orders (``ota-9.5``).
   * - 27
     - A slewing bound of the tail current at the low end rejects a correct block whose tail node takes part of the current (about 0.9 times the tail), and a bound of twice the tail at the high end lets a factor of 2 through.
     - minor
     - The fit is refused only outside half to twice the tail current of that corner's operating point, and the check's 10 % comparison with the extracted slewing holds it.
     - The planted fault ``model_slew_halved``, whose ``check model`` must fail on both slew rows, and ``tests/model.test`` (``model-5.5`` fits a block slewing at 1.35 times its tail, ``model-5.6`` and ``model-5.6b`` keep 0.501 and 1.999 and refuse 0.499 and 2.001 on each edge, naming the edge and corner).
   * - 25
     - Scaled to seven corners the 40-minute CI job takes about 53 minutes on two cores, before the wiring loop's passes and the sensor's extracted sign-off with eighteen DEM states, and the earlier budget gave 12 minutes to what measured 26.
     - serious
     - The job is measured on two cores with every corner, sample and fault kept. Each extracted run of the model's benches is made once a corner and netlist and shared by ``emit`` and ``check`` (cached under the SHA-256 of its deck, its ``.spiceinit``, the netlist and whether it was seeded). The fit bench's extracted runs start from ``.nodeset`` values of the schematic's operating point, which took a run of ``lrx_icmfb`` at tt from 50 s to 16 s with the same figures. A planted fault that patches the sizer starts its wiring loop from the unpatched build's wiring file, so it settles in one pass.
     - The CI job on a clean clone pinned to two cores: 37.9 minutes at seven corners before the seeding and the corrected loop model (``faf48a1``: tests 6.6, tables 1.2, build and sign-off 30.0, of which the models 11.3), and 33.2 minutes after them (``fe9f2b7``: tests 7.6, tables 1.3, build and sign-off 24.3, of which the models 7.8).
   * - 30
     - The LEF views gave no pin a use or direction, so place and route took ``vdd`` and ``vss`` for signal pins.
     - minor
     - Each port's label carries its direction and use.
     - ``tests/lef.test`` reads both committed views.
   * - 31
     - Datasheets loaded the model at tt only, called the readout independent of R, gave ``ibias`` no tolerance and put ``cload`` on ``cmstep``.
     - minor
     - Writers state the process card, R's effect, the reference's needs and each load.
     - ``datasheet-7.5`` and ``5.1b``.
