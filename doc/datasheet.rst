=====================================================
gonpeak 3.1 to 4.8 GHz inductorless receive LNA
=====================================================

1 Description
=============

gonpeak is a differential low-noise amplifier hard macro for the receiver of a UWB secure
ranging radio, built in IHP SG13G2 from sg13_lv MOS, rppd resistors and cap_cmim capacitors
only, with no spiral inductor. Two pseudo-differential common-source stages carry the gain.
Each stage is peaked by a Q-enhanced active inductor, a differential pair of common-gate and
common-source gyrator-C cells (Malek and Saini, *Designing a fully integrated low noise
Tunable-Q Active Inductor for RF applications*, Section V) with a cross-coupled PMOS pair
across them that cancels part of the cells' loss (Reja, *Design of Active CMOS Multiband
Ultra-Wideband Receiver Front-End*, Sections 3.1 and 4.3). A PMOS tune source sets the
inductor's current, and its gate voltage vtune comes from a 4-bit rppd string DAC. A production
test picks the code that levels the band edges. A source-follower buffer drives the mixer's
transconductors. The follower sits in an isolated p-well with its body on its output. Two
cascoded constant-gm references, one for the stages and one for the tune current, and a 32 MHz
sequencer wake the macro from a microamp power-down.

The block diagram below shows the signal path and the blocks that serve it. lna_core is the
drawn and extracted part of the macro.

::

                      vtune (tune_dac <- trim0..trim3)
                        |                            |
   inp -||-+-[lna_input_stage]-+--[lna_gain_stage]---+--[output_buffer]-- outp
   inn -||-+  Rf, PMOS load    |  cap_cmim in,       |   follower          outn
           cap_cmim            ||  rppd load         ||
                       [active_inductor]     [active_inductor]
                       \___________ lna_core (drawn) ____________/
   en, clk --> and2 clock gate --> gonpeak_sequencer --> bias_en, core_en, ready
               bias_gen (two constant-gm cores, start-up, headers, clamps) --> vbp vb vbg vbn ib_dac pd

The blocks are listed below with their supply current at typ (1.2 V, 27 C, reset code), from
the operating points of ``make oppoint`` on the schematic (doc/oppoint.txt). lna_core's share
is the macro's 29.45 mA less the other blocks'.

.. list-table::
   :header-rows: 1
   :widths: 20 58 22

   * - Block
     - Content
     - Current (mA)
   * - lna_input_stage
     - per side: cap_cmim input coupling, NMOS common source, rppd feedback resistor, PMOS
       current-source load
     - 21.27, the four blocks of lna_core together
   * - active_inductor
     - per side: cap_cmim coupling, PMOS tune source, common-gate and common-source NMOS;
       PMOS cross pair with AC-coupled gates; a half-cell replica for the common-gate bias
     -
   * - lna_gain_stage
     - per side: cap_cmim coupling, rppd gate bias, NMOS common source, rppd load
     -
   * - output_buffer
     - per side: cap_cmim coupling, rppd gate bias, NMOS follower in an isolated p-well with
       its body on its output, NMOS sink
     - 7.28
   * - bias_gen
     - stage reference (rppd) and tune reference (rppd and rsil), each cascoded and with its
       own start-up, copies at each stage's density, PMOS headers, clamps on every bias line
     - 0.90 with tune_dac
   * - tune_dac
     - replica of the tune source at its own VSD, 16-segment rppd string, switch tree
     -
   * - gonpeak_sequencer
     - synchroniser and counter in kit cells, routed by the kit's OpenROAD flow
     - leakage only

2 Pins
======

The macro has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - RF inputs, AC-coupled on chip, so the board's balun may hold them at ground
   * - outp, outn
     - output
     - RF outputs, about 0.3 V DC, for an AC-coupled mixer
   * - en
     - input
     - enable, asynchronous to clk. Low is power-down. en must stay low until vdd is within
       1.08 to 1.32 V, so that every wake-up starts from the sequencer's reset
   * - clk
     - input
     - 32 MHz clock, may run in power-down, where only a gated AND cell sees it
   * - trim0 to trim3
     - input
     - tune code, trim0 the least significant bit, static while enabled; the reset code is 8
   * - ready
     - output
     - asserted once the output has settled
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

