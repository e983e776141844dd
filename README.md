# gonpeak

gonpeak is an inductorless 3.1 to 4.8 GHz differential receive LNA hard macro in IHP SG13G2,
built from sg13_lv MOS at 1.2 V, for a microcontroller with UWB secure ranging. Two
pseudo-differential common-source stages carry the gain, and each stage is peaked by a
Q-enhanced active inductor in place of a spiral: a differential pair of two-transistor
gyrator-C cells with a cross-coupled pair across them, tuned by Vtune on the gate of its PMOS
tune source. A 4-bit rppd string DAC sets Vtune, and a production test picks the code that
levels the band edges. A constant-gm bias and a 32 MHz sequencer wake the macro from a
microamp power-down.

## 1 Block diagram

```
                    vtune (tune_dac <- trim0..trim3)
                      |                           |
 inp -||-+-[lna_input_stage]-+--[lna_gain_stage]--+--[output_buffer]-- outp
 inn -||-+  Rf, PMOS load    |  cap_cmim in,      |   follower          outn
         cap_cmim            ||  rppd load        ||
                      [active_inductor]    [active_inductor]
                      \__________ lna_core ____________/
 en, clk --> and2 clock gate --> gonpeak_sequencer --> bias_en, core_en, ready
             bias_gen (constant gm, start-up, headers, clamps) --> vbp vb vbg vbn ib_dac pd
```

Each block is one hand-written SPICE subcircuit under `spice/`, and the sequencer is
`rtl/gonpeak_sequencer.sv`.

## 2 Results

RESULTS

## 3 Ports

The macro has the following ports.

| Port           | Direction | Function |
|----------------|-----------|----------|
| inp, inn       | input     | RF inputs, AC-coupled on chip, so the balun may hold them at ground |
| outp, outn     | output    | RF outputs, about 0.3 V DC, for an AC-coupled mixer |
| en             | input     | enable; low is power-down. en must stay low until vdd is within 1.08 to 1.32 V, so that every wake-up starts from the sequencer's reset |
| clk            | input     | 32 MHz clock, may run in power-down |
| trim0 to trim3 | input     | tune code, static while enabled; reset code 8 |
| ready          | output    | high once the output has settled |
| vdd, vss       | supply    | 1.08 to 1.32 V |

## 4 Set-up

The tools below must be on the machine: ngspice 45, Icarus Verilog, Python 3 with pip, GNU
make, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

The main job, the typical-corner S-parameters and the wake-up of the whole macro:

    make deps main

The tests, which run the pytest suite, print `signoff/pending` and run `signoff run` whole on
`signoff/gonpeak.toml`:

    make deps check

`.ci/run` installs what is missing and runs `make check`. Other targets: `make oppoint` prints
the operating-point tables (doc/oppoint.txt), `make sequencer-test` runs the sequencer's Icarus
bench, and `make plots` redraws the PNG plots in doc/ from the last `make main`.

## 5 Repository

| Folder    | Content |
|-----------|---------|
| spice/    | one block a file and the top, gonpeak.sp |
| benches/  | ngspice decks and command benches (sparams, stability, startup, wake, pdown, oppoint) |
| measure/  | the measurement package: mixed-mode conversion, trim code pick, band, noise, kick, wake |
| rtl/, tb/ | the sequencer and its Icarus bench |
| signoff/  | the sign-off configuration, the locked limits and the pending list |
| tests/    | pytest suite, test inputs (cases/) and planted faults (faults/) |
| doc/      | design review, design notes, operating-point tables and plots |
