=====================
gonpeak design notes
=====================

Each design failure met on the way is kept here with its cause and its fix. Figures name the
run that made them. In sections 1 to 3, written before the core was drawn, they come from the
schematic with estimated wire loads unless stated.

1 Signal path
=============

1.1 Active inductor resonating below the band
---------------------------------------------

The first active-inductor sizes used wide, weak-inversion gyrator and follower devices to save
headroom. Their gate and junction capacitance at X and at the port set a self-resonance below
the band, so the inductor was capacitive over the band and Sdd21 fell towards 4.8 GHz. The
devices were narrowed to 6 to 16 um and the X node kept to the tune PMOS drain, the gyrator
drain and the follower gate, which moved the peak back into the band. The cost is headroom,
see section 1.4.

1.2 Output buffer losing 7 dB
-----------------------------

The first buffer coupled its input through a 0.6 pF cap_cmim, which with the follower's gate
load lost gain, and gave about -7 dB instead of the budgeted -3.5 dB. The coupling was raised to 60 um square and
the follower widened to 104 um at L = 0.13 um with its sink at the same density, which brought
the buffer to the budget at typ.

1.3 Wide stages losing the upper band edge
------------------------------------------

A first cut with wider stage devices reached only about 5 dB of Sdd21, because the stage drain
capacitance swamped both inductors. The stages were narrowed to 112 um (stage 1)
and 52 um (stage 2), which holds the input capacitance to the Sdd11 budget and puts the
active inductors back in charge of the response.

1.4 Tune source in triode
-------------------------

``make oppoint`` shows the tune PMOS of both inductors short of saturation at typ and slow_cold,
1.08 V: its VSD of 57 to 202 mV is 56 to 132 mV below its saturation voltage, where the
headroom table asks for 100 mV above it. X sits near 0.9 to 1.0 V because the port rests at 0.42 to
0.49 V and the follower's VGS, with body effect, is about 0.46 to 0.53 V. The inductor still
peaks, because the PMOS acts as a pull-up whose conductance follows vtune, but its loss at X is
larger than planned. The common-gate cell of section 4.1 removed this fault.

With the first inductor sizes, a run of the operating point at all five corners (the ``make
oppoint`` deck with the five corners of the limits file, code 8) showed the cost. The tune current is 10 uA at slow_cold,
31 uA at slow_hot, 71 uA at typ, 121 uA at fast_cold and 168 uA at fast_hot, because a triode
PMOS passes a current set by its VSD, that is by vdd less the stack, and not by the DAC's
replica. The inductance C_X/(gm_gyrator gm_follower) then moves several times over, and with it
the peak frequency. That is the likely reason that the slow corners lose up to 4 dB and the trim range no longer
covers the spread. The fix must give the tune PMOS its saturation margin, or hold the tune
current to the constant-gm reference by a replica at the tune source's own VSD.

1.5 Trim range off centre
-------------------------

At typ the edge difference (Sdd21 at 4.8 GHz less Sdd21 at 3.1 GHz) runs from -2.4 dB at code 0
to -1.09 dB at code 15 and never crosses zero, so the tester picks code 15 and the trimmed gain
is the lowest of the sweep (11.79 dB, ``signoff sim signoff/gonpeak.toml sparams --corner
typ``). The tanks peak near 3.3 GHz, too low for a flat band.

The inductors were resized as in sections 1.6 to 1.9. The same bench now picks code 8 at typ,
with 12.63 dB of minimum Sdd21, 1.32 dB of ripple and 5.33 dB of noise figure.

1.6 Inductors self-resonating in the band
-----------------------------------------

The port capacitance of the first inductors (cross pair, gyrator gate and wire) resonated
with their inductance at 3.7 to 3.9 GHz, so across the upper band they added capacitance and
loss. In scratch AC runs they cost 1.8 dB at 4.8 GHz and 3 dB at 3.1 GHz against the same
stages with no inductor. Stage 2 now carries a wide inductor that self-resonates near 4.3 GHz
and hangs on its node through 1.5 pF, so the code sets how much of the low band it shunts,
and the stage-1 inductor is coupled through only 32 fF.

1.7 Too much tune range
-----------------------

A first cut with a wide tune PMOS moved the inductor current by four times over the codes.
At high codes the inductor's series resonance with its coupling capacitor notched 3.1 GHz down
to 6 dB. The replica ratio and the string step were chosen again so that the 16 codes span
the typical tilt with room on both sides.

1.8 Noise from the stage-1 inductor
-----------------------------------

A large coupling capacitor on the stage-1 inductor raised the noise figure to 6.7 dB, because
the inductor's noise lands on the node that the input stage drives with the least gain ahead
of it. The 32 fF coupling keeps the noise figure near 5.4 dB at typ.

1.9 Trim crossing between two codes
-----------------------------------

With a 12 mV string step the typical tilt crossed zero between codes 8 and 9, and the tester
picked code 9 with 0.4 dB less minimum gain. A 14 mV step (segments 1.95 um long) puts the
crossing on the reset code.

1.10 Gyrator-C limit at this supply
-----------------------------------

C_X is about 70 fF, mostly the follower's gate, and cancelling about 200 fF of node
capacitance at 4 to 5 GHz needs about 3.4 mS in both the gyrator and the follower. Within the
headroom of a 1.08 V stack the devices run at low current density, where their gm per unit of
capacitance is low. The trim therefore flattens the band by cutting low-band gain, and the gain
at 4.8 GHz sets the ceiling of the minimum.

2 Bias and tune
===============

2.1 Bias lines for the stage densities
--------------------------------------

The first bias_gen unit diodes did not run at the current density of the devices they bias,
so the stage and buffer currents missed their budgets once the real bias replaced ideal
sources. Each diode was resized to the density of the device it biases (vbp 0.75 um, vb
0.8 um with a second copy, vbn 0.64 um, vbg four 0.64 um units). ``make oppoint`` now gives
3.1 and 3.3 mA per side in the two stages at typ and 1.08 V.

2.2 Start-up hidden by the transient kicks
------------------------------------------

With the start-up devices removed, the enable-edge and supply-ramp runs of the startup bench
still reached the full 26 uA, because the header edge and the ramp kick the core out of its
zero-current state. A third run now holds the core at zero current by initial conditions with
supply and enable steady, then releases it. Without start-up it stays at 0.5 nA and the run
fails, with start-up it ends at 26 uA.

2.3 Tune DAC replica
--------------------

The tune DAC's replica PMOS is diode-connected, not held at the tune source's own VSD as the
headroom table asks. Because the tune source is in triode (section 1.4) a replica in
saturation does not copy its operating point. Section 4.4 gives the fix.

3 Benches
=========

3.1 Source temperature of the noise bench
-----------------------------------------

ngspice 45 takes a resistor's ``temp=`` as 27 C plus the value, so ``temp=16.85`` put the
noise-figure source at 317 K and read the noise figure 0.1 to 0.2 dB high. The source resistors
now carry ``dtemp`` taken from the corner's own temperature, and tests/cases/measure_pad_noise.cir
checks the 290 K source against a hand figure.

3.2 Tone gain against the pin voltage
-------------------------------------

The wake bench first took the tone gain against the voltage at the input pins. With Sdd11 near
-7.6 dB the pins carry more than half the source voltage, so the figure read 10.7 dB where
Sdd21 at 4 GHz is about 13 dB. The gain is now taken against half the source's open-circuit
voltage, as Sdd21 is, which gave 12.92 dB at typ.

3.3 Wake transient stopping at ready
------------------------------------

With the output buffer extracted, the wake bench at typ stopped with 'timestep too small' at
375.5 ns, where ready rises from the d_cosim bridge at the end of a clock edge. The output
bridges' edges were 10 ps. At 50 ps the run completes (wake-up 274.2 ns, tone gain 13.84 dB),
and a 300 ps RTL delay in place of 100 ps also completed with the same figures within 0.3 ns.
The bridges now drive 50 ps edges, which is closer to the kit cells' own edges in any case.

3.4 CI time with both cells extracted
-------------------------------------

With the output buffer extracted, the clean-clone CI run took 35 to 41 minutes. The stability
bench ran its 32 kicks one after another at 2 ps steps, 40 minutes a corner under load. The
kicks then ran at 4 ps in eight decks side by side, the wake transient ended at 650 ns (ready
comes at 375 ns, and wake_time still needs 100 ns of flat record after settling), and the
command benches' decks ran on one ngspice thread, as the decks always did. The clean-clone run
still took 39 minutes (213 CPU minutes).