3 Electrical characteristics
============================

The conditions of every figure are those of the benches. Each input is driven from a 50 ohm
port through a 150 fF pad, in antiphase, and each output sees the mixer's transconductor pair
in parallel with a 50 ohm port behind a DC block. The five corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 18 28

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - typ
     - tt
     - 1.20
     - 27
     - typ
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - fast_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - fast_hot
     - ff
     - 1.32
     - 85
     - bcs

The table below gives each figure at typ and its least and greatest value over the five corners,
and over eight fixed-seed mismatch samples at typ where a row asks for them. Every figure comes
from the clean-clone CI run (``.ci/run`` on a fresh clone of this release, 24 December 2026),
with lna_core and output_buffer simulated from their extracted layouts (capacitance only) and
bias_gen, tune_dac and the logic cells from their schematics. The RF rows are taken at the code
that the production trim picks (section 4). A row marked open misses its limit at some corner
and stands in signoff/pending (section 10).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 14 12 10

   * - Parameter
     - typ
     - Least
     - Greatest
     - Worst at
     - Limit
     - Status
   * - Sdd21, 3.1 to 4.8 GHz, trimmed code (dB)
     - 12.90
     - 9.67
     - 14.20
     - slow_hot
     - at least 12
     - open
   * - Sdd21 over 8 mismatch samples at typ (dB)
     -
     - 12.05
     - 13.29
     - sample 5
     - at least 12
     - met
   * - Gain ripple after trim (dB)
     - 1.82
     - 1.33
     - 2.32
     - slow_cold
     - at most 2
     - open
   * - Gain ripple over 8 mismatch samples (dB)
     -
     - 1.66
     - 1.96
     - sample 5
     - at most 2
     - met
   * - Noise figure at 4.8 GHz, from .noise (dB)
     - 5.87
     - 4.62
     - 7.53
     - slow_hot
     - at most 6
     - open
   * - Sdd11, 3.1 to 4.8 GHz (dB)
     - -7.89
     - -9.50
     - -6.06
     - slow_hot
     - at most -7
     - open
   * - Mixed-mode Rollett K, 0.1 to 20 GHz, every code
     - 59.4
     - 47.6
     - 87.3
     - fast_cold
     - at least 1
     - met
   * - Kicked transient, late to early peak, every code
     - 0.0029
     - 0.0019
     - 0.0037
     - slow_cold
     - at most 0.1
     - met
   * - Bias start-up (ns)
     - 21.3
     - 10.5
     - 71.0
     - slow_cold
     - at most 100
     - met
   * - Tone gain after wake-up, reset code (dB)
     - 14.25
     - 11.37
     - 14.94
     - slow_hot
     - at least 12
     - open
   * - Wake-up, en to within 1 dB of settled (ns)
     - 284.2
     - 249.7
     - 320.0
     - slow_cold
     - at most 500
     - met
   * - Power-down supply current, fast_hot, clock running (uA)
     -
     -
     - 1.81
     - fast_hot
     - at most 2
     - met
   * - Active power after ready (mW)
     - 35.00
     - 19.89
     - 57.25
     - typ only
     - at most 37
     - met
   * - Sdd21, trimmed code, typ only (dB)
     - 12.90
     -
     -
     -
     - at least 15
     - stretch, missed
   * - Input 1 dB compression, from the model (dBm)
     - -20.30
     - -22.71
     - -16.53
     - slow_cold
     - at least -22
     - stretch, missed

The active power is held to its limit at typ only. The other corners are given for
information, and fast_hot draws the most because the constant-gm references follow temperature
and process.

4 Trim
======

The tester trims each die at 1.2 V and 27 C. It measures Sdd21 at 3.1 and 4.8 GHz at all 16
codes, keeps the code with the least difference between the two, and takes the lower code on
a tie. The code then holds at every supply and temperature. The sparams bench repeats this at
each corner's process and passives, and measures the corner with the picked code. The
code-picking function is ``measure.trim.pick_code`` and has its own tests.

The picker's input is the edge difference at each code, Sdd21 at 4.8 GHz less Sdd21 at
3.1 GHz in dB. The sparams bench prints it as ``edge_difference_db_code_0`` to
``edge_difference_db_code_15``, and ``make datasheet-trim`` copies the values of the typical
corner from the last ``make main`` into this section. ``benches/datasheet_runs.py trim FOLDER``
copies them from another sparams run folder, here that of the clean-clone CI run.

