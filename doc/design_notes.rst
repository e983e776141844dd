=====================
gonpeak design notes
=====================

Each design failure met on the way is kept here with its cause and its fix. Figures name the
run that made them and come from the schematic with estimated wire loads unless stated.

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
larger than planned. This stays open in signoff/pending.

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
saturation does not copy its operating point. This stays open in signoff/pending.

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
