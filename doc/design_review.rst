=======================
gonpeak design review
=======================

1 Plan review
=============

The plan was reviewed before any design work by reviewers who had only the specification and
the plan. Each finding below was worked as a concrete case, and the plan was fixed as stated.
No limit of the specification was changed. The last column names the test or run that covers
the finding, or says plainly that nothing covers it yet. Runs named here are ``signoff run
signoff/gonpeak.toml`` (CI), ``make oppoint`` (the operating-point tables in doc/oppoint.txt)
and the pytest suite under tests/.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A follower carrying the stage current loads each port to about 14 ohm, so Sdd21 is near
       -8 dB.
     - blocker
     - Each stage's own load carries its current (PMOS source in stage 1, rppd in stage 2). The
       active inductor is AC-coupled through cap_cmim and has a small bias of its own.
     - sparams at every corner; ``make oppoint`` lists stage and follower currents.
   * - R2
     - A stage-1 gate at the inductor's port voltage needs a 1.2 mm device, and pad plus Cgs
       alone gives Sdd11 of -3.9 dB.
     - blocker
     - The stage-1 gate is self-biased through Rf at about 0.6 V, and the input shunt
       capacitance is budgeted at 0.66 pF.
     - sparams ``sdd11_max_db`` at every corner; input capacitance in ``make oppoint``.
   * - R3
     - The active-inductor stack needs about 1.20 V at slow_cold and 1.08 V, so the tune PMOS
       falls into triode and Q collapses.
     - blocker
     - The gyrator runs in weak inversion behind its coupling capacitor, and every stack must
       keep 100 mV at slow_cold, 1.08 V. The DAC replica runs at the tune source's VSD.
     - ``make oppoint`` at all five corners and typ at 1.08 V. The tune PMOS is saturated in
       the common-gate cell, and the DAC replica sits at its VSD. Margins still short of the
       table stand in signoff/pending (row headroom).
   * - R4
     - The buffer's gate bias would exceed vdd at slow_cold with its output at 0.45 V.
     - major
     - The output sits near 0.3 V, the mixer AC-couples it, and vbg stays at most
       vdd - 0.15 V.
     - ``make oppoint`` buffer row; the RF benches load the buffer with the mixer pair built
       from cap_cmim, rppd and sg13_lv NMOS.
   * - R5
     - A noise figure taken from one of two ports, or with the source at the corner's
       temperature, reads 1 to 3 dB wrong.
     - major
     - One source through a noiseless balun into two 50 ohm resistors at 290 K, noiseless
       output loads.
     - tests/test_measure_noise.py (a matched pad at 85 C fed from 290 K, also run in
       ngspice); sparams ``nf_db`` at every corner. The single-ended drive has no test yet.
   * - R6
     - A clock running in power-down draws about 2.2 uA in the logic, which d_cosim does not
       show.
     - blocker
     - Only a kit AND cell gated by en sees clk. It and the synchroniser are kit transistor
       netlists in the power-down bench.
     - pdown at fast_hot with clk running, the sequencer as the routed netlist of make flow
       in kit cells (benches/gonpeak_sequencer.sp).
   * - R7
     - A start-up time taken from the start of a 1 us supply ramp can never meet 100 ns, and
       one taken from its end goes negative.
     - major
     - start_ns is the worse of the times from bias_en at 50 % and from the end of the ramp,
       never below zero. A core stuck at zero current fails the run.
     - startup at every corner; the planted fault startup_removed, whose run must fail.
   * - R8
     - adc_bridge defaults pass X on each clock edge, so the sequencer counts twice per period.
     - major
     - Every adc_bridge has in_low equal to in_high at half the supply and 10 ps delays.
     - wake fails unless bias_en to core_en is 4 periods and core_en to ready is 6;
       tests/test_wake_post.py checks that a wrong spacing fails.
   * - R9
     - A lossless or slowly growing tank, or a common-mode mode, passes the kick.
     - major
     - Trapezoidal integration, which adds no damping of its own at any step, with steps of
       8 ps over 20 ns, windows 0 to 2 ns and 18 to 20 ns, and both the differential and
       common-mode readouts. The plan's 2 ps step cost 70 s a kick on the extracted macro;
       at 8 ps the ratios move by less than 1 % (``make kick-step``, doc/kick_step.txt,
       codes 0 and 15 at every corner).
     - tests/test_measure_kick.py (a lossless LC near 1, a Q = 20 tank below 0.1);
       tests/test_kick_step.py, which kicks ideal tanks in ngspice with the bench's pulse,
       method and step (lossless at 5 to 18 GHz within 3 % of 1, growing above 1.2, Q = 20
       below 0.1, Q = 400 at 2 GHz within 5 % of its decay); stability at every corner. The
       100 ps pulse carries no energy at 10 and 20 GHz, so a lossless tank there reads 0.06
       even at 2 ps; Rollett K to 20 GHz covers those frequencies.
   * - R10
     - With currents from two sources the cross pair's cancellation ratio grows with code and
       corner until the tank over-cancels.
     - major
     - Every current of the active inductor is a ratio of the tune current, and the
       cancellation ratio stays at or below 0.8 at codes 0 and 15, fast_cold and slow_cold,
       with 3 sigma mismatch on the cross pair.
     - ``make oppoint`` prints the ratio at codes 0, 8 and 15 at all five corners and typ at
       1.08 V, and with 3 sigma offsets on the cross pair at codes 0 and 15, fast_cold and
       slow_cold; stability at every corner; ``make kick-montecarlo`` runs the kick at codes
       0 and 15 over 100 mismatch samples (doc/kick_montecarlo.txt).
   * - R11
     - Inputs DC-coupled behind a board capacitor, and a slow vtune, make wake-up about
       1.17 us.
     - major
     - The inputs are AC-coupled on chip, and every coupling and vtune time constant is at
       most 20 ns.
     - wake at every corner with the specification's ports and pads and no board capacitor.
   * - R12
     - CI was undercounted at 30 minutes.
     - minor
     - wake is 0.65 us long, every ngspice run has one thread, the kicks run at 8 ps steps in
       decks side by side, and the model bench runs its thirteen decks side by side. Those
       decks run at nice 19 and the macro's run takes twice as many signoff jobs as cores, so
       the five wake transients, the longest single runs, start at once and keep a core.
     - The time of the CI run, recorded in the README, with lna_core and the output buffer
       extracted.
   * - R13
     - A code picked at each corner's own supply and temperature hides a tilt that drifts with
       temperature.
     - major
     - sparams picks the code at the corner's process and passives but at 1.2 V and 27 C, and
       measures with that code at the corner.
     - sparams at slow_cold, slow_hot, fast_cold and fast_hot.

