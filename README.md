# mackerel-ladder

mackerel-ladder is the baseband channel-select filter of a radio receiver on IHP SG13G2. It is a fully differential fifth-order Butterworth gm-C low-pass with a 20 MHz cutoff, built as a leapfrog simulation of the doubly terminated LC ladder. Every integrator node holds one common-mode level, which is both the input and the output common mode of every OTA, so any OTA can read any node. Each node has one continuous-time CMFB that senses the node and drives the PMOS loads of every OTA whose output lands on it. Every transconductance is set by resistors through a constant-gm bias core (K = 4), and the degeneration of every OTA is a copy of the core's trimmed resistor, so the cutoff follows a 5-bit code from pins. A serial register routes the bias current or one integrator node to a two-wire analog test bus for wafer sort.

The analog blocks use 3.3 V sg13_hv devices, rppd resistors and cap_cmim capacitors. The filter works from 3.0 to 3.6 V and from -20 to 85 C, and its register and trim pins run from a 1.08 to 1.32 V logic supply.

```
            +--------------- node 1 (integrator1) ----------------+
 inp,inn -->| G_in  G_term1  G_from2        C1   CMFB1             |
            +------------------------------------------------------+
                 v1 |  ^ v2            node k: its OTAs, Ck, CMFBk
              [node 2] <-> [node 3] <-> [node 4] <-> [node 5, G_term5] --> outp,outn
 trim[4:0] --> 5 level shifters --> Rb DAC in the bias core, Rdeg DAC in every OTA
 bias --> vbn, vbnc, vbpc to every OTA and CMFB;  vcm_ref (replica of the OTA bottom stack) --> vcm
 sclk sdi sle rst_n --> test_register (vddl) --> 6 level shifters --> 12 test gates --> atb_p, atb_n
```

## Results

The figures below come from the last run of `.ci/run` (which runs `make test`) on a clean clone with an empty HOME, at commit 7933a7f (`build/signoff/ladder/spec/values.csv` and `build/signoff/integrator1/spec/values.csv` of that run). The run took 20 minutes 20 s on 8 cores: the ladder's rows took 14.7 minutes and its three planted faults 4.1 minutes, with integrator1's configuration running beside them. An earlier run at commit d7435d6 (24 minutes 17 s) and a later one at b335743 (20 minutes 53 s), which differ from it only in documents, plot titles and the records target, gave the same figures to the last digit. The ladder configuration ended `SIGNOFF PASS`, and integrator1's `SIGNOFF OPEN` on the one item in `signoff/pending` that names it.

Every full-filter figure was taken with the drawn integrator1 in node 1: Magic's extraction of its layout, with its gate fingers and parallel resistor units merged and its floating metal taken out by `scripts/reduce_extracted.tcl` (every parasitic capacitance kept). Nodes 2 to 5 and the blocks around the ladder are schematics: leaf cells netlisted from xschem, levels above in hand-written SPICE, junction areas from the kit and estimated wire loads on nodes 2 to 5. signoff labels such a row "met on the schematic", because the leaf cells it names have no layout. model_cutoff compares the real-number model, fed by block simulations at the same corner and code (the extracted integrator1 included), with the transistors. The register rows come from its RTL and the model in Icarus, and from the stock OpenROAD flow.

