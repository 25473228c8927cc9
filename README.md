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

The figures below come from one run of `make test` on a clean clone with an empty HOME (`build/signoff/ladder/spec/table.md` and `build/signoff/integrator1/report.json` of that run). Every full-filter figure is from schematic simulation: leaf cells netlisted from xschem and levels above in hand-written SPICE, with junction areas from the kit and estimated wire loads on nodes 2 to 5. integrator1 is drawn, but no figure of the filter in this table was taken with its extracted netlist, because one point of the trim search takes about 2.5 minutes with it against about 10 s on the schematic. The filter benches run the schematic of integrator1 without wire loads. The model does not exist yet.

Worst case over the corners typical, slow, fast and slow_cold, as `signoff run signoff/ladder.toml` printed it (schematic):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency after trim, 20 MHz within 8 % | at least 18.4, at most 21.6 | 20.193 | MHz | slow_cold | 20.015 | 20.193 | met on the schematic |
| attenuation at 60 MHz after trim | at least 40 | 47.083 | dB | slow_cold | 47.083 | 49.45 | met on the schematic |
| trim span over the 32 codes, as plus and minus of its centre | at least 30 | 31.533 | % | slow | 31.533 | 31.898 | met on the schematic |
| largest cutoff step between adjacent trim codes | at most 3 | 2.685 | % | fast | 2.6291 | 2.685 | met on the schematic |
| HD3, 400 mVpp differential input at 2 MHz, after trim | at most -40 | -63.402 | dBc | fast | -69.475 | -63.402 | met on the schematic |
| HD3 stretch goal, same condition | at most -50 | -63.402 | dBc | fast | -69.475 | -63.402 | met on the schematic (stretch) |
| PSRR at 10 MHz from the analog supply, under mismatch, extracted first integrator in place | at least 35 | 32.834 | dB | typical sample 4 | 32.834 | 46.64 | missed on the schematic |
| phase margin of the worst of the five CMFB loops | at least 55 | 53.57 | deg | fast | 53.57 | 54.501 | missed on the schematic |
| bias and node common modes settled, from the start of a 1 us supply ramp | at most 2 | 1.1384 | us | slow_cold | 1.0725 | 1.1384 | met on the schematic |
| differential output noise from 1 kHz to 20 MHz, estimated from .noise | at most 300 | 259.4 | uVrms | slow | 218.56 | 259.4 | met on the schematic |
| power from both supplies, with bias, CMFB, level shifters and test path | at most 20 | 15.915 | mW | typical | 15.915 | 15.915 | met on the schematic |
| whole circuit with its register in the loop: failed checks | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| whole circuit with its register in the loop: failed checks at every corner | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| model cutoff against the transistors at the same corner and code | at most 3 |  | % |  |  |  | not measured |
| self-checking register bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| register outputs unknown after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| register layout: routing and DRC violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| register setup slack at the slow Liberty corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| register hold slack at the slow Liberty corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| register setup slack at the fast Liberty corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| register hold slack at the fast Liberty corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| area of the drawn first integrator, reported and not binding | no limit |  | um2 |  |  |  | not measured (stretch) |
| largest node common-mode error from VCM at codes 0, 31 and the trimmed code | at most 20 | 1.6068 | mV | fast | 0.55075 | 1.6068 | met on the schematic |
| smallest Vds - Vdsat of any CMFB device, node 1's OTAs and CMFB at codes 0, 16 and 31 | at least 0 | 0.067024 | V | slow_cold | 0.067024 | 0.10394 | met on the schematic |

The drawn integrator1 passes DRC with zero errors and matches its schematic in LVS (660 devices, 22 ports). Its area is 135,722 um2 (bounding box, same run). On its extracted netlist, fed by the bias cells and loaded by integrator2, the first node's gain at 100 kHz stays within 0.03 dB of 0 dB at every corner (`signoff/integrator1.toml`). That row is still open, because the blocks around integrator1 in its bench are not drawn.

With matched devices the supply run gives 203.6 dB at typical (`signoff sim signoff/ladder.toml psrr --corner typical --samples 0`), so the supply rejection is limited by mismatch alone. Under the row's 10 fixed-seed samples two samples miss 35 dB. Three samples with the extracted integrator1 gave 29.4, 32.7 and 38.5 dB (`signoff sim signoff/ladder.toml psrr --corner typical` with integrator1's layout listed, run once outside CI), and a fourth found no operating point within 19 minutes.

![Trimmed response](doc/response.png)

The plot is the trimmed response at the typical corner (`make response`, schematic, first-cut cells).

![integrator1 layout](doc/integrator1_layout.png)

The layout of integrator1 (`make layout`): three OTAs with their trim DACs on the left, C1 as a row of unit MIMs, and CMFB1 on the right.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Magic, KLayout, Icarus Verilog, Tcl 8.6 and the `signoff` command, which is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`.

The filter's response at the typical corner, after the trim sweep, with a plot in `doc/response.png` (the plot needs gnuplot):

    make response

The layout of integrator1, as a GDS in `build/layout/` and a picture in `doc/integrator1_layout.png`:

    make layout

The unit tests, the register testbench and the whole sign-off on every configuration in `signoff/`, followed by the list of open items:

    make test

The pins, operating conditions and the design of each block are in `doc/datasheet.md`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cmfb, trim_dac, bias, vcm_ref, level_shifter, atb_switch |
| spice/ | hand-written levels: integrator1 to integrator5 and the top level ladder_filter |
| layout/ | Magic Tcl script that draws integrator1 |
| rtl/ | test_register |
| benches/ | ngspice testbenches, the shared filter surroundings, and records.toml for the runs outside CI (crossings of the ranges, start-up with the register never reset, the supply run with the extracted integrator1) |
| scripts/ | Tcl bench driver and measurement library |
| signoff/ | sign-off configuration, locked limits and the open items |
| tests/ | measurement tests, register testbenches, test cases and planted faults |
| doc/ | design review, design notes and plots |