Each bench was then timed alone at typ on an idle machine (signoff sim, one bench at a time):
stability 23.6 CPU minutes, wake 12.2, model 4.0 (all of it in one process, 241 s), pdown
0.8, sparams 0.6 a run (13 runs with the mismatch samples) and startup 0.2. The macro's rows
therefore need about 210 CPU minutes, 26 minutes on 8 cores however they are ordered. The
extracted netlists hold one device a gate finger, 573 PSP and rppd instances in the kick
deck, and the device evaluations take 32 of the 37.5 s of one kick at 4 ps, so the kick's
cost follows its number of steps. Two changes followed:

* The kicks run at 8 ps. A kick takes 16.7 s in place of 37.5 s, and the stability bench 12
  CPU minutes a corner in place of 23.6. Against 2 ps the ratios move by less than 1 % at
  codes 0 and 15 at every corner (``make kick-step``, doc/kick_step.txt), and the new test
  tests/test_kick_step.py kicks ideal tanks in ngspice at the bench's method and step: a
  lossless one holds its ratio within 3 % of 1 from 5 to 18 GHz and a growing one grows.
* The model bench runs its thirteen decks side by side (the core's fit codes in three, the
  tones in four, the transistor reference in two, and one each for the bias lines, the
  chain's operating points and noise, the buffer and the logic). At typ it takes 36 s in
  place of 241 s, with the same parameters to the last printed digit. The planted fault
  trim_bits_reversed reruns the model at all five corners one after another, so this is most
  of the faults stage.

signoff starts the benches in the order in which the locked limits file first names them
(sparams, stability, startup, wake, pdown, model), not in the order of the configuration, and
counts a bench run as one job whatever it runs inside. With these two changes and eight jobs the
clean-clone run took 29.2 minutes (182 CPU minutes): two of the five wake transients, 12
minutes each alone, waited 9 minutes for a job until the stability runs ended, and then ran
beside the stability and model decks at equal priority.

The decks that the stability and model benches run side by side now run at nice 19
(rfdeck.run), and the macro's run takes twice as many jobs as cores (MACRO_JOBS in the
Makefile), so that all five wake runs start within the first two minutes and keep a core
while the side-by-side decks take what is left. In the first clean-clone run so arranged the
wake runs ended about 11 minutes in, but the model runs, starved behind them, hit their 10-minute
time-out, so model_agreement had no value and the planted fault trim_bits_reversed could not
be judged. The model bench's time-out is now 30 minutes, like the stability bench's. The
clean-clone run then took 21 minutes (1252 s, 154 CPU minutes, exit 0): the macro's rows 996 s,
in which the wake runs took 9 to 10.5 minutes each, the model runs 11.5 to 12 and the stability
runs 15.5 to 16.5, and the planted faults 168 s. Every row's figure is that of the
39-minute run to the digits that the README gives, and the kick ratio at typ, from signoff sim
of the stability bench alone, is 0.00364 at both 4 and 8 ps.

3.5 Power-down operating point at -40 C
---------------------------------------

At ss, 1.08 V and -40 C the operating point of the whole macro with en low does not converge
(gmin and source stepping and the transient start all fail), both in the model bench and in
the pdown bench at the crossing of those ranges. The leakage there is too small to pull the
nets of the powered-down blocks and logic. The model bench now takes the analog blocks' power-
down currents from their own operating points and the logic's from a deck with a first guess
of its reset state, which converges at every corner. The pdown bench itself is specified at
fast_hot, where it runs, and its failure at the crossing stays listed in signoff/pending.
The floating rail behind it was found and mended later (section 7.6).

4 Revision after the first build
================================

The figures in this section come from two kinds of run. Runs named ``signoff sim`` are the
project's own benches on the schematic. Runs called scratch sweeps are AC and noise runs of the
whole macro outside the repository, with the sparams bench's method (code picked at 1.2 V and
27 C over all 16 codes, then measured at the corner) and 20 fF of wire load on every stage
node, so they read about 0.3 to 0.8 dB lower in gain than ``signoff sim``.

4.1 Common-gate gyrator cell
----------------------------

The common-drain cell kept X at two VGS above ground, so the tune PMOS ran in triode at
1.08 V (section 1.4). The cell now uses the common-gate and common-source form of the
Malek and Saini paper (Section V). The tune PMOS feeds X, a common-gate NMOS runs from X to
the port with its gate on vcg, and a common-source NMOS with its gate on X sinks the port. X
sits one VGS above ground, so the tune PMOS keeps 0.3 to 0.5 V of VSD at 1.08 V. vcg comes
from a half-cell replica (a tune-source copy into an rppd and a diode at the common-source
density), so the port follows the common-source threshold.

The common-gate device runs at L = 0.26 um. At L = 0.13 um its drain conductance at X was the
main loss of the cell, seen at the port as a series resistance (Q near 2 at 4.8 GHz in a
scratch sweep of the cell alone).

4.2 Cross pair off the tail
---------------------------

The plan asked for a PMOS cross pair on a tail source. At slow_cold and 1.08 V that stack
needs the port (0.24 V), the cross pair's VSG (0.65 V) and the tail's VSD above its 0.25 V
saturation voltage, so the tail kept -63 mV in a scratch sweep of the cell. Each cross PMOS
now has its source on vdd and its gate AC-coupled from the opposite port through cap_cmim,
biased from vtune through a 16 kohm rppd. Each is then a copy of the tune source, its
current flows on through the common-source device, and its VSD is about 0.8 V.

An NMOS cross pair on the X nodes was tried as well. It cancelled the loss at X but left the
common-gate device's gm across the port, so the cell's port conductance stayed near 4 mS at
4.8 GHz and it was dropped.

4.3 Stage-1 load
----------------

At slow_hot the stage-1 PMOS load kept 37 mV of saturation margin and the vbp copy ran in
triode (vbp at 0.15 V), so the stage current fell to 3.25 mA. The load was widened to
162 um and the vbp diode to 1.5 um, which lowers their VSG by about 0.15 V. The copy was
raised to 2.5 units, and the buffer sinks were cut by a fifth, to keep the typical power at
35 mW (``signoff sim signoff/gonpeak.toml wake --corner typ``, 35.13 mW).

4.4 Tune DAC replica at the tune source's VSD
---------------------------------------------

The replica PMOS now drains into a diode-connected copy of the common-source device, so it
sits at the same VSD as the tune sources at X. Its current is mirrored back onto the top of
the string, which ib sinks, so the loop holds the replica current to ib. The string step was
cut from 14 mV to 5.5 mV a code, because with saturated tune sources the old step moved the
tune current four times over the codes. The tree's switches were widened to 4 um, because
the 1 um NMOS switches settled vtune with a time constant near 90 ns at slow_cold.

4.5 Reference over temperature
------------------------------

With an rppd-only resistor the constant-gm reference gave a tune current of 0.68 times its
27 C value at -40 C, and the stage-2 inductance rose by a fifth. At slow_cold the band then
fell by 3 dB towards 4.8 GHz and no code could level it (scratch sweep, ripple 2.8 to 3.0 dB).
A quarter of the core resistor is now rsil, whose positive temperature coefficient flattens
the reference. A half share fixed slow_cold (ripple 1.80 dB) but cost 0.4 dB of gain at
slow_hot and gave 2.42 dB of ripple at fast_cold, so a quarter was kept.

4.6 Reference against supply
----------------------------

The constant-gm reference gives 20.7, 22.5 and 24.1 uA at 1.08, 1.2 and 1.32 V (ss, 27 C,
scratch operating points), and the tune current and the inductors' gm follow it, so the
stage-2 inductance at code 8 moves by up to a third between the supply ends. Core devices at
L = 2 um (NMOS and PMOS, with every copy) cut the spread to 20.6, 21.8 and 22.8 uA, and at
L = 4 um to 20.4, 21.2 and 22.0 uA. Neither moved the sparams figures by more than 0.2 dB, so
the core keeps its first lengths. A cascoded core needs the right branch's resistor drop, two
saturated NMOS and the PMOS diode within 1.08 V at slow_cold, which leaves no margin, and it
was not built. The inductance tracking of the plan stays open in signoff/pending.

4.7 Attempts on the slow-corner rows
------------------------------------