| Row | Unit | Limit | typical | slow | fast | slow_cold | Source |
|---|---|---|---|---|---|---|---|
| cutoff | MHz | 18.4 to 21.6 | 19.95 | 20.22 | 20.08 | 19.86 | extracted integrator1 |
| stopband | dB | at least 40 | 50.98 | 49.19 | 51.66 | 49.85 | extracted integrator1 |
| trim_span | % | at least 30 | 31.72 | 31.49 | 31.78 | 31.87 | extracted integrator1 |
| trim_step | % | at most 3 | 2.702 | 2.656 | 2.716 | 2.680 | extracted integrator1 |
| hd3 | dBc | at most -40 | -66.39 | -69.23 | -63.54 | -66.04 | extracted integrator1 |
| hd3_stretch | dBc | at most -50 (stretch) | -66.39 | -69.23 | -63.54 | -66.04 | extracted integrator1 |
| psrr | dB | at least 35 | 39.79 to 49.20 (10 samples) |  |  |  | extracted integrator1 |
| cmfb_phase_margin | deg | at least 55 | 67.97 | 68.80 | 66.93 | 69.62 | extracted integrator1 |
| startup | us | at most 2 | 1.436 | 1.373 | 1.471 | 1.572 | extracted integrator1 |
| noise | uVrms | at most 300 | 257.4 | 262.2 | 251.0 | 223.2 | extracted integrator1 |
| power | mW | at most 20 | 15.41 |  |  |  | extracted integrator1 |
| function_typical |  | 0 | 0 |  |  |  | extracted integrator1 |
| function |  | 0 | 0 | 0 | 0 | 0 | extracted integrator1 |
| model_cutoff | % | at most 3 | 0.433 | 0.550 | 0.531 | 0.471 | model against extracted integrator1 |
| logic_bench |  | 0 | 0 |  |  |  | RTL and model |
| logic_reset |  | 0 | 0 |  |  |  | RTL |
| logic_routed |  | 0 | 0 |  |  |  | routed register |
| logic_setup_slow | ns | at least 0 | 29.46 |  |  |  | routed register |
| logic_hold_slow | ns | at least 0 | 0.2763 |  |  |  | routed register |
| logic_setup_fast | ns | at least 0 | 29.78 |  |  |  | routed register |
| logic_hold_fast | ns | at least 0 | 0.117 |  |  |  | routed register |
| cmfb_common_mode | mV | at most 20 | 2.528 | 15.57 | 9.225 | 8.008 | extracted integrator1 |
| cmfb_saturation | V | at least 0 | 0.08929 | 0.08019 | 0.09885 | 0.06248 | schematic (node 1's OTAs and CMFB alone) |

The drawn integrator1 passes DRC with zero errors and matches its schematic in LVS, and its area is 135,722 um2 (same run). On its own bench, its extracted netlist fed by the schematic bias cells and loaded by integrator2, the first node's gain at 100 kHz is within 0.03 dB of 0 dB at every corner and its pole lies between 21.14 MHz (slow) and 30.89 MHz (fast). The gain row stays open, because the blocks around integrator1 in that bench are not drawn.

The planted faults were each caught in the same run: trim bit 3 inverted by trim_step (42.5 % at slow_cold), node 3's test-bus enables swapped by model_cutoff (19.9 % at fast), the register's node field one bit low by logic_bench (65 failed checks), and an input gate drawn on the wrong net in integrator1 by LVS.

![Trimmed response at every corner](doc/response_corners.png)

![integrator1 layout](doc/integrator1_layout.png)

The layout of integrator1 (`make layout`): three OTAs with their trim DACs, C1 as a row of unit MIMs, and CMFB1.

## Setting up

You need a Linux machine with these tools, which come with the machine image rather than from a package registry:

| Tool | Used for |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) | models, xschem symbols, Magic technology, standard cells |
| ngspice 45 with the kit's OSDI models | every analog bench |
| xschem | leaf-cell netlists |
| Magic and KLayout | integrator1 layout and its picture |
| Icarus Verilog | register benches and the ladder model |
| OpenROAD, Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) | the register's stock flow |
| `signoff` | the project's sign-off |

Install the rest from the distribution's packages:

    apt-get install -y tcl8.6 make coreutils gnuplot-nox

gnuplot is needed only for the plots (`make response`, `make plots`). Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`.

## Running it

The unit tests, the register benches and the whole sign-off on every configuration in `signoff/`, followed by the list of open items (about 20 to 25 minutes on 8 cores):

    make test

The filter's response at the typical corner after the trim sweep, with a plot in `doc/response.png`:

    make response

The layout of integrator1, as a GDS in `build/` and a picture in `doc/integrator1_layout.png`:

    make layout

The plots of the datasheet, from runs under `build/plots`:

    make plots

Runs too long for CI, each recorded in `doc/design_notes.rst` or the datasheet: `make model-records` (trimmed code and cutoff over temperature through the model, written to `doc/model_records.md`), `make record-hd3`, `make record-trim`, `make record-crossings` and `make record-headroom`. The register flow alone runs with `make flow`.

The pins, operating conditions, trim, register map and results are in `doc/datasheet.md`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cmfb, trim_dac, bias, vcm_ref, level_shifter, atb_switch |
| spice/ | hand-written levels: integrator1 to integrator5 and the top level ladder_filter |
| layout/ | Magic Tcl script that draws integrator1 |
| rtl/ | test_register |
| model/ | real-number model of the ladder |
| flow/ | the register's OpenROAD flow configuration and constraints |
| benches/ | ngspice testbenches, the shared filter surroundings, and records.toml for the runs outside CI (crossings of the ranges, start-up with the register never reset, HD3 and trim under mismatch, the headroom listing) |
| scripts/ | Tcl bench driver (bench.tcl) and the library that ladder.tcl loads: spice_run.tcl (running ngspice and reading its logs), deck.tcl (decks and operating-point hints), trim_search.tcl (trim sweep and search), measure.tcl (Fourier, distortion, settling, peaking), loop_probe.tcl (CMFB loop probes), stimulus.tcl (register waveforms and sources) and model_params.tcl (model parameters and records); the register flow scripts, the extraction reducer, the plot scripts and the load range table (load_table.tcl) |
| signoff/ | sign-off configuration, locked limits and the open items |
| tests/ | measurement tests, register testbenches, test cases and planted faults |
| doc/ | design review, design notes and plots |
