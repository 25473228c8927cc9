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

RESULTS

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

The unit tests, the register benches and the whole sign-off on every configuration in `signoff/`, followed by the list of open items (about 35 minutes on 8 cores):

    make test

The filter's response at the typical corner after the trim sweep, with a plot in `doc/response.png`:

    make response

The layout of integrator1, as a GDS in `build/` and a picture in `doc/integrator1_layout.png`:

    make layout

The plots of the datasheet, from schematic runs under `build/plots`:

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
| benches/ | ngspice testbenches, the shared filter surroundings, and records.toml for the runs outside CI (crossings of the ranges, start-up with the register never reset, the supply run with the extracted integrator1) |
| scripts/ | Tcl bench driver, measurement library, flow script and plot scripts |
| signoff/ | sign-off configuration, locked limits and the open items |
| tests/ | measurement tests, register testbenches, test cases and planted faults |
| doc/ | design review, design notes and plots |