.. trim input begin

The table below gives the picker's input from the sparams run at typ in ``make main`` (extracted
lna_core, output_buffer, other blocks schematic), where it picked code 8.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Code
     - Edge difference (dB)
     - Code
     - Edge difference (dB)
   * - 0
     - -4.33
     - 8
     - -0.02
   * - 1
     - -4.02
     - 9
     - 0.71
   * - 2
     - -3.64
     - 10
     - 1.44
   * - 3
     - -3.18
     - 11
     - 2.16
   * - 4
     - -2.66
     - 12
     - 2.85
   * - 5
     - -2.07
     - 13
     - 3.52
   * - 6
     - -1.42
     - 14
     - 4.15
   * - 7
     - -0.74
     - 15
     - 4.74

.. trim input end

The table below gives the picked code and the ripple across the band before trim (at the
reset code 8) and after it, from the clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 20 16 22 22 20

   * - Corner
     - Picked code
     - Ripple at code 8 (dB)
     - Ripple after trim (dB)
     - Sdd21 minimum (dB)
   * - typ
     - 8
     - 1.53
     - 1.81
     - 12.89
   * - slow_cold
     - 12
     - 3.72
     - 2.32
     - 10.33
   * - slow_hot
     - 12
     - 3.03
     - 1.94
     - 9.67
   * - fast_cold
     - 4
     - 4.04
     - 1.73
     - 14.20
   * - fast_hot
     - 4
     - 2.87
     - 1.33
     - 13.60

The trim levels the band edges at 1.2 V and 27 C. The DAC is centred on the drawn core, so
the tester picks the reset code at typ, 12 at the slow corners and 4 at the fast ones, with
three or more codes of margin at each end. The code kept at 1.2 V and 27 C does not hold at
1.08 V and -40 C, where the stage-2 inductance rises (design notes, section 7.4), and the slow
corners' band stays short of 12 dB, as Figure 2 shows. On the schematic alone, which picks
code 0 at typ and 2 at slow_hot, Sdd21 is 15.73 dB at typ and 13.51 dB at slow_hot.

Figure 1 shows Sdd21 over frequency at every code at typ, and Figure 2 at slow_hot, the corner
with the lowest in-band Sdd21 at its picked code. Figure 3 shows Sdd11 and Figure 4 the noise
figure across the band at the picked code of every corner. The four figures were drawn by
``make plots`` from its own ``signoff sim`` runs, with lna_core and the output buffer extracted.

.. figure:: sdd21_typ.png

   Figure 1. Sdd21 at every code, typ (extracted lna_core and output buffer,
   ``make plots``)

.. figure:: sdd21_worst.png

   Figure 2. Sdd21 at every code, slow_hot (extracted lna_core and output buffer,
   ``make plots``)

.. figure:: sdd11.png

   Figure 3. Sdd11 at the picked code of each corner (extracted lna_core and output
   buffer, ``make plots``)

.. figure:: noise_figure.png

   Figure 4. Noise figure at the picked code of each corner, from .noise with the source at
   290 K (extracted lna_core and output buffer, ``make plots``)

5 Power-down and wake-up
========================

With en low, bias_gen turns its headers off and clamps every bias line, vtune is pulled to vdd,
and each inductor's X node is clamped to vss. The clock reaches the logic only through a kit
AND cell gated by en, so nothing toggles in power-down. The power-down bench simulates the
routed sequencer netlist from ``make flow`` in kit cells, with the clock running.

When en rises, the sequencer counts gated clock cycles (31.25 ns). It asserts bias_en after the
two-stage synchroniser, core_en four cycles later, and ready six cycles after that. The wake
bench runs the whole macro with the sequencer in Icarus through d_cosim and a -40 dBm 4 GHz
tone on each input. The wake-up time runs from en until the output is within 1 dB of its
settled amplitude. The timing below comes from the clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Event, time after en
     - typ
     - slow_cold
     - slow_hot
     - Limit
   * - bias_en to core_en
     - 4 cycles
     - 4 cycles
     - 4 cycles
     -
   * - ready asserted (ns)
     - 355.4
     - 355.5
     - 355.5
     -
   * - output within 1 dB of settled (ns)
     - 284.2
     - 320.0
     - 313.7
     - at most 500