The rows below were still short at the slow corners after sections 4.1 to 4.6. Each attempt
was a scratch sweep at all five corners.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Row
     - Attempt
     - Result
   * - Sdd11
     - Cross-coupled cap_cmim from each stage-1 output to the opposite gate, 38 and 63 fF,
       to neutralise Cgd
     - Worse, -3.7 to -4.0 dB at the slow corners. The real part of the input rose once the
       Miller capacitance was gone.
   * - Sdd11
     - Feedback rppd cut from 6.4 um to 5 um and 4 um long
     - -7.0 and -8.2 dB at slow_hot, but noise figure 7.3 and 7.8 dB and 1.1 to 1.6 dB less
       gain.
   * - Sdd11, noise figure
     - Stage-1 current raised by 15 %, buffer cut by 15 %
     - Noise figure 0.12 dB lower, Sdd11 unchanged at slow_hot, 0.2 dB less gain.
   * - Ripple at slow_cold
     - Stronger stage-1 inductor (coupling 30 and 40 um, 2 to 3 times the current)
     - Ripple unchanged (2.96 and 3.12 dB), Sdd11 and noise figure worse.
   * - Sdd21 at slow_hot
     - Stage-2 device widened from 54.5 to 76 um
     - 0.2 dB more gain at slow_hot, Sdd11 0.3 dB worse.
   * - Ripple at slow_cold, Sdd21 at slow_hot
     - rsil share of the core resistor 0, one quarter and one half (section 4.5)
     - No share meets both rows.

4.8 Drawn core
--------------

The first drawing of lna_core put 30 to 36 fF of wiring on each X node and 50 to 90 fF on the
ports, mid and the input gates, and the macro fell from 16.03 dB of Sdd21 on the schematic to
10.91 dB with the extracted core (``signoff sim`` sparams at typ). A second floorplan places
each inductor's tune, common-gate and common-source devices on one short channel, keeps the
RF channels between the device bands and the supplies at the outer edges. It brought the X
nodes to 11 fF, the ports to 31 and 58 fF and mid to 59 fF, and the macro to 13.03 dB at typ.
With every wiring capacitor of the extracted netlist deleted the macro gained only about
2.6 dB, so the rest of the loss against the schematic comes from the finger-level extraction
of the devices themselves.

The extracted tanks sit lower, so the tester picked code 15 at typ and every slow corner ran
out of range. The DAC replica was narrowed from 2.6 to 1.6 um and the string step raised from
5.5 to 8 mV, which brings the picks to code 6 at typ, 10 and 11 at the slow corners and 2 at
the fast ones. A stage-2 load raised by 15 % gained only 0.1 dB at slow_hot on the drawn core
and was not kept. The extracted figures at the picked code (scratch sweep with the extracted
netlist, which gives the same 13.03 dB at typ as ``signoff sim``) are 10.9 dB at slow_cold and
9.1 dB at slow_hot, so the slow corners stay short of the 12 dB row.

The noise figure at slow_hot is set by the stage-1 device and its PMOS load, which carry equal
shares of the excess noise (a .noise breakdown at slow_hot gives 0.96 and 1.04 of F - 1 = 3.7).
At 1.08 V the load cannot run at a lower gm without leaving saturation.

The output buffer was drawn next (layout/output_buffer.py, 125 x 98 um). Its gates carry 43 to
44 fF of wiring against the 20 fF estimate, about 30 fF of it the bottom plate of the coupling
cap_cmim over the substrate. The buffer alone loses only 0.1 dB against its schematic, but the
coupling capacitor passes the extra load onto the stage-2 node, and Sdd21 at slow_hot fell
from 9.10 to 8.65 dB (``signoff sim signoff/gonpeak.toml sparams --corner slow_hot``).

4.9 Attempts on the design targets
----------------------------------

The design targets set in the revision after the first build (gonpeak architecture, section 9)
that ``make oppoint`` still missed were attempted in scratch copies of the repository, with
three attempts or fewer for each target. Each attempt was an
oppoint run on the schematic before the output buffer was drawn. The promising ones also ran ``signoff sim`` sparams on the
extracted core at typ, slow_hot and slow_cold, and some at the fast corners. None of them is
in spice/ except the 26 um stage-1 coupling, which was adopted. RF figures are given as Sdd21 minimum, ripple, noise figure and Sdd11 maximum in dB.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Row
     - Attempt
     - Result
   * - headroom
     - Buffer sinks widened from 128 to 192 um and the stage-1 loads from 162 to 205 um, with
       their bias diodes, at the same currents
     - Stage-1 load 70 mV and buffer sink 80 mV at slow_hot, both above 100 mV at slow_cold
       and typ 1.08 V. 0.5 mW more, and 0.05 to 0.29 dB less Sdd21 and 0.04 to 0.11 dB more
       noise figure at typ and the slow corners. The cell devices are unchanged.
   * - headroom
     - vcg replica diodes at twice the density, replica resistors cut from 10 to 7 um
     - Worse. vcg rose, and the common-gate devices fell to -96 and -48 mV at fast_hot.
   * - headroom
     - Stage-2 common-source device widened from 16 to 24 um with its replica diode
     - Stage-2 tune PMOS 34 mV at slow_hot and 76 mV at typ 1.08 V, still short. The stage-2
       common source falls below 100 mV at slow_cold and the lift to 0.17 dB.
   * - inductance tracking
     - An rppd from the core supply into the reference's degeneration node, to cancel its
       supply term
     - The typical supply term fell to -9 %. The injected current, 40 % of the core's, broke the
       constant-gm law, and the reference fell to 2 uA at ss and -40 C.
   * - inductance tracking
     - Self-cascoded reference. Every core and copy device gets a wide, short series device on its
       drain side with the gate tied (64 um by 0.5 um on each PMOS, 16 um by 0.25 um on each NMOS unit).
     - Stage-2 inductance -1.0 to +16.8 %, with slow_hot alone outside 5 %. Ripple 1.98 dB or less at
       all five corners, and 0.66 and 0.27 dB more Sdd21 at slow_cold and slow_hot. The start-up
       bench fails at slow_cold (1289 ns).
   * - inductance tracking
     - The self-cascoded reference with an eighth of rsil
     - +13.0 % at slow_hot, but +6.3 % at slow_cold and +9.9 % at fast_cold. Ripple 2.00 dB at
       fast_cold.
   * - inductor phase
     - Stage-1 coupling from 20 to 26 um square
     - Inductive everywhere, +13.0 degrees worst at fast_hot. The RF figures moved by 0.05 dB or
       less at typ and the slow corners, and the fast corners improved slightly (fast_cold ripple
       2.03 dB, was 2.15). Input capacitance 0.523 pF at typ code 15.
   * - inductor phase, input capacitance
     - Stage-1 tune source and replica at three quarters of their width
     - Inductive everywhere, and 0.500 pF at typ code 15. 0.3 dB less Sdd21 at typ. The stage-1
       common source falls to 91 mV at slow_cold.
   * - stage-1 gm
     - rsil share of the core resistor at none and one half
     - -25.3 to +23.0 % and -24.1 to +28.2 %, against -23.0 to +22.9 % with a quarter.
   * - stage-1 gm
     - Self-cascoded reference (above)
     - -19.4 to +16.7 %. Process alone still moves gm1 by -10 and +13 % at 1.2 V.
   * - inductor lift
     - Stage-2 cross pair widened from 20 to 32 um and to 40 um
     - Lift 1.24 and 1.73 dB, at cancellation ratios of 0.61 and 0.76. Ripple 3.1 and 3.5 dB at
       slow_cold, and 2.4 dB at typ with 40 um.
   * - inductor lift
     - 32 um cross pair with the self-cascoded reference
     - Lift 1.25 dB. 12.08 dB of Sdd21 at slow_cold, but ripple 2.59 dB there.

The 26 um stage-1 coupling was taken into spice/lna_core.sp, and ``make oppoint`` now shows no
capacitive point. It raises the input capacitance to 0.523 pF at typ code 15 and 0.611 pF at
fast_cold code 8, and lowers the lift at typ to 0.28 dB. Three of the targets are out of reach
in this design. The vcg replica PMOS keeps only 0.2 to
0.5 V from vdd to vcg, because vcg must sit one common-gate VGS above the port. Its saturation margin
would need vcg at or below about 0.63 V at slow_cold. Under a constant-gm bias the stage-1 gm
follows the core resistor, and rppd alone moves it by -9 and +11 % between the resistor corners.
The kit's other resistors move the same way. The lift grows about 3.5 dB per unit of
cancellation ratio (taken at its worst corner), so 2 dB needs a ratio near 0.83, above the 0.8 limit. The inductance
tracking is within reach of a self-cascoded reference, once its start-up is reworked and the
DAC's ib sink gets about 0.1 V more at 1.08 V and 85 C.

5 Model
=======

5.1 Model against the drawn core
--------------------------------