2 Second plan review
====================

A second reading of the plan against the specification found four more cases. Each is listed
with what was run to show it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Every RF bench loads the buffer with 50 ohm per side, which lowers its input capacitance
       on stage 2 against the mixer alone and damps the kick, so ripple in use can exceed what
       the tester measured.
     - major
     - The code is picked with the 50 ohm ports. Gain and ripple are repeated into the mixer
       alone, and the kick runs with both loads, and the worse value is returned.
     - sparams (``ripple_ports_db`` and ``ripple_mixer_db`` are printed beside the returned
       figures) and stability at every corner.
   * - S2
     - If vdd rises with en high, the synchroniser can power up in any state, so core_en and
       ready can rise before the bias.
     - major
     - The ports table requires en to stay low until vdd is in range, so every wake-up starts
       from the asynchronous reset.
     - README port table. The supply-ramp run of startup keeps en high on bias_gen alone.
   * - S3
     - A bias that stays at zero current on the supply ramp settles at once and passes the
       start-up row.
     - major
     - startup fails unless every run ends within 5 % of the others and above 10 uA. A third
       run holds the core at zero current with supply and enable steady, then releases it.
     - startup at every corner; the planted fault startup_removed.
   * - S4
     - An rppd pull-up on the tune source keeps drawing milliamps in power-down.
     - major
     - The tune source is a PMOS on vtune alone, with no resistor beside it.
     - pdown at every corner (``idd_ua`` at fast_hot, 1.32 V, 85 C).

3 Review of the revision after the first build
==============================================

The revised plan was reviewed by one reader who had only the specification and the plan. Its
findings R14 to R18 were fixed in the plan before any resizing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - The common-gate cell's port window, the threshold less both overdrives, is about
       -20 mV at fast_hot with a fixed gate line.
     - major
     - vcg comes from a replica half-cell at the tune current. The DC table covers every
       corner, 100 mV at slow_cold and 50 mV elsewhere.
     - ``make oppoint`` margins of every inductor device at codes 0, 8 and 15. The
       common-gate devices still miss at fast_hot at code 15 (signoff/pending, headroom).
   * - R15
     - An AC-coupled NMOS cross pair on the port starves the common-source device.
     - blocker
     - A PMOS cross pair whose current flows on through the common-source device. It runs
       from vdd with AC-coupled gates biased from vtune, not on a tail (finding T0 below).
     - ``make oppoint`` currents and margins with the cross pair in place.
   * - R16
     - A fully coupled stage-1 inductor adds about 0.4 to F.
     - major
     - The stage-1 cell stays small (Q near 1), with a 2 um cross pair.
     - sparams ``nf_db`` at every corner; ``make oppoint`` prints the cell's share of F at
       4.8 GHz from .noise.
   * - R17
     - A flat tune current moves the tank with temperature.
     - major
     - The check is the inductance at code 8 within 5 % of its 1.2 V, 27 C value.
     - ``make oppoint`` prints the inductance at every corner. It misses at the supply ends
       (finding T1), and stands in signoff/pending.
   * - R18
     - 0.66 pF of input capacitance gives only -7 dB of Sdd11 at 4.8 GHz.
     - major
     - Budget 0.50 pF at typ and 0.59 pF at the worst corner.
     - sparams ``sdd11_max_db`` at every corner; ``make oppoint`` input capacitance.

4 Review of the built revision
==============================