The output settles before ready at every corner.

.. figure:: wake_typ.png

   Figure 5. Wake-up at typ, -40 dBm 4 GHz tone per side, reset code (extracted lna_core and
   output buffer, ``make plots``, wake trace at typ)

6 Stability
===========

Each active inductor is a loop with gain, and its cross pair adds negative resistance. The
stability bench computes the mixed-mode Rollett K of the whole macro from a 4-port .sp from 0.1
to 20 GHz at all 16 codes, and kicks stage 1's positive output with a 100 ps, 50 uA current
pulse at each code (trapezoidal integration in 8 ps steps), then compares the output peak 18 to
20 ns after the kick with the peak in the first 2 ns. Figure 6 shows K at every code at typ and the least over the codes at each
corner. The least K over every code, corner and frequency is 47.6 (fast_cold), and the worst
kick ratio is 0.0037 (slow_cold) against a limit of 0.1, from the clean-clone CI run. Over 30
fixed-seed mismatch samples at typ the worst kick ratio is 0.0032 (code 15, seed 1015), from
``make kick-montecarlo SAMPLES=30`` on this revision (section 9).

.. figure:: rollett_k.png

   Figure 6. Mixed-mode Rollett K, the lesser of the dd and cc modes (extracted lna_core and
   output buffer, ``make plots``)

7 Layout
========

lna_core is drawn by one klayout.db script, layout/lna_core.py, which places the kit's PCells
at fixed coordinates with every size read from the schematic, and wires each net on explicit
tracks. Both halves mirror about the core's axis, each cross-coupled pair is a 2 x 2
common-centroid quad with dummies, and the stage devices are interdigitated. The coupling
capacitors run down the outer columns in signal order beside the devices they feed, and the
supply and bias spines run down the gutters between the columns. ``signoff run
signoff/lna_core.toml`` finds no DRC error, matches LVS, and meets the core's gain row (at
least 10 dB at 4 GHz into the buffer) at typ, slow_cold and fast_hot. The output buffer is drawn
by layout/output_buffer.py on the same block module. Each follower sits in its own isolated
p-well (nBuLay under an NWell ring on vdd) with its body on its output, the two wells mirrored
about the axis, and the sinks are interdigitated. ``signoff run signoff/output_buffer.toml``
finds no DRC error, matches LVS, and meets the buffer's own gain row (at least -6 dB into the
mixer and a 50 ohm port) at the same three corners. tune_dac and bias_gen are drawn as leaves
by layout/tune_dac.py and layout/bias_gen.py in the same way. Each has its own configuration,
which finds no DRC error, matches LVS, and meets one row of the block alone at the same three
corners: the DAC's least step between adjacent codes (at least 6 mV) and the tune current's
shift over supply (at most 8 %). lna_core and output_buffer are extracted in every row of
section 3, and the sparams bench counts them in its own netlist (``extracted_cells``, at least
2), because signoff's tables label every row of the macro "on the schematic". The leaves are
simulated there from their schematics, because with their extractions the macro's transient
benches took the sign-off past its time target (design notes, section 7.9). The wiring of each
RF net, its capacitance against the estimate and where the drawing loss goes are given in the
design notes, section 7.

.. drawn-cell areas begin

The table below gives the area of each drawn cell from its own sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 22 16 22 40

   * - Cell
     - Area (um2)
     - Sign-off verdict
     - Layout SHA-256, first 16 digits
   * - lna_core
     - 28,404
     - PASS
     - 3f132e38e99e1cec
   * - output_buffer
     - 8,983
     - PASS
     - d5c200c30106d0fa
   * - tune_dac
     - 2,378
     - PASS
     - 6ae8febe082ff8af
   * - bias_gen
     - 12,771
     - PASS
     - f9328cb815370054

The areas were copied by ``make datasheet-area`` from the report.json of ``signoff run
signoff/lna_core.toml``, ``signoff run signoff/output_buffer.toml``, ``signoff run
signoff/tune_dac.toml`` and ``signoff run signoff/bias_gen.toml`` (signoff 1.6c), run on the
layouts whose digests are given.