The model's stages and active inductors were fitted on their schematic blocks, one block a
deck. Once lna_core was extracted, the model missed the transistors by 2.3 to 5.6 dB at 4 GHz
(worst at fast_cold, code 15), because the blocks knew nothing of the drawn wiring. The bench
now drives unit differential currents into the core's input, stage-1 output and stage-2
output in turn, on whatever netlist signoff gives it, and inverts the voltages to the core's
per-side admittance matrix. The stage-1 outputs are brought out as two extra ports of a copy
of lna_core, because both the schematic and the extracted core name them mid_p and mid_n.

The first fit kept the inductor's element form (coupling capacitor in series with gp, cp and
rs + jwL) behind a parallel load conductance. At fast_hot the stage-1 node is mostly its
stage's 17 to 22 mS load and the fit found no inductance at codes 6 to 15. Each peaked node is
now fitted as a ratio of a cubic to a quadratic in s, which holds that form exactly, and each
coefficient as a cubic in the code. The misfit is at most 2 % and the model meets the
transistors within 0.01 to 0.20 dB at every corner (``signoff sim signoff/gonpeak.toml model``
at each corner, worst at code 13, between the fit codes 12 and 15).

6 Revision after the drawn core
===============================

The figures in this section come from the schematic unless they name an extracted run.
Scratch runs are single-device or bias_gen operating points and sparams runs on edited copies
of the repository, outside it. The architecture's revision (gonpeak architecture, section 10)
asked for stage currents that hold over the corners, a current-reuse stage 1 and a
bulk-tied buffer.

6.1 Hand tables before sizing
-----------------------------

The current budget at typ was set first, so that the macro stays within 36 mW at code 15.
The table below gives it beside what ``make oppoint`` reads after sizing (per side where a
block has two halves).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Block
     - Budget (mA)
     - make oppoint (mA)
     - Note
   * - Stage 1
     - 6.5
     - 6.52
     - current source load kept
   * - Stage 2
     - 3.3
     - 3.30
     -
   * - Buffer
     - 3.6
     - 3.64
     - was 3.79
   * - Active inductors at code 15
     - 2.0
     - 1.89
     - both cells, both sides
   * - bias_gen and tune_dac
     - 1.0
     - 0.90
     - two references and their copies
   * - Macro at code 8 and 15
     - 29.2, 29.8
     - 29.16, 29.70
     - 35.0 and 35.6 mW

The buffer's 30 % more current of the plan was to be paid by stage 1's current reuse. Stage 1
kept its current source (table 6.1.3), so it frees nothing, and the buffer gained only width
at a lower current density. 30 % more buffer current would have put the macro at about
38.6 mW at code 15.

The stacks were redone by hand at the typical currents held over the corners, and at 0.9 and
0.8 of them, from single-device operating points (scratch runs, stage 1 with its 216 um load,
the buffer with its output at 0.35 V). Margins are VDS less PSP's vdss, in mV. The buffer's
gate room is vdd - 0.15 V - vbg.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Current, corner
     - Stage-1 load
     - Stage-2 common source
     - Buffer gate room
     - Buffer sink
     - Stage-1 VGS (V)
     - Stage-2 I R_D (V)
   * - typ current, slow_cold
     - 47
     - 181
     - -67
     - 174
     - 0.736
     - 0.667
   * - typ current, slow_hot
     - 22
     - 149
     - -9
     - 116
     - 0.692
     - 0.673
   * - 0.9 of typ, slow_cold
     - 72
     - 255
     - -58
     - 180
     - 0.724
     - 0.601
   * - 0.9 of typ, slow_hot
     - 50
     - 224
     - 1
     - 123
     - 0.678
     - 0.606
   * - 0.8 of typ, slow_cold
     - 98
     - 331
     - -49
     - 187
     - 0.711
     - 0.534

Stage 1 fits slow_hot only at 0.9 of its typical current, and slow_cold only near 0.8. The
buffer's gate does not fit at slow_cold at any of these currents with its output at 0.35 V,
so the output must sit lower there, as the plan allowed. Stage 2 fits everywhere. The stage
currents were therefore designed to hold at slow_hot, and to fall at slow_cold, where the
devices' gm/Id rises at -40 C and recovers part of their gm.

For the current-reuse stage 1, a PMOS at L = 0.13 um was priced at the same current (scratch
runs, NMOS and PMOS at one current, A1 = 3.5 for the Miller term, pad 150 fF).

.. list-table::
   :header-rows: 1
   :widths: 28 16 18 18 20

   * - Stage 1 per side
     - gm at typ (mS)
     - PMOS margin slow_cold (mV)
     - PMOS margin slow_hot (mV)
     - Input C at fast_cold (pF)
   * - 6.23 mA, NMOS 136 um, PMOS source
     - 49.2
     -
     -
     - 0.544
   * - 5.0 mA, NMOS 80 um, PMOS 100 um
     - 57.0
     - 23
     - 0
     - 0.654
   * - 5.0 mA, NMOS 60 um, PMOS 150 um
     - 57.9
     - 29
     - 3
     - 0.728
   * - 5.0 mA, NMOS 50 um, PMOS 200 um
     - 59.1
     - 25
     - -4
     - 0.828
   * - 4.0 mA, NMOS 50 um, PMOS 150 um
     - 49.4
     - 53
     - 31
     - 0.694

No size keeps the PMOS 100 mV from triode at slow_cold and 50 mV at slow_hot, and every size
adds 0.11 to 0.28 pF to an input budgeted at 0.59 pF. The stage-1 PMOS stays a current source.

6.2 Two references and copies at the stage's own conditions
-----------------------------------------------------------

bias_gen now has two constant-gm cores. The tune reference keeps the earlier core, with a
quarter of its resistor in rsil for the inductors' temperature shape, and feeds only ib. The
stage reference has an rppd resistor alone and feeds vbp, vb, vbn and vbg. A half share of
rsil in the stage reference was tried as well (scratch sparams): it raised slow_cold's Sdd21
by 0.3 dB and cost 1.6 dB at slow_hot, so the stages keep rppd alone.

Each copy was then put at the stage's own length, density and drain level. Stage 2's line
became six repeated 1 um diodes at the stage density (0.78 um2, 9.5 % at 3 sigma), with an
rppd in their drains that puts them near the stage's drain level. The first vb switch, 8 um,
dropped 0.18 V at 300 uA and put the PMOS copy in triode at slow_hot, so it is now 32 um. The
vbp diode got a 17 um rppd between drain and gate, which lowers its VSD towards the load's.
With vbp near 0.25 V at slow_hot, the first NMOS sink of vbp, a copy of the core at
L = 0.5 um, ran at 0.19 V against a vdss of 0.24 V and lost 10 % of its current. vbp's sink
is now a long NMOS mirror (L = 2 um) fed by a PMOS copy of the stage reference. The stage-1
load was widened from 162 to 216 um at the same current, which gives it 37 mV of margin at
slow_hot in ``make oppoint`` (73 mV before the supply fix of section 6.3, which raised the
slow_hot current). A 240 um load gave 45 mV and no better rows (scratch sparams), so 216 um was
kept, and the load's 50 mV target stays missed.

With 162 um the load's 64 fingers at 3.4 um were too wide for the layout's taps (the drawn-core
script refused them), so the load is 48 fingers of 4.5 um.

6.3 Supply rejection of both references
---------------------------------------

From 1.08 to 1.32 V at typ, both references moved by -7 and +6 %, the stage currents by up to
-15 % and the tune current by -11 and +10 %. A scratch run with an ideal mirror (the right-hand
NMOS's drain held by a source) showed that the right-hand NMOS's drain conductance causes all
of it: held at a fixed drain voltage the reference did not move, and with its drain one VSG
below vdd it moved by -6 and +5 %. Longer devices did not cure it (a grid of NMOS lengths to
4 um and K to 32 left 2.1 % at best, with 0.1 to 0.12 uA/um), a self-cascode changed nothing,
and an rppd from the supply into the degeneration node broke the reference at -40 C, as in
section 4.9.

Each core's right-hand NMOS now has a cascode whose gate comes from a copy into a wide diode
over a unit diode, so its drain sits near the left diode's level. The tune reference moves by
-2.5 and +2.1 % and the stage reference by -3.6 and +3.2 % over the supply range (scratch
bias_gen runs). ib follows the string's foot, which moves with vdd, so it comes through a long
NMOS mirror (L = 4 um). ``make oppoint`` then gives the stage-2 tune current at code 8 as 141,
145 and 147 uA at 1.08, 1.20 and 1.32 V at typ (-2.8 and +1.4 % against a 2 % target), and
the stage-2 inductance at +4.6 and -2.9 % of its 1.2 V value, within 5 %. At slow_cold and
slow_hot the stage-2 inductance now sits 10.7 and 10.1 % above its value at the tester's
conditions, where it was 31 and 34 %. The slow corners gained the most: at slow_cold the
schematic's Sdd21 rose from 13.85 to 15.28 dB and its trimmed ripple fell from 2.22 to 1.55 dB
(scratch sparams before the final feedback resistor).

The stage reference's PMOS devices and copies first ran at L = 1 um and then 2 um, with the
cascode. At 2 um the stage reference's gate line carried about 28 pF of copies, and the bias
took 1.2 us to settle at slow_cold in the startup bench. At 1 um the stage current still
settled in 170 ns at slow_cold. The stage reference and its copies now run at L = 0.5 um with
their W/L kept, and the startup bench gives 18 to 65 ns at the five corners. The tune
reference's PMOS pair went back from 2 um to 1 um for the same reason (240 ns at slow_cold at
2 um).

