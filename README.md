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
 pd --> level shifter --> bias, vcm_ref, every CMFB and node held off; selects gated low at vddl
```

## Results

The figures below come from the last run of `.ci/run` (which runs `make test`) on a clean clone with an empty HOME, at commit a8932ce (`build/signoff/*/spec/values.csv` of that run). The run took 35 min 10 s on 8 cores and 158.9 processor-minutes, with each configuration running four benches at a time: the ladder's rows took 31.0 minutes and its four planted faults 1.7 minutes after them, with the other configurations beside them. The processor time is within CI's budget of 180 minutes, and the wall time is over its 30 minutes, which stays listed in `signoff/pending`. A second clean-clone run at commit 5b52722, after the layout scripts shared their trim DAC table (the same geometry), gave every figure of every configuration unchanged and took 33 min 25 s and 156.2 processor-minutes. The ladder configuration ended `SIGNOFF PASS`, the drawn bias, vcm_ref, level_shifter and atb_switch each `SIGNOFF PASS`, and integrator1's `SIGNOFF OPEN` on the one item in `signoff/pending` that names it.

Every full-filter figure was taken with the drawn integrator1 in node 1: Magic's extraction of its layout, with its gate fingers and parallel resistor units merged and its floating metal taken out by `scripts/reduce_extracted.tcl` (every parasitic capacitance kept). Nodes 2 to 5 and the blocks around the ladder are schematics: leaf cells netlisted from xschem, levels above in hand-written SPICE, junction areas from the kit and estimated wire loads on nodes 2 to 5. signoff labels such a row "met on the schematic", because the leaf cells it names have no layout. model_cutoff compares the real-number model, fed by block simulations at the same corner and code (the extracted integrator1 included), with the transistors. The register rows come from its RTL and the model in Icarus, and from the stock OpenROAD flow. The noise row runs at all five corners and every other row at the four where its worst case lies. Rows marked "project" are the project's own, beyond the specification.

| Row | Unit | Limit | typical | slow | fast | slow_cold | slow_smallcap | Source |
|---|---|---|---|---|---|---|---|---|
| cutoff | MHz | 18.4 to 21.6 | 19.95 | 20.00 | 19.87 | 20.10 |  | extracted integrator1 |
| stopband | dB | at least 40 | 47.21 | 45.67 | 48.59 | 45.31 |  | extracted integrator1 |
| trim_span | % | at least 30 | 30.80 | 30.31 | 30.92 | 30.87 |  | extracted integrator1 |
| trim_step | % | at most 3 | 2.627 | 2.559 | 2.609 | 2.576 |  | extracted integrator1 |
| hd3 | dBc | at most -40 | -68.97 | -69.45 | -65.66 | -68.36 |  | extracted integrator1 |
| hd3_stretch | dBc | at most -50 (stretch) | -68.97 | -69.45 | -65.66 | -68.36 |  | extracted integrator1 |
| psrr | dB | at least 35 | 45.83 to 57.83 (10 samples) |  |  |  |  | extracted integrator1 |
| cmfb_phase_margin | deg | at least 55 | 62.31 | 63.35 | 59.14 | 64.02 |  | extracted integrator1 |
| startup | us | at most 2 | 1.525 | 1.522 | 1.570 | 1.690 |  | extracted integrator1 |
| noise | uVrms | at most 300 | 237.8 | 234.2 | 239.4 | 198.3 | 267.7 | extracted integrator1 |
| power | mW | at most 20 | 18.62 |  |  |  |  | extracted integrator1 |
| function_typical |  | 0 | 0 |  |  |  |  | extracted integrator1 |
| function |  | 0 | 0 | 0 | 0 | 0 |  | extracted integrator1 |
| model_cutoff | % | at most 3 | 0.407 | 0.438 | 0.503 | 0.533 |  | model against extracted integrator1 |
| logic_bench |  | 0 | 0 |  |  |  |  | RTL and model |
| logic_reset |  | 0 | 0 |  |  |  |  | RTL |
| logic_routed |  | 0 | 0 |  |  |  |  | routed register |
| logic_setup_slow | ns | at least 0 | 29.46 |  |  |  |  | routed register |
| logic_hold_slow | ns | at least 0 | 0.276 |  |  |  |  | routed register |
| logic_setup_fast | ns | at least 0 | 29.78 |  |  |  |  | routed register |
| logic_hold_fast | ns | at least 0 | 0.117 |  |  |  |  | routed register |
| im3 | dBc | at most -50 (project) | -55.21 | -58.79 | -51.59 | -55.35 |  | extracted integrator1 |
| peaking | dB | at most 0.2 (project) | 0.00925 | 0 | 0.024 | 0 |  | extracted integrator1 |
| power_near_codes | mW | at most 20 (project) | 19.89 |  |  |  |  | extracted integrator1 |
| cmfb_common_mode | mV | at most 20 (project) | 0.845 | 1.510 | 1.293 | 0.445 |  | extracted integrator1 |
| cmfb_saturation | V | at least 0 (project) | 0.0579 | 0.0485 | 0.0691 | 0.0408 |  | schematic (node 1's OTAs and CMFB alone) |
| shifter_rest | V | at most 0.3 (project) | 0.123 | 0.143 | 0.104 | 0.118 |  | extracted integrator1 |
| select_ramp | V | at most 0.3 (project) | 0.0927 | 0.0909 | 0.0906 | 0.110 |  | extracted integrator1 |
| vddl_late_settle | us | at most 2 (project) | 0.912 | 1.238 | 0.644 | 1.202 |  | extracted integrator1 |
| power_down_typical | uA | at most 1 (project) | 0.491 |  |  |  |  | extracted integrator1 |
| power_down | uA | at most 10 (project) | 0.491 | 0.297 | 0.322 | 0.310 |  | extracted integrator1 |
| wake_up | us | at most 2 (project) | 0.783 | 0.715 | 0.791 | 0.833 |  | extracted integrator1 |
| control_bench |  | 0 (project) | 0 |  |  |  |  | control logic RTL |
| control_reset |  | 0 (project) | 0 |  |  |  |  | control logic RTL |
| tuning_run_time | us | at most 20 (project) | 9.500 |  |  |  |  | control logic RTL |
| control_register |  | 0 (project) | 0 |  |  |  |  | control logic RTL |

No run of a sign-off row fell back to source stepping or a transient operating point (its logs read for both). Gmin stepping shows only in block decks that hold no whole filter: block_hint.log, the cmfb_op deck (run.log).

The drawn integrator1 passes DRC with zero errors and matches its schematic in LVS, with the CMFB's four power-down devices, and its area is 147,866 um2 (same run). On its own bench, its extracted netlist fed by the schematic bias cells and loaded by integrator2, the first node's gain at 100 kHz is within 0.04 dB of 0 dB at every corner, and its pole lies between 28.90 and 41.50 MHz, outside its stretch row's 32.4 MHz at typical and fast since the OTA's loads and tails took source resistors. The gain row stays open, because the blocks around integrator1 in that bench are not drawn into it.

Four more leaf cells are drawn and signed off alone, each with zero DRC errors, an LVS match and one row on its extracted layout (same run). The full-filter benches still take their schematics.

| Cell | Area (um2) | Row | typical | slow | fast | slow_cold |
|---|---|---|---|---|---|---|
| bias | 74,144 | test copy of the core current at code 16 (uA), 34.5 to 51.1 | 45.96 | 45.29 | 48.69 | 36.37 |
| vcm_ref | 4,477 | vcm at 46 uA into vbn (V), 1.6 to 1.8 | 1.732 |  |  |  |
| level_shifter | 2,393 | delay (ns), at most 50 | 10.09 | 16.73 | 6.70 | 12.67 |
| atb_switch | 206 | on resistance from 0.3 V to vdda less 0.3 V (Ohm), at most 1000 | 375 | 580 | 251 | 519 |

The planted faults were each caught in the same run: the register's node field one bit low (spec:logic_bench, 65 at typical), trim bit 3 inverted (spec:trim_step_typical, 40.16 %), node 3's test-bus enables swapped (spec:model_cutoff_typical, 21.78 %), the pull-down on the start-up device's gate left out of the bias (spec:power_down_typical, 2.026 uA against 1 uA), and in integrator1 an input gate drawn on the wrong net, caught by LVS.

![Trimmed response at every corner](doc/response_corners.png)

![integrator1 layout](doc/integrator1_layout.png)

![bias layout](doc/bias_layout.png)

The layout of integrator1 (`make layout`): three OTAs with their trim DACs and their load and tail resistors, C1 as a row of unit MIMs, and CMFB1. The response plot was made at commit e1a1645, before the OTA's source resistors, and was not made again.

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

The unit tests, the register and control logic benches and the whole sign-off on every configuration in `signoff/` but the comparator's, followed by the list of open items (about 35 minutes on 8 cores):

    make test

The filter's response at the typical corner after the trim sweep, with a plot in `doc/response.png`:

    make response

The layout of integrator1, as a GDS in `build/` and a picture in `doc/integrator1_layout.png`:

    make layout

The other drawn cells (bias, vcm_ref, level_shifter, atb_switch), with their reduced extractions and pictures:

    make drawn

The plots of the datasheet, from runs under `build/plots`:

    make plots

Runs too long for CI, each recorded in `doc/design_notes.rst` or the datasheet: `make model-records` (trimmed code and cutoff over temperature through the model, written to `doc/model_records.md`), `make record-hd3`, `make record-trim`, `make record-crossings` and `make record-headroom`. The register flow alone runs with `make flow`, and the control logic (rtl/ladder_control.sv, its guide in `doc/ladder_control.md`) through the same flow with `make flow-control`. The first cuts of the tuning comparator and replica are checked with `signoff run signoff/comparator.toml` (about 27 processor-minutes, open rows).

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