The built revision departs from the plan in the cross pair (T0), the DAC replica loop and the
rsil share of the bias resistor (doc/design_notes.rst, section 4). A second reader, who had
only the specification, the plan and a description of these changes, worked the cases below
on the schematic with decks of its own. Its figures come from those decks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T0
     - A DC-coupled PMOS cross pair on a tail needs port, VSG and tail VSD above 1.08 V at
       slow_cold (tail margin -63 mV).
     - blocker for the plan's pair
     - Cross devices from vdd with AC-coupled gates biased from vtune. The reader found at
       least 0.35 V of margin on them everywhere.
     - ``make oppoint`` cross-pair margins.
   * - T1
     - ib moves from 23.8 to 26.5 uA between 1.08 and 1.32 V, so the stage-2 inductance at
       code 8 moves -16 to +36 % over supply and temperature against its 1.2 V, 27 C value.
     - blocker for R17
     - A supply-independent ib and code step. Not built: a cascoded core does not fit at
       1.08 V, and L = 2 um core devices cut the supply term only from 7.5 % to 5 %.
     - ``make oppoint`` inductance table; signoff/pending row inductance_tracking.
   * - T2
     - At slow_cold the stage-2 cell self-resonates at 4.74 GHz at code 0, inside the band.
     - major
     - Raise the code-0 tune current. The DAC was later re-centred for the drawn core (replica
       1.6 um, 8 mV a code), which raised it.
     - ``make oppoint`` phase table, which now shows no capacitive point at code 0. The stage-1
       cell at code 15 at the fast corners stands in signoff/pending (row inductor_phase).
   * - T3
     - vcg follows the code through the replica current, so the common-gate device keeps 0 mV
       at fast_hot, code 15, and the common-source device 80 mV at slow_cold, code 0.
     - major
     - Feed the replica's resistor from a code-independent copy of ib. Not built, because it
       needs a new port on the drawn core.
     - ``make oppoint`` margins; signoff/pending row headroom.
   * - T4
     - Stage-1 gm spreads -23 to +23 % over the corners against the 10 % target, and its
       current is 6.2 mA a side at typ.
     - major
     - None built. The spread follows the constant-gm reference and the rppd corners.
     - ``make oppoint`` stage-1 table; signoff/pending row stage1_gm_input_cap.
   * - T5
     - The DAC's 1 um switches settle vtune with about 90 ns at slow_cold, 5.4 mV off at ready.
     - major
     - Switches widened to 4 um.
     - wake at every corner (wake_ns, tone gain at ready).
   * - T6
     - A quarter of rsil leaves the inductance 6.3 % high at 85 C at tt.
     - minor
     - None. A smaller share gives back the slow_cold ripple (design notes, section 4.5).
     - ``make oppoint`` inductance table.

5 Review of the revision after the drawn core
=============================================

The revision of the stage bias, stage 1 and the buffer (gonpeak architecture, section 10) was
worked by one reader who had the specification, the plan and the netlists and operating-point
tables of the time. The five findings below were fixed in the plan before any sizing, and the
design notes (section 6) give what was built and what each run showed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - A current-reuse PMOS at L = 0.13 um keeps about 0 mV of margin at slow_hot and under
       10 mV at slow_cold, and adds about 0.36 pF at the input, where fast_cold at code 8
       already reads 0.611 pF.
     - blocker
     - A hand table of the stack and the input capacitance before sizing. It showed no size
       that closes both, so the stage-1 PMOS stays a current source.
     - Design notes, section 6.1 (the table); ``make oppoint`` stage-1 margins and input
       capacitance; sparams ``sdd11_max_db`` at every corner.
   * - R20
     - Restoring the stage currents at slow_cold leaves the buffer's vbg above
       vdd - 0.15 V and stage 2's common source 45 mV short at slow_hot.
     - major
     - The stacks were redone by hand at the new currents, the vbg replica diodes got their
       bulk on their source as the followers did, and stage 2's copy diode sits at the
       stage's drain level.
     - Design notes, section 6.1; ``make oppoint`` buffer gate row and stage-2 margins.
   * - R21
     - 30 % more buffer current gives 39.2 mW at code 15 against 37 mW, and the wake bench
       reads power at the reset code only.
     - major
     - A current budget at typ before sizing. Stage 1 kept its current source, so it frees
       no current, and the buffer gained only what the budget left.
     - wake ``power_mw`` at typ; supply current at codes 0, 8 and 15 in ``make oppoint``.
   * - R22
     - The tune current falls 11 % from 1.2 to 1.08 V at typ, and the stage-2 inductance
       rises 19 %, which is most of the trimmed ripple at slow_cold.
     - major
     - Both references got a cascode on the right-hand NMOS, and ib a long NMOS mirror.
     - ``make oppoint`` tune current and inductance at typ, 1.08 V and 1.32 V; sparams
       ``ripple_db`` at every corner.
   * - R23
     - A 0.8 x 0.13 um copy diode has 3 sigma of about 29 % in current, which moves both
       stage-2 halves together.
     - major
     - Every copy is sized for 10 % at 3 sigma, from repeated instances, and its current is
       in the budget.
     - ``make oppoint`` copy table (section 9); sparams ``sdd21_min_db`` over the mismatch
       samples.