The startup bench now times the supply current of bias_gen as well as the DAC replica's
current, and its held run starts both cores at zero current. The planted start-up fault
removes the tune reference's start-up circuit and is still caught (1289.6 ns at typ).

6.4 Buffer in isolated wells
----------------------------

The followers' bulk on vss, with the source near 0.3 V, cost gain to body effect. Each follower
is now drawn in the kit's isolated p-well (nBuLay under an NWell ring on vdd) with its body on
its own output, which alone gave 0.67 dB more Sdd21 at slow_hot on the schematic. The two
followers cannot be interdigitated with their bodies on different nets, so they sit in two
wells mirrored about the axis. The isolbox is not in the schematic, because signoff then moves
LVS to the kit's KLayout deck, which reports the isolbox as neither a subcircuit nor a device
of the kit, and Magic extracts each well only as a body net. In a schematic trial the two
junctions cost 0.08 dB of buffer gain at typ and 0.10 dB at slow_cold. The replica diodes of
vbg got the same bulk tie, so vbg follows the follower's VGS, and the output settles at
0.39 V at typ.

The followers and sinks were widened by 30 % for the plan's current. With the current budget of
section 6.1, the sinks run at a lower density, which gave them 101 mV of margin at slow_hot and
113 mV at slow_cold, where the earlier buffer missed both.

6.5 Input match against noise at slow_hot
-----------------------------------------

At slow_hot the input's real part sits near 60 ohm and its shunt capacitance near 0.3 pF, and
Sdd11 read -6.50 dB with the 420 ohm feedback resistor. 15 % more stage-1 current made it worse
(-6.36 dB), because the stage's gain and Miller capacitance rose with it, and cross-coupled
cap_cmim across the stage-1 Cgd (4 and 6 um square) made it much worse (-5.4 and -3.9 dB), as in
section 4.7. A feedback rppd cut from 6.4 to 5.6 um long meets Sdd11 at every corner on the
schematic (-7.15 dB at slow_hot) and costs 0.2 dB of noise figure and 0.5 dB of gain at typ.
The noise figure at slow_hot is 6.66 dB with it and was 6.41 dB without it. Neither choice
meets both rows there. The shorter resistor was kept, because it leaves one row missed on the
schematic in place of two.

6.6 Trim centre and the drawn core
----------------------------------

On the schematic the tester picked code 0 at typ and at both fast corners, where the ripple
reached 4.23 dB at fast_cold, because the DAC had been centred on the drawn core. The DAC
replica was widened from 1.6 to 2.0 um, which puts the schematic's picks at codes 1 to 6. The
drawn core still shifts the tanks by about eight codes and costs about 3 dB at typ (sparams
with only lna_core extracted, 13.14 dB against 16.10 dB, and 0.48 dB more for the extracted
buffer). Its picks are then 11 at typ and 15, the end of the range, at the slow corners. 2.4 and
1.8 um replicas were tried as well: the extracted typ ripple was 2.09 and 1.89 dB against 1.73
dB at 2.0 um. Over the eight mismatch samples at typ, the extracted macro gives 11.74 dB of
Sdd21 and 2.15 dB of ripple at worst, both outside the specification's limits, where the
earlier design gave 12.21 and 1.76 dB. Both rows stand in signoff/pending until the compact
drawing of the core (gonpeak architecture, section 10.5).

6.7 Targets on the schematic
----------------------------

The table below gives the revision's targets at the five corners, from ``signoff sim
signoff/gonpeak.toml sparams --schematic --corner typ,slow_cold,slow_hot,fast_cold,fast_hot
--samples 0``, and the same command before the revision for comparison. Stage currents, gm and
power come from ``make oppoint`` (doc/oppoint.txt).

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 14 14 14 22

   * - Corner
     - Code
     - Sdd21 (dB), target 14
     - Ripple (dB), target 1.5
     - NF (dB), target 5.4
     - Sdd11 (dB), target -8
     - Before the revision
   * - typ
     - 3
     - 16.15
     - 1.31
     - 5.19
     - -9.45
     - 15.54, 1.63, 4.94, -8.64
   * - slow_cold
     - 6
     - 14.31
     - 1.63 (missed)
     - 5.35
     - -7.70 (missed)
     - 14.83, 1.74, 4.93, -7.08
   * - slow_hot
     - 6
     - 13.54 (missed)
     - 1.38
     - 6.66 (missed)
     - -7.15 (missed)
     - 12.99, 1.41, 6.51, -6.54
   * - fast_cold
     - 1
     - 17.22
     - 1.39
     - 4.15
     - -10.13
     - 14.33, 4.23, 3.81, -7.45
   * - fast_hot
     - 1
     - 16.22
     - 1.25
     - 5.31
     - -9.50
     - 12.82, 2.95, 5.29, -7.69

Against the specification's limits the schematic now misses only the noise figure at slow_hot.
Stage-1 gm spreads -23 to +22 % of typ and the stage currents -41 to +57 %, against 10 %
targets. At slow_hot the stage currents stay within -12 % and stage-1 gm within -15 %. The
spread left is the constant-gm reference's own: with the cascode its current follows the
rppd and the devices' temperature (0.65 of typ at slow_cold, 1.45 at fast_hot), and no share
of rsil met slow_cold and slow_hot together (section 6.2). Power is 35.0 mW at the reset code
and 35.6 mW at code 15.

The misses and their attempts:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Target missed
     - Attempts (scratch sparams unless named)
   * - Sdd21 at slow_hot, 13.54 dB
     - Copies at the stage's conditions (12.99 to 13.77 dB); the supply fix of section 6.3
       (14.11 dB with the 6.4 um feedback resistor); 15 % more stage-1 current (13.77 dB); the 5.6 um feedback resistor of section 6.5 costs about 0.5 dB of it.
   * - Ripple at slow_cold, 1.63 dB
     - The supply fix (2.22 to 1.55 dB); DAC replicas of 1.8, 2.0 and 2.4 um (1.53 to 1.68 dB);
       a half share of rsil in the stage reference (2.11 dB).
   * - Noise figure at slow_hot, 6.66 dB
     - Stage currents restored at slow_hot (6.51 to 6.41 dB); 15 % more stage-1 current
       (6.34 dB); a 240 um stage-1 load (6.61 dB); current reuse in stage 1, which no size
       fits (section 6.1).
   * - Sdd11 at slow_cold and slow_hot, -7.70 and -7.15 dB
     - Feedback resistor 5.6 um (-6.50 to -7.15 dB at slow_hot); Cgd neutralisation of 4 and
       6 um square (-5.4 and -3.9 dB); 15 % more stage-1 current (-6.36 dB).
   * - Stage currents and stage-1 gm within 10 %
     - rppd alone and a half share of rsil in the stage reference; cascoded references; a
       stage reference at L = 0.13 um (scratch bias runs, gm R at slow_hot 0.86 of typ and
       12 % over supply).
   * - Stage-1 load margin at slow_hot, 37 mV
     - Loads of 162, 216 and 240 um (73 mV before the supply fix, 37 and 45 mV after).

6.8 Extracted figures of the revision
-------------------------------------

The table below gives the RF and tone-gain rows with lna_core and the output buffer extracted,
from a clean-clone ``.ci/run`` of this revision (sparams) and from ``signoff sim
signoff/gonpeak.toml wake`` at the five corners (tone gain), both on the drawn layouts that
``make layout`` writes from spice/.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 14 14 14 16

   * - Corner
     - Code
     - Sdd21 (dB)
     - Ripple (dB)
     - NF (dB)
     - Sdd11 (dB)
     - Tone gain (dB)
   * - typ
     - 12
     - 12.49
     - 1.96
     - 5.93
     - -7.85
     - 14.00
   * - slow_cold
     - 15
     - 9.81
     - 2.89
     - 6.23
     - -6.22
     - 10.78
   * - slow_hot
     - 15
     - 9.27
     - 2.26
     - 7.57
     - -6.03
     - 10.83
   * - fast_cold
     - 8
     - 13.72
     - 2.14
     - 4.68
     - -9.46
     - 15.39
   * - fast_hot
     - 8
     - 13.03
     - 1.67
     - 5.89
     - -8.95
     - 14.29