.. drawn-cell areas end

.. figure:: lna_core_layout.png

   Figure 7. lna_core layout (``make layout-plot``)

8 Real-number model
===================

rtl/gonpeak_model.sv is a SystemVerilog real-number model of the macro. It computes Sdd21
against code and frequency from a cascade of per-side admittances, the noise figure by the
Friis cascade of the three stages, input compression from a tanh curve per stage, the supply
current in each power state, and the wake-up envelope from the bias and core time constants,
with the sequencer's own RTL inside.

The model bench (``model``) fits every parameter at the corner it runs. It drives unit
differential currents into the core's input, stage-1 output and stage-2 output in turn, at six
codes, and inverts the open-circuit voltages to the core's per-side admittance matrix. The
stages keep their input and transfer terms as G + jwC. Each peaked node, which holds the
stage's load, the active inductor, the next stage's input and the drawn wiring, is fitted as a
ratio of a cubic to a quadratic in s, and each coefficient as a cubic in the code. The buffer
is fitted as a two-port into the mixer. The bench then runs the model in Icarus and compares
its Sdd21 at 4 GHz with a .sp of the whole macro at all 16 codes. Because the core's terms are
measured on the extracted netlist, the model speaks for the drawn core.

The table below compares the model with the transistors of the same corner, from the clean-clone
CI run and ``make model-report``. The noise figure is taken at 4.8 GHz at the reset code, the
transistor figure from .noise of the same chain. The active current of the transistors comes
from the wake bench's power after ready, the power-down current from the pdown bench, and the
wake-up and ready times from the wake bench.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Sdd21 error, worst code (dB)
     - NF model (dB)
     - NF transistors (dB)
     - Current model (mA)
     - Current transistors (mA)
     - Wake-up model / transistors (ns)
   * - typ
     - 0.028
     - 5.87
     - 5.87
     - 29.19
     - 29.17
     - 254 / 284
   * - slow_cold
     - 0.017
     - 6.04
     - 6.04
     - 18.45
     - 18.42
     - 270 / 320
   * - slow_hot
     - 0.012
     - 7.33
     - 7.33
     - 26.65
     - 26.60
     - 247 / 314
   * - fast_cold
     - 0.070
     - 4.87
     - 4.86
     - 30.10
     - 30.09
     - 245 / 250
   * - fast_hot
     - 0.067
     - 6.09
     - 6.08
     - 43.37
     - 43.37
     - 237 / 262

The power-down current at fast_hot is 1.807 uA in the model, from the operating points of the
analog blocks and the logic, and 1.808 uA in the pdown bench with the clock running. The model
asserts ready at the same clock edge as the transistors, 355 ns after en.

The model's wake-up is 5 to 67 ns earlier than the transistors' (the widest gap at slow_hot),
because its settling comes from the small-signal time constants of the bias lines and couplings
and leaves out the large-signal start of the constant-gm core and the slewing of the coupling
capacitors. A system simulation should therefore take the output as valid from ready
(section 5).

To simulate the macro in a system, compile rtl/gonpeak_model.sv and rtl/gonpeak_sequencer.sv
with one corner's parameter module. ``make signoff`` followed by ``make model-report`` copies
the modules of the five corners to build/model/ (gonpeak_model_typ.sv and so on), and
``signoff sim signoff/gonpeak.toml model --corner CORNER`` writes one into its run folder. Each
module has the ports in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Port
     - Direction
     - Type
     - Function
   * - en, clk
     - input
     - logic
     - enable and 32 MHz clock, as on the macro
   * - trim[3:0]
     - input
     - logic
     - tune code
   * - freq_hz
     - input
     - real
     - frequency in Hz at which gain_db and nf_db are given
   * - ready
     - output
     - logic
     - from the sequencer RTL
   * - idd
     - output
     - real
     - supply current in A, by power state
   * - envelope
     - output
     - real
     - output amplitude over its settled value, 0 in power-down
   * - gain_db
     - output
     - real
     - settled Sdd21 in dB at the code on trim and at freq_hz
   * - nf_db
     - output
     - real
     - settled noise figure in dB at the code on trim and at freq_hz

