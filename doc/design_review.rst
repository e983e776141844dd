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
     - ``make oppoint`` at typ and slow_cold, 1.08 V. Still open: the tune PMOS is in triode
       at both (doc/oppoint.txt), and the DAC replica is diode-connected. Both
       stand in signoff/pending.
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
     - pdown at every corner with clk running, the sequencer as kit cells
       (benches/sequencer_cells.sp).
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
     - Trapezoidal integration with steps of at most 2 ps over 20 ns, windows 0 to 2 ns and
       18 to 20 ns, and both the differential and common-mode readouts.
     - tests/test_measure_kick.py (a lossless LC near 1, a Q = 20 tank below 0.1); stability
       at every corner.
   * - R10
     - With currents from two sources the cross pair's cancellation ratio grows with code and
       corner until the tank over-cancels.
     - major
     - Every current of the active inductor is a ratio of the tune current, and the
       cancellation ratio stays at or below 0.8 at codes 0 and 15, fast_cold and slow_cold,
       with 3 sigma mismatch on the cross pair.
     - ``make oppoint`` prints the ratio at codes 0, 8 and 15 at typ and slow_cold (1.08 V)
       and fast_cold (1.32 V); stability at every corner. Not covered yet: 3 sigma mismatch on
       the cross pair, and the 100-sample kick at codes 0 and 15 under mismatch. Both stand in
       signoff/pending.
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
     - wake is 0.85 us long, and faults aim at short benches.
     - The time of the CI run, recorded in the README (14 minutes on 8 cores, 89 CPU
       minutes, schematic only).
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