6.9 Wake transient stopping at slow_cold
----------------------------------------

With the cascoded references, the wake bench at slow_cold stopped on 'timestep too small' at
203.5 ns, 15 ns after core_en, with 'trouble with node vground#branch'. Every bias node was
smooth there, and a smaller vb or vbp switch made the run pass or fail by chance, so the cause
is numerical. The wake deck now sets abstol to 100 pA, far below the bias currents that the run
settles. All five corners then complete (wake-up 235.5 to 413.0 ns). A 5 ps step limit and a
1 Tohm shunt on every node also passed, and were not kept because the first doubles the run's
time and the second adds elements to every node.

6.10 CI time of the revision
----------------------------

The clean-clone ``.ci/run`` of this revision took 1719 s (217 CPU minutes) on 8 cores, within
the 30-minute target but up from 1252 s. The macro's rows took 1388 s against 996 s and the
planted faults 255 s against 168 s. The runs were not timed bench by bench, so the share of
the larger bias_gen and of the wake deck's tighter current tolerance in the rise is not known.

7 Compact drawing
=================

lna_core and the output buffer were redrawn as fixed placements (gonpeak architecture, section
10.5). The figures in this section come from the extracted layouts unless they say otherwise.

7.1 Placement
-------------

layout/lna_core.py places every block at coordinates chosen in the script. The p half is the n
half mirrored about x = 0, and the matched groups sit on the axis. The coupling capacitors run
down the outer columns in signal order (stage-1 input, peak-1 coupling, stage-2 input, peak-2
coupling), and each stage's devices sit in the inner column beside the capacitor that feeds
them. The replicas and their capacitors are at the top, and the supply and bias spines run down
the gutter between the columns. Stubs leave the blocks on Metal2, tracks run across on Metal3,
and risers and spines run on Metal4. layout/pcell.py keeps the device, resistor and capacitor
blocks only, and takes its rule values from the kit's technology parameters under the kit's
names.

The core is 169.4 x 167.7 um (28,404 um2, from ``signoff run signoff/lna_core.toml``), against
260 x 272 um before, within the 0.03 mm2 target. The buffer is 98.5 x 91.2 um (8,983 um2,
``signoff run signoff/output_buffer.toml``), against 125 x 98 um. Both cells end SIGNOFF PASS
with their planted layout faults caught by LVS.

7.2 Wiring of the RF nets
-------------------------

The table below gives, for each RF net of the core, the drawn length of its wires, its longest
single run, and the extracted capacitance that the device models do not hold, to vss, to vdd
and to every other net. It was made by ``make layout-core``, ``signoff extract
signoff/lna_core.toml`` and ``python3 layout/netcap.py wiring``. The estimate is the wire load
that the schematic carried before drawing, and the target is 1.5 times that.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 9 9 10 10 13 13

   * - Net (p / n)
     - Drawn (um)
     - Longest (um)
     - vss (fF)
     - vdd (fF)
     - Other (fF)
     - Total (fF)
     - Estimate, target (fF)
     - Status
   * - stage-1 gate
     - 64 / 56
     - 59 / 48
     - 15.7 / 14.9
     - 0.1 / 0.1
     - 9.3 / 12.2
     - 25.2 / 27.2
     - 20, 30
     - met
   * - mid
     - 116 / 103
     - 67 / 55
     - 28.6 / 28.3
     - 19.7 / 19.7
     - 24.4 / 22.2
     - 72.7 / 70.2
     - 20, 30
     - missed
   * - peak-1 port
     - 92 / 92
     - 63 / 63
     - 15.0 / 15.1
     - 0.9 / 0.9
     - 19.8 / 18.4
     - 35.7 / 34.4
     - 15, 22.5
     - missed
   * - peak-1 X
     - 31 / 31
     - 21 / 21
     - 2.2 / 2.2
     - 0.5 / 0.5
     - 7.9 / 7.4
     - 10.6 / 10.1
     - 5, 7.5
     - missed
   * - stage-2 gate
     - 66 / 58
     - 61 / 50
     - 17.2 / 16.6
     - 0.1 / 0.1
     - 8.0 / 9.7
     - 25.3 / 26.4
     - 20, 30
     - met
   * - out
     - 76 / 65
     - 63 / 52
     - 16.8 / 16.8
     - 0.2 / 0.2
     - 11.8 / 9.1
     - 28.8 / 26.1
     - 20, 30
     - met
   * - peak-2 port
     - 112 / 112
     - 70 / 70
     - 27.1 / 27.0
     - 2.9 / 2.9
     - 18.6 / 20.1
     - 48.7 / 50.1
     - 15, 22.5
     - missed
   * - peak-2 X
     - 47 / 47
     - 24 / 24
     - 3.3 / 3.3
     - 0.9 / 0.9
     - 9.3 / 9.5
     - 13.6 / 13.8
     - 5, 7.5
     - missed

The longest runs are the risers from the outer capacitor column to the devices, 50 to 70 um,
above the 50 um of the plan. Most of what misses lies inside the blocks, not on the routes.
The stage-1 load and common-source device, extracted alone from the same blocks (scratch
Magic extraction of one interdigitated group with labelled stubs), give 19.6 fF from mid to
vdd and 15.0 fF from mid to vss. Each drain strip's Metal1 faces a source strip across every
gate, about 0.1 fF per um of width, so that part follows the device widths and not the
drawing. The ports carry the Metal5 bottom plates of the 26 and 40 um coupling capacitors over
the substrate.

The bias and control lines cross the RF channels at right angles, except where their tracks run
beside an RF pair in the same channel. With the p and n tracks of a pair in fixed rows, a line
couples unequally to the nearer one. vbp gave 4.6 fF to mid_p and 7.3 fF to mid_n. A vbp track
between mid_p and mid_n balanced it (14.1 and 12.2 fF), and pd between the port tracks
balanced its coupling within 2 %, but both put two to thirteen times more capacitance on the RF
nets. The mid pair now swaps rows at the axis, one crossing on Metal2 and the other on Metal4,
so vbp runs beside each for the same length. The same swap was tried on the port pairs of both
inductors and on the stage-2 gate and output pairs, and on the stage-1 gate pair. The table
below gives the couplings that are above 0.05 fF and outside 10 % with fixed rows, from a
scratch sum of the extracted capacitors between each line and each half.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Line and pair
     - Fixed rows, p / n (fF)
     - Swapped rows, p / n (fF)
   * - vbp, mid
     - 4.56 / 7.30
     - 6.82 / 6.73 (drawn)
   * - pd, peak-1 port
     - 0.89 / 0.46 (drawn)
     - 0.80 / 0.76
   * - pd, peak-2 port
     - 0.38 / 0.72 (drawn)
     - 0.63 / 0.60
   * - vtune, out
     - 0.20 / 0.23 (drawn)
     - 0.20 / 0.20
   * - vtune, stage-2 gate
     - 0.14 / 0.17 (drawn)
     - 0.14 / 0.14
   * - vbp, stage-1 gate
     - 0.23 / 0.27 (drawn)
     - 0.23 / 0.27

The swapped mid pair costs nothing (12.90 dB of Sdd21 at typ, code 8, against 12.89 dB), but
each of the other swaps cost 0.03 to 0.04 dB, and all of them together 0.11 dB at typ and
0.05 dB at slow_hot (``signoff sim signoff/gonpeak.toml sparams`` at each corner, lna_core and
the output buffer extracted). With all of them the worst of the eight mismatch samples fell to
11.996 dB against the 12 dB row, where the mid swap alone leaves 12.05 dB. Only the mid pair
swaps, so pd still couples unequally to the ports, by 0.43 and 0.34 fF, and vtune to the
stage-2 pairs by 0.03 fF. pd is a DC line held by a 2 um inverter and vtune is decoupled by
0.2 pF, so these differences carry no RF signal. vbp to the stage-1 gates stays 0.04 fF apart
with either order of their tracks, and was not traced further.

7.3 Where the drawing loss goes
-------------------------------

