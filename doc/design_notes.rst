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

``make oppoint`` shows the tune PMOS of both inductors at a VSD of 17 to 109 mV, against the
100 mV margin above saturation that the headroom table asks for at slow_cold, 1.08 V. X sits
near 1.0 V because the port rests at 0.45 to 0.53 V and the follower's VGS, with body effect,
is about 0.5 V. The inductor still peaks, because the triode PMOS acts as a resistive pull-up
whose conductance follows vtune, but its loss at X is larger than planned and the tune range
only moves the lower band edge. This stays open in signoff/pending.

A run of the operating point at all five corners (the ``make oppoint`` deck with the five
corners of the limits file, code 8) shows the cost. The tune current is 10 uA at slow_cold,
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
