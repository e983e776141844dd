# gonpeak

gonpeak is an inductorless 3.1 to 4.8 GHz differential receive LNA hard macro in IHP SG13G2,
built from sg13_lv MOS at 1.2 V, for a microcontroller with UWB secure ranging. Two
pseudo-differential common-source stages carry the gain, and each stage is peaked by a
Q-enhanced active inductor in place of a spiral: a differential pair of two-transistor
gyrator-C cells (common gate and common source) with a cross-coupled PMOS pair across them,
tuned by Vtune on the gate of its PMOS tune source. A 4-bit rppd string DAC sets Vtune, and a production test picks the code that
levels the band edges. Two cascoded constant-gm references, one for the stages and one for the
tune current, and a 32 MHz sequencer wake the macro from a microamp power-down.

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
             bias_gen (two constant-gm cores, start-up, headers, clamps) --> vbp vb vbg vbn ib_dac pd
```

Each block is one hand-written SPICE subcircuit under `spice/`. The sequencer is
`rtl/gonpeak_sequencer.sv`, and `rtl/gonpeak_model.sv` is a real-number model of the macro
whose parameters are fitted to block simulations at each corner.

## 2 Results

doc/datasheet.rst is the macro's datasheet. The table below gives each row of the
specification from one `signoff run signoff/gonpeak.toml` on a clean clone (`.ci/run` with an
empty HOME, 26.2 minutes (1571 s) on 8 cores, within the 30-minute target). lna_core and
output_buffer are simulated from their extracted layouts (capacitance only), and bias_gen,
tune_dac and the logic cells from their schematics. The model rows come from the real-number model fitted at each
corner. The worst corner is the one where the row is furthest from its limit.

| Row | Limit | typ | Worst | At | Status |
|-----|-------|-----|-------|----|--------|
| Sdd21, 3.1 to 4.8 GHz, trimmed code (dB)        | at least 12  | 12.90 | 9.67  | slow_hot     | pending |
| Ripple after trim (dB)                          | at most 2    | 1.82  | 2.32  | slow_cold    | pending |
| Ripple at the reset code, before trim (dB)      | reported     | 1.53  | 4.04  | fast_cold    | stretch |
| Sdd21, trimmed code, typ only (dB)              | at least 15  | 12.90 |       |              | stretch, missed |
| Noise figure at 4.8 GHz (dB)                    | at most 6    | 5.87  | 7.53  | slow_hot     | pending |
| Sdd11, 3.1 to 4.8 GHz (dB)                      | at most -7   | -7.89 | -6.06 | slow_hot     | pending |
| Sdd21 over 8 mismatch samples (dB)              | at least 12  | 12.90 | 12.05 | typ sample 5 | met |
| Ripple over 8 mismatch samples (dB)             | at most 2    | 1.82  | 1.96  | typ sample 5 | met |
| Mixed-mode Rollett K, 0.1 to 20 GHz             | at least 1   | 59.4  | 47.6  | fast_cold    | met |
| Kick decay, late to early peak                  | at most 0.1  | 0.0029 | 0.0037 | slow_cold | met |
| Bias start-up (ns)                              | at most 100  | 21.3  | 71.0  | slow_cold    | met |
| Whole-circuit tone gain, typ only (dB)          | at least 12  | 14.25 |       |              | met |
| Whole-circuit tone gain (dB)                    | at least 12  | 14.25 | 11.37 | slow_hot     | pending |
| Wake-up (ns)                                    | at most 500  | 284.2 | 320.0 | slow_cold    | met |
| Power-down current, fast_hot (uA)               | at most 2    |       | 1.81  | fast_hot     | met |
| Active power, typ (mW)                          | at most 37   | 35.00 |       |              | met |
| Model against transistors, 4 GHz, 16 codes (dB) | at most 1    | 0.03  | 0.07  | fast_cold    | met |
| Input 1 dB compression, from the model (dBm)    | at least -22 | -20.3 | -22.7 | slow_cold    | stretch, missed |
| Sequencer bench failures                        | 0            | 0     |       |              | met |
| Routed sequencer violations                     | 0            | 0     |       |              | met |
| Sequencer setup and hold slack (ns)             | at least 0   | 1.63, 0.10 |  |              | met |

On the schematic alone the same macro gives 15.73 dB of Sdd21 at typ and 13.51 dB at slow_hot,
each at its own pick. The core is drawn as a compact fixed placement of 169.4 x 167.7 um
(0.0284 mm2), and the drawn macro still sits 2.83 dB below its schematic at typ and 3.84 dB at
slow_hot. Most of that loss lies inside the devices and under the coupling capacitors, and
deleting every wiring capacitor of the core leaves 0.9 dB (doc/design_notes.rst, section 7).
The DAC is centred on the drawn core, which picks the reset code at typ. Both slow corners stay
short of the Sdd21, noise figure and Sdd11 rows, slow_hot of the tone-gain row and slow_cold of
the ripple row, and these rows stand in `signoff/pending` with their attempts and the reason
each is out of reach (doc/design_notes.rst, section 7.10). The same rows fail with typical
transistors at 1.08 V and 85 C (Sdd21, noise figure and Sdd11), and the ripple row fails with
slow transistors at 1.32 V and -40 C. Every analog block is drawn, and
`signoff run` of signoff/lna_core.toml, output_buffer.toml, tune_dac.toml and bias_gen.toml
signs each off on its own: zero DRC errors, an LVS match, 28,404, 8,983, 2,378 and 12,771 um2,
and each cell's own row met at typ, slow_cold and fast_hot. The macro simulates tune_dac and
bias_gen from their schematics, because with their extractions its transient benches took the
sign-off past the 30-minute target (pending row leaves_in_macro). Every planted fault is
caught: startup_removed, trim_bits_reversed and synchroniser_bypassed in the macro, and one
layout fault in lna_core and in output_buffer.

The transient tone gain is taken against half the source's open-circuit voltage, as Sdd21 is.
The RF benches use ngspice's own `.sp` analysis with the kit's models for the 4-port, and
scikit-rf with a mixed-mode transform for Sdd21, Sdd11 and Rollett K. The plots in doc/ are
drawn by `make plots` from its own runs with lna_core and output_buffer extracted, `doc/oppoint.txt`
(`make oppoint`) holds the operating-point tables of the schematic, and
`doc/lna_core_layout.png`, `doc/output_buffer_layout.png`, `doc/tune_dac_layout.png` and
`doc/bias_gen_layout.png` show the drawn cells.
`signoff/pending` lists every row not yet met with its reason, and `doc/design_notes.rst` the
design failures met so far.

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

The main job is the typical-corner S-parameters and the wake-up of the whole macro:

    make deps main

The tests run the Icarus benches and the pytest suite, print `signoff/pending`, and run
`signoff run` on each drawn cell and the whole macro:

    make deps check

Both commands work on a fresh clone with an empty HOME. `make deps` installs the Python
packages of requirements.txt with pip, and each target builds the sequencer RTL and draws
every analog block before it simulates them. The table below gives how long each
command takes and where its results go.

| Command | Time | Results |
|---------|------|---------|
| `make deps main`  | 10 minutes on two cores, most of it the wake transient | build/main/spec: table.md and values.csv, and each bench's deck and log under sparams/typ/ and wake/typ/ |
| `make deps check` | 26 minutes on 8 cores, clean-clone CI run | the console, and build/signoff/NAME/ for each configuration: report.json, spec/table.md, spec/values.csv and each tool's log |

`.ci/run` installs what is missing and runs `make deps check`. Other targets: `make oppoint` prints
the operating-point tables (doc/oppoint.txt), `make sequencer-test` and `make model-test` run
the Icarus benches of the sequencer and the model, `make flow` routes the sequencer and writes
its netlist in kit cells, and `make layout` draws lna_core, output_buffer, tune_dac and bias_gen
into build/layout/. After `make
signoff`, `make model-report` compares the model with the transistors at every corner and
copies each corner's model module to build/model/. `make plots` runs its own `signoff sim`
benches into build/plots/ and redraws the PNG plots in doc/ (about 12 minutes), and `make
touchstone` writes the macro's 4-port S-parameters at each corner's picked code into
build/touchstone/. Three longer runs stay outside CI and write their records under doc/: `make
kick-montecarlo` (the kick at codes 0 and 15 over mismatch samples), `make kick-step` (the kick
at 2 ps against the stability bench's 8 ps, at every corner) and `make crossings` (the short
benches at crossings of the specification's ranges). `make datasheet-area` signs the four drawn
cells off on fresh layouts and writes their areas into section 7 of doc/datasheet.rst,
and `make datasheet-trim` writes the trim picker's input from the last `make main` into its
section 4.

## 5 Repository

| Folder    | Content |
|-----------|---------|
| spice/    | one block a file and the top, gonpeak.sp, with the top level's logic as its own subcircuit |
| layout/   | the klayout.db scripts that draw lna_core and output_buffer (`make layout`), their shared PCell module and the plots |
| benches/  | ngspice decks and command benches (sparams, stability, startup, wake, pdown, model, oppoint, plot curves, Touchstone) and the routed sequencer netlist |
| measure/  | the measurement package: mixed-mode conversion, trim code pick, band, noise, kick, wake |
| rtl/, tb/ | the sequencer, the real-number model and their Icarus benches |
| flow/     | the sequencer through the kit's OpenROAD flow and its netlist in kit cells (`make flow`) |
| signoff/  | the sign-off configuration, the locked limits and the pending list |
| tests/    | pytest suite, test inputs (cases/) and planted faults (faults/), each a patch that `signoff run` applies to a copy |
| doc/      | datasheet, design review, design notes, operating-point tables, run records and plots |
| spice_netlist.py | the SPICE card reader that layout/ and measure/ share; standard library only, because KLayout's Python has no scikit-rf |