The compact drawing raised Sdd21 at typ only from 12.49 to 12.84 dB (``signoff sim
signoff/gonpeak.toml sparams --corner typ``, DAC replica of 2.0 um, code 12), against 16.15 dB
on the schematic. The wiring capacitors of lna_core were then deleted by net group in scratch
copies of that run folder, and benches/sparams.py was rerun on each copy. The table below
gives the result.

.. list-table::
   :header-rows: 1
   :widths: 34 22 16 28

   * - Capacitors deleted
     - Removed, both halves (fF)
     - Code
     - Sdd21 minimum (dB)
   * - none
     - 0
     - 12
     - 12.84
   * - stage-1 gate
     - 51
     - 12
     - 12.93
   * - mid
     - 138
     - 11
     - 13.40
   * - half of every mid capacitor
     - 69
     - 12
     - 12.96
   * - peak-1 port
     - 66
     - 11
     - 13.12
   * - stage-2 gate
     - 50
     - 12
     - 13.05
   * - out
     - 52
     - 11
     - 13.24
   * - peak-2 port
     - 94
     - 9
     - 13.39
   * - both X nodes
     - 48
     - 7
     - 13.20
   * - both cross-pair gates
     - 49
     - 11
     - 13.15
   * - every capacitor of lna_core
     - 848
     - 4
     - 15.25

Each group is worth 0.1 to 0.6 dB, and no single net holds the loss. With every wiring
capacitor of the core deleted, the macro still sits 0.9 dB below its schematic, which is the
extracted buffer and the finger-level devices. The target of 1 dB between the drawn macro and
its schematic is therefore out of reach for this circuit by drawing alone. Thinner drain
contacts, which would cut the Metal1 coupling inside the stage-1 devices, were priced by the
half-mid row above at about 0.1 dB and were not drawn.

7.4 Trim centre on the drawn core
---------------------------------

With the 2.0 um DAC replica the drawn core picked code 12 at typ and ran out of range at the
slow corners (code 15, edge difference still -0.76 dB at the tester), where the ripple reached
2.80 dB at slow_cold. The replica was narrowed to 1.7 um (picks 10, 14 and 6 at typ, slow_hot
and fast_hot) and then to 1.5 um. At 1.5 um the drawn core picks code 8, the reset code, at
typ, 12 at the slow corners and 4 at the fast ones. The slow_cold ripple fell to 2.32 dB and
the fast_cold ripple to 1.73 dB, and Sdd21 at typ rose to 12.89 dB (``signoff sim
signoff/gonpeak.toml sparams`` at each corner). The schematic now picks code 0 at typ and 2 at
slow_hot (15.73 and 13.51 dB, ``signoff sim ... sparams --schematic``), so its own ripple
target is given up in favour of the drawn macro.

The table below compares the schematic and the drawn macro at typ and slow_hot, each at its own
pick and both at the reset code (``sdd21_reset_min_db`` of the sparams bench, Sdd21 at the
ports).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Schematic, own pick (dB)
     - Extracted, own pick (dB)
     - Both at code 8 (dB)
   * - typ
     - 15.73 (code 0)
     - 12.89 (code 8)
     - 9.39 and 12.89
   * - slow_hot
     - 13.51 (code 2)
     - 9.67 (code 12)
     - 10.33 and 9.47

The drawn macro sits 2.84 dB below its schematic at typ and 3.84 dB at slow_hot, each at its
own pick, against the 1 dB target.

The slow_cold ripple was then tried against the DAC's centre and step with every RF pair of the
core swapped (section 7.2), with ``signoff sim signoff/gonpeak.toml sparams`` at slow_cold and
typ on scratch edits of spice/tune_dac.sp. The table below gives the result. No replica width
or string step brings the ripple under 2 dB, because the inductance drifts from the tester's
conditions to 1.08 V and -40 C (section 6.7) by more than a code's worth.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - DAC replica and segment
     - slow_cold code, ripple (dB)
     - slow_cold Sdd21 (dB)
     - typ code, Sdd21 (dB)
   * - 1.1 um, 1.2 um segments
     - 7, 2.14
     - 10.32
     - not run
   * - 1.2 um, 1.2 um segments
     - 9, 2.02
     - 10.35
     - not run
   * - 1.3 um, 1.2 um segments
     - 10, 2.15
     - 10.32
     - 6, 12.80
   * - 1.4 um, 1.2 um segments
     - 11, 2.24
     - 10.30
     - 7, 12.84
   * - 1.5 um, 1.2 um segments (spice/)
     - 12, 2.29
     - 10.28
     - 8, 12.84
   * - 1.5 um, 1.0 um segments
     - 14, 2.21
     - 10.30
     - 9, 12.83
   * - 1.3 um, 1.0 um segments
     - 11, 2.27
     - 10.29
     - 7, 12.69

The 1.5 um replica with 1.2 um segments stays in spice/, because it keeps the typical pick on
the reset code.

7.5 Drawing failures
--------------------

The fixed placement met these failures while it was drawn. Each was found by ``signoff run
signoff/lna_core.toml --only drc`` or by the script's own checks, and fixed as given.

- Via pads wider than the track narrowed the space to the next track below the Metal3 and
  Metal2 minimum (M2.b, M3.b). Each pad now keeps to its stub's width and the track's height.
- The one-sided cross-pair capacitor of peak 2 overlapped a stub of the supply row beside it.
  It was moved to its own column at 13.6 um from the axis.
- In the trial with pd between the peak-1 port tracks (section 7.2), a 0.7 um track pitch left
  0.2 um between two Metal2 stubs that end facing each other (M2.b). Moving the x track 0.05
  um cleared it, and the trial was then dropped for its added capacitance.