gain_db and nf_db take a new code or frequency at once, in power-down as well. They are NaN
while trim holds an unknown bit or freq_hz is not positive, so an unconnected freq_hz cannot
pass for 0 dB. The output amplitude is the settled amplitude that gain_db gives, times
envelope. The settling of vtune after a code change is not modelled, because the macro's trim
must be static while enabled.

The example below is compiled and run by the test suite as it stands here. It loads a trim
code in power-down, wakes the macro and prints the figures at two frequencies.

.. code-block:: systemverilog

   `timescale 1ns/1ps

   module lna_system;

     logic       en      = 1'b0;
     logic       clk     = 1'b0;
     logic [3:0] trim    = 4'd8;
     real        freq_hz = 4.0e9;
     logic       ready;
     real        idd, envelope, gain_db, nf_db;

     gonpeak_model_typ lna (
       .en       (en),
       .clk      (clk),
       .trim     (trim),
       .freq_hz  (freq_hz),
       .ready    (ready),
       .idd      (idd),
       .envelope (envelope),
       .gain_db  (gain_db),
       .nf_db    (nf_db)
     );

     always #15.625 clk = ~clk;

     initial begin
       #100 trim = 4'd12;
       #100 en   = 1'b1;
       wait (ready);
       $display("code %0d at %.2f GHz: Sdd21 %.3f dB, NF %.3f dB", trim, freq_hz / 1e9, gain_db, nf_db);
       freq_hz = 4.8e9;
       #1 $display("code %0d at %.2f GHz: Sdd21 %.3f dB, NF %.3f dB", trim, freq_hz / 1e9, gain_db, nf_db);
       $display("input P1dB at code 12, 4 GHz: %.1f dBm", lna.model.p1db_dbm(12, 4.0e9));
       $finish;
     end

   endmodule

The functions ``sdd21_db(code, freq)``, ``noise_figure_db(code, freq)`` and ``p1db_dbm(code,
freq)`` of the inner ``gonpeak_model`` instance give the small-signal figures at any code and
frequency without driving the ports, as the last line of the example does for compression. Icarus Verilog runs the model with ``iverilog -g2012``. For the
S-parameters of the transistors in a circuit simulator, ``make touchstone`` writes the macro's
4-port S-parameters (ports inp, inn, outp, outn, 50 ohm, 0.1 to 20 GHz, pads and output DC
blocks included) at each corner's picked code into build/touchstone/.

9 Verification
==============

Every landing runs ``.ci/run`` on a clean clone. It builds the sequencer and the layouts from
source and runs ``make deps check``: the pytest suite (567 tests of the measurement scripts,
the code picker, the model's fits, the layout reader and the flow's netlist writer), the Icarus
benches of the sequencer and the model, and ``signoff run`` whole on each configuration. The
table below lists what the sign-off runs.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Configuration
     - Checks
   * - signoff/lna_core.toml
     - DRC, LVS and extraction of the core, its gain row at typ, slow_cold and fast_hot, and the
       planted layout fault quad_strap_one_sided (a cross-pair source strap that leaves one
       column floating), which LVS catches
   * - signoff/output_buffer.toml
     - DRC, LVS and extraction of the buffer, its gain row at three corners, and the planted
       layout fault gate_drop_on_metal3 (each follower's gate drop drawn on Metal3, which opens
       the gate nets), which LVS catches
   * - signoff/gonpeak.toml
     - every row of section 3 at the five corners and eight mismatch samples, with both drawn
       blocks extracted; the routed sequencer (no DRC or routing violation, no negative setup or
       hold slack at the slow and fast corners with a 5 % derate); the committed routed netlist
       against the one just built; and the planted faults startup_removed,
       trim_bits_reversed and synchroniser_bypassed

The clean-clone run took 26.2 minutes (1571 s) on 8 cores, within the target of 30 minutes: 21
minutes for the rows of the macro and 3 for its three planted faults, and under a minute for
the four drawn cells' own sign-off runs. The stability bench's decks run at
nice 19 beside the wake transients, so they finish last (design notes, section 3.4).

Three longer runs are kept outside CI, and their records are under doc/. ``make
kick-montecarlo SAMPLES=30`` ran the kick over 30 fixed-seed mismatch samples at typ at codes 0
and 15 on this revision (doc/kick_montecarlo.txt). The worst ratio is 0.0032 (code 15, seed
1015) against 0.1. ``make kick-step`` ran the kick at codes 0 and 15 at every corner at 2 ps and
at the stability bench's 8 ps (doc/kick_step.txt) on an earlier revision, and was not rerun;
the ratios differed by at most 0.82 % (fast_cold). ``make crossings`` ran the startup, pdown,
sparams and wake benches on this revision at four crossings of the specification's ranges
(doc/crossings.txt): ss at 1.08 V and -40 C, ff at 1.08 V and 85 C, ss at 1.2 V with bcs
passives, and ff at 1.2 V with wcs passives. Bias start-up, wake-up and the power-down current
hold at every crossing. Sdd21 (10.67 dB), ripple and Sdd11 miss at ss, 1.08 V and -40 C, Sdd21
(11.06 dB) and the noise figure at ff, 1.08 V and 85 C, the noise figure (6.02 dB) at ss with
bcs passives and the ripple (2.06 dB) at ff with wcs passives, the same shortfall as at the slow
corners. At ss with bcs passives the active power is 38.14 mW, above the limit that the
specification states at typ only. Both runs used lna_core and output_buffer extracted.

Some things are not run. ngspice has no periodic noise analysis, so the noise figure is the
.noise of the awake macro, and no noise of the clocked logic is included. The extraction is of
capacitance only, with no wire resistance. bias_gen and tune_dac are simulated from their
schematics. The kit's current-density and antenna rules were not run on the drawn cells. Full
linearity beyond the model's 1 dB compression point was not simulated.

10 Open items
=============

The rows below still miss their limits and stand in signoff/pending with their best figures.
Each was attempted at least three times, and the attempts are recorded in the design notes
(doc/design_notes.rst, sections 4.7 to 4.9, 6.7 and 7). The compact drawing of the core sits
2.83 dB below its schematic at typ and 3.84 dB at slow_hot, and most of the loss lies inside
the devices and under the coupling capacitors, so the slow corners stay short. The same rows
fail with typical transistors at 1.08 V and 85 C (Sdd21, noise figure and Sdd11), and the
ripple row fails with slow transistors at 1.32 V and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Figure and reason
   * - Sdd21
     - 9.67 dB at slow_hot and 10.34 dB at slow_cold, against 12. The schematic gives 13.51 dB
       at slow_hot.
   * - Gain ripple
     - 2.32 dB at slow_cold, where the code trimmed at 1.2 V and 27 C does not hold at 1.08 V
       and -40 C.
   * - Noise figure
     - 7.53 dB at slow_hot and 6.23 dB at slow_cold. The schematic gives 6.67 dB at slow_hot,
       because the input match and the noise figure trade against each other at 85 C and 1.08 V
       (design notes, section 6.5).
   * - Sdd11
     - -6.06 dB at slow_hot and -6.25 dB at slow_cold. The schematic gives -7.15 dB at
       slow_hot.
   * - Tone gain after wake-up
     - 11.37 dB at slow_hot, following the Sdd21 shortfall.

Design targets of the project's own, from ``make oppoint`` on the schematic, also stand open:
the saturation margin of the inductors' replica and common-gate devices and of the stage-1 load
at slow_hot, the tracking of the stage-2 inductance over temperature (within 5 %), the stage
currents and stage-1 gm over the corners (within 10 %), the inductors' lift of the band top
(2 dB), the revision's schematic targets of design notes section 6.7, and the stage-1 current
reuse, which no size fits.

The drawing's own targets stand open as well. The drawn macro sits more than 1 dB below its
schematic, the mid, port and X nodes carry more than 1.5 times their estimated wiring, and pd,
vtune and vbp couple unequally, by less than 0.5 fF, to the two halves of the ports, the
stage-2 pairs and the stage-1 gates. tune_dac and bias_gen are drawn and signed off on their
own but simulated in the macro from their schematics (design notes, sections 7.2 and 7.9).

The mismatch rows are met over the eight samples of the sign-off, but by 0.05 dB of Sdd21 and
0.04 dB of ripple. The kit draws mismatch per instance in netlist order, and netlists that hold
the same circuit with other instances drew samples that missed either row by up to 0.18 dB
(design notes, section 7.9).