- In the trial with vbp between the mid tracks, mid_n's track fell below the end of an upward
  mid_n stub of the peak-1 coupling capacitor. The script refuses such a track ("lies behind
  its stub end"), and the channel's tracks were packed at 0.6 um to fit.

7.6 Power-down rail of the bias header
--------------------------------------

In power-down the header's output, core_supply, had no DC path. Every device on it was an off
PMOS, so leakage alone held it at 0.2 to 0.3 V, and the gate clamps, whose sources sit on this
rail, had almost no drive. At typ and fast_hot the mirror gates stayed near vss (4 to 9 mV),
so the mirrors sat partly on. A minimum NMOS pull-down gated by bias_off, as the header is, now
holds the rail at vss whenever the header is off (0.1 mV at most). The power-down current is
unchanged (0.030 uA at typ, 1.81 uA at fast_hot, ``signoff sim signoff/gonpeak.toml pdown``),
and the wake bench at typ still meets every row (297 ns).

The operating point at ss, 1.08 V and -40 C now converges (0.0013 uA). The pdown bench declares
its figure as printed in uA, because signoff's unit check refused a figure of a nanoamp. The
whole deck still converges only through ngspice's dynamic gmin stepping, at every corner, and
this is numerical. A single kit flip-flop (sg13g2_dfrbpq_1) held in reset fails plain Newton on
its own at tt and 27 C, and neither a larger gmin nor rshunt mends the whole deck. In scratch
operating points at ss with the pull-down, the deck fails at -40 C and 1.20 V and at -50 C and
1.08 V, where it converged before, and at -50 and -55 C and 1.02 V, where it failed before too.
Of these only -40 C lies within the specification's ranges, at a supply and temperature that no
bench runs. A first guess of the logic's reset state (.nodeset) was not tried.

7.7 Extracted figures of the compact drawing
--------------------------------------------

The table below gives the RF and tone-gain rows with the compact lna_core and output buffer
extracted and the mid pair swapped (section 7.2), from the clean-clone ``.ci/run`` of this
revision (``signoff run signoff/gonpeak.toml``, sparams and wake benches). Over the eight
mismatch samples at typ, Sdd21 is 12.05 dB and the ripple 1.96 dB at worst (sample 5), so both
mismatch rows are met again.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 14 14 14 16

   * - Corner
     - Code
     - Sdd21 (dB)
     - Ripple (dB)
     - NF (dB)
     - Sdd11 (dB)
     - Tone gain (dB)
   * - typ
     - 8
     - 12.90
     - 1.82
     - 5.87
     - -7.89
     - 14.25
   * - slow_cold
     - 12
     - 10.34
     - 2.32
     - 6.23
     - -6.25
     - 12.10
   * - slow_hot
     - 12
     - 9.67
     - 1.94
     - 7.53
     - -6.06
     - 11.37
   * - fast_cold
     - 4
     - 14.20
     - 1.73
     - 4.62
     - -9.50
     - 14.94
   * - fast_hot
     - 4
     - 13.61
     - 1.33
     - 5.81
     - -9.02
     - 13.49

7.8 CI time of the compact drawing
----------------------------------

The clean-clone ``.ci/run`` of the final revision took 1571 s on 8 cores, within the 30-minute
target: 1235 s for the macro's rows, 207 s for its planted faults, and under a minute for the
four drawn cells' own sign-off runs. Earlier runs of the compact drawing took 1545 to 1792 s
with the same figures. In those the stability bench's decks, which run at nice 19 beside the
wake transients, were the last to finish at every corner, and the spread between runs was not
explained.

7.9 Tune DAC and bias generator drawn as leaves
-----------------------------------------------

tune_dac and bias_gen are drawn by layout/tune_dac.py and layout/bias_gen.py with the same
fixed placement on the blocks of layout/pcell.py, so every analog block of the macro is drawn.
In the DAC the 15 muxes of the switch tree stand in one
column in tree order at a 4 um pitch, so each mux sits between the two it selects from. The 17
string segments stand beside the column, all the same way up at the row pitch with a shorted
dummy at each end, and each tap lies level with its row. Both 12 um capacitors lie over the
upper rows and the replica, which are drawn no higher than Metal4. Their Metal5 plates, each
13.2 um wide and side by side over 15.3 um, stand 0.6 um apart, the least space that rule Mn.f
allows beside a line wider than 10 um over a run of more than 10 um. The kit's KLayout deck
does not hold this space: run by itself (run_drc.py, main deck) and in signoff's drc, it
reported no M5.f error with the plates 0.5 um apart. The script's placement holds it, and the
drawn cell's outline and area are the same either way. In the bias generator the
three 26 um capacitors hang from the top edge over the diode row, where the vb and vbn units
each fill one row and the four vbg units share an isolated p-well, and the 36 um vbp capacitor
stands beside them. Each reference's PMOS pair sits side by side with its cascode copy and its
first mirror copy next to it. The kit's rsil PCell draws no bends, so the rsil quarter of the
tune reference's resistor is drawn by hand in four legs, cut so that Magic reads the
schematic's 72 um. A first draft drew the tune cascode's 32 um diode in 8 fingers instead of
the schematic's 2, which alone raised the tune current by 2 %; every device now keeps the
schematic's finger count.

Each leaf has a configuration of kind analog with the three corners of the other drawn cells
and one row of its own, which locks nothing. The table below gives them from ``signoff run
signoff/tune_dac.toml`` and ``signoff run signoff/bias_gen.toml`` in the clean-clone CI run of
this revision. Both end SIGNOFF PASS with zero DRC errors and an LVS match.

.. list-table::
   :header-rows: 1
   :widths: 14 12 40 10 10 10 10

   * - Cell
     - Area (um2)
     - Row
     - typ
     - slow_cold
     - fast_hot
     - Limit
   * - tune_dac
     - 2,378
     - least step between adjacent codes, string fed by an ideal 25 uA sink (mV)
     - 9.46
     - 10.26
     - 8.67
     - at least 6
   * - bias_gen
     - 12,771
     - largest shift of the tune current into 0.6 V over 1.08 to 1.32 V from its value at 1.2 V (%)
     - 4.05
     - 5.67
     - 3.27
     - at most 8

The bias generator's row is looser than the 2 % that the inductance-tracking target asks of
the stage-2 tune current (section 6.3), which stays in signoff/pending.

Magic writes one MOS instance a finger, 343 in bias_gen and 278 in tune_dac against 80 and 94
devices in their schematics. With those netlists in the macro, the first clean-clone CI run
failed: the wake bench at typ passed its 20-minute limit and the stability bench its
30-minute limit. A script then joined each device's parallel fingers into one instance of
their summed width, finger count and junction areas, kept every extracted capacitor, and was
given to signoff as the leaves' own extraction, which signoff matched against the schematics.
Run alone on one thread, the wake bench at typ took 754 s with both leaves from their
schematics, 791 s with the merged netlists, and more than 933 s with Magic's, when it was
stopped. The macro's figures at typ did not move at the digits given, start-up at typ went
from 21.3 to 19.1 ns and wake-up from 282.7 to 285.2 ns. The second clean-clone CI run with the
merged leaves still took 1854 s, over the 30-minute target, because every transient bench ran
about a fifth longer (stability 1480 s against 1260 s, wake 830 s against 680 s). The planted
fault startup_removed, a patch of spice/bias_gen.sp, could no longer be caught either, because
the extracted bias generator keeps its start-up and no longer matches the patched schematic.
The macro therefore simulates tune_dac and bias_gen from their schematics again, and each leaf
is signed off on its own. The pending row leaves_in_macro holds this.

The mismatch samples moved with the leaves' netlists. The kit draws mismatch per device
instance in the order of the netlist, with signoff's fixed seed for each sample, so the draws
that fall on the core and the buffer change whenever a leaf's instances change, although the
circuit is the same. The table below gives the worst of the eight samples at typ for each
netlist (``signoff sim signoff/gonpeak.toml sparams --corner typ``).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Netlist
     - Sdd21 worst (dB)
     - Ripple worst (dB)
   * - lna_core and buffer extracted, fixed rows (CI of the last revision)
     - 12.05 (sample 5)
     - 1.96 (sample 5)
   * - the same, with bias_gen extracted
     - 12.24 (sample 7)
     - 2.04 (sample 7)
   * - every RF pair swapped, with tune_dac extracted
     - 11.82 (sample 5)
     - 2.04 (sample 5)
   * - every RF pair swapped, every analog block from Magic's netlists
     - 12.37 (sample 7)
     - 1.995 (sample 5)
   * - every RF pair swapped, leaves merged
     - 12.30 (sample 8)
     - 1.983 (sample 8)
   * - every RF pair swapped, lna_core and buffer extracted
     - 11.996 (sample 5)
     - 1.92 (sample 5)
   * - mid pair swapped, lna_core and buffer extracted (signed off)
     - 12.05 (sample 5)
     - 1.96 (sample 5)

Three of the seven draws miss one of the two rows, so their margin against mismatch is thin,
although the nominal figures are 0.9 dB and 0.2 dB inside the limits.

7.10 Rows out of reach
----------------------

The rows below are still missed with lna_core and the output buffer extracted. Each has at least
three recorded attempts, and the analysis of each puts it out of reach of this circuit at 1.08 V
without a change of architecture. The figures are the best extracted ones, from the clean-clone
``.ci/run`` of this revision.

.. list-table::
   :header-rows: 1
   :widths: 14 20 40 26

   * - Row
     - Best extracted, worst corner
     - Attempts (section)
     - Why it is out of reach
   * - Sdd21
     - 9.67 dB at slow_hot (10.34 at slow_cold)
     - stage-2 device widened (4.7); stage-2 load raised by 15 % (4.8); 15 % more stage-1
       current, copies at the stage's conditions and the supply fix (6.7); second floorplan
       (4.8) and compact drawing (7.1 to 7.3)
     - the schematic gives 13.51 dB at slow_hot, and the drawn macro sits 3.84 dB below it;
       with every wiring capacitor of the core deleted it still sits 0.9 dB below (7.3)
   * - Ripple
     - 2.32 dB at slow_cold
     - stronger stage-1 inductor and rsil shares (4.5, 4.7); supply fix and DAC replicas
       (6.3, 6.6, 6.7); DAC replica and string step on the drawn core (7.4); self-cascoded
       reference (4.9), which met the row but failed start-up
     - the stage-2 inductance drifts by +9 % from the tester's conditions to 1.08 V and -40 C,
       more than a code's worth, and no DAC centre or step holds it (7.4)
   * - Noise figure
     - 7.53 dB at slow_hot
     - 15 % more stage-1 current (4.7, 6.7); stage currents restored at slow_hot and a 240 um
       load (6.7); feedback resistor against Sdd11 (6.5); current reuse in stage 1 (6.1)
     - the schematic gives 6.67 dB at slow_hot; the stage-1 device and its PMOS load carry equal
       shares of the excess noise, and at 1.08 V the load cannot run at a lower gm (4.8)
   * - Sdd11
     - -6.06 dB at slow_hot
     - Cgd neutralisation (4.7, 6.5); feedback rppd of 4, 5 and 5.6 um (4.7, 6.5); 15 % more
       stage-1 current (4.7, 6.5)
     - the schematic meets it at -7.15 dB with the 5.6 um resistor, which trades against the
       noise figure row (6.5); the drawn stage-1 gate and mid nodes take the rest (7.2)
   * - Tone gain
     - 11.37 dB at slow_hot
     - the Sdd21 attempts above
     - it follows the Sdd21 shortfall at the same corner
