# mackerel-ladder datasheet

mackerel-ladder is a 20 MHz fifth-order Butterworth channel-select filter for the baseband of a radio receiver on IHP SG13G2. It is a fully differential gm-C low-pass, built as a leapfrog simulation of the doubly terminated LC ladder (g = 0.618, 1.618, 2.000, 1.618, 0.618). Node k obeys C_k dV_k/dt = sum of Gm V_j over the OTAs that drive it, with C_k per side and Gm the half-circuit transconductance of the unit OTA. Thirteen identical unit OTAs build the ladder, and node 5 runs at twice the ladder's voltage, so the passband gain is 0 dB. A 5-bit code on pins trims the cutoff, and a serial test register routes one node or the bias current to a two-wire analog test bus for wafer sort.

The analog blocks use 3.3 V sg13_hv devices, rppd resistors and cap_cmim capacitors. The register is built from sg13g2_stdcell cells on the 1.2 V logic supply.

## Pins

| Pin | Domain | Function |
|---|---|---|
| vdda, vss | 3.0 to 3.6 V | analog supply and common ground |
| vddl | 1.08 to 1.32 V | register, trim pins and level-shifter inputs |
| inp, inn | VCM +/- 0.1 V | input, 400 mVpp differential full scale |
| outp, outn | VCM | output, 0 dB passband gain |
| vcm | analog | common-mode level for the driving stage (gate load only) |
| trim_in[4:0] | vddl | cutoff trim, code 0 gives the lowest cutoff |
| sclk, sdi, sle, rst_n | vddl | register shift clock (10 MHz maximum), data, load strobe, asynchronous reset |
| sdo | vddl | register serial out |
| pd | vddl | power-down, asserted high |
| sel[5:0] | vddl | register outputs into the analog top level (node 1 to 5, bias copy), joined to the register inside the IP |
| atb_p, atb_n | analog | test bus, left open in use and probed at wafer sort |

## Operating conditions

| Condition | Range |
|---|---|
| vdda | 3.0 to 3.6 V |
| vddl | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Input drive | 200 Ohm per side from a stage centred on vcm |
| Output load | 0.8 to 1.2 pF per side (the next stage; C5 counts 1 pF of it) |
| Test bus load | 2 pF per wire |

Every figure in this document is held at four corners: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs passives), fast (ff, 3.6 V, -20 C, bcs passives) and slow_cold (ss, 3.0 V, -20 C, wcs passives), with vddl at 1.2, 1.08, 1.32 and 1.08 V. The output noise is also held at slow_smallcap (ss, 3.0 V, 85 C, wcs rppd, bcs MIM, vddl 1.08 V), hot with the smallest capacitors, where it is largest.

## Using the filter

Drive inp and inn from a stage whose output common mode is the vcm pin. The vcm pin is the level that every node of the ladder holds, about 1.65 V at typical, and it must see only a gate load. Load outp and outn with the next stage, 0.8 to 1.2 pF per side.

Power-up needs one rule. rst_n must be held low until both vdda and vddl are valid, because the register's state is unknown until it has been reset. A register that comes up selecting a node joins that node to the 2 pF test bus, which detunes the cutoff by about 16 %. With the register reset, the bias and every node's common mode settle within 2 us of the start of a 1 us supply ramp.

Assert pd to power the filter down. The bias core and its start-up circuit, every OTA and every CMFB stop, vcm and every ladder node including outp and outn are pulled to vss, and the test gates are held off whatever the register holds. The register keeps its contents and the trim pins keep the code, so no new selection or trim is needed after wake-up. When pd falls, the bias core is kicked for about 20 ns and the bias and the nodes settle as after a start-up, within 2 us. While vddl is absent pd reads as low, so the filter runs.

The start-up rule holds with pd as well: hold rst_n low until both supplies are valid. The start-up figures were taken with pd low, and a power-up with pd high was not simulated. The wake-up from pd falling is given under Results.

In power-down almost all the remaining current flows in the level shifters whose output is high (the pd shifter and one per trim bit set), about 0.1 uA each at typical. The register's leakage is not part of the simulated figure.

The supplies may come up in either order. While vddl is absent, every level shifter holds its output off, so every test gate stays open and every trim bit reads 0, and the filter runs at code 0. When vddl arrives with rst_n low, the trim pins take effect and the filter settles as after an ordinary start-up. Each shifter draws about 0.1 uA from vdda while its output is high and nothing while it is low.

### Output load

C5 counts 1 pF of next-stage load on each side, so the load is part of node 5. A lighter load makes node 5 lighter, which lowers the cutoff at a given code and the attenuation at 60 MHz, and a heavier one raises both. The trim search absorbs the shift, so a part trimmed with its own load meets every trim row from 0.8 to 1.2 pF per side. A part trimmed with 1 pF and then used with another load moves by the shift in the table below. The CMFB loops keep their margin over the range, CMFB5 being the most affected. Loads outside 0.8 to 1.2 pF were not simulated.

| Load per side (pF) | Cutoff after trim (MHz) | Shift at the 1 pF code (%) | Attenuation at 60 MHz (dB) | Trim span (%) | Largest step (%) | CMFB phase margin (deg) | Common-mode error (mV) |
|---|---|---|---|---|---|---|---|
| 0.8 | 19.85 to 20.09 | -0.78 to -0.68 | 44.2 to 47.4 | 30.24 to 30.90 | 2.61 | 64.2 | 1.91 |
| 1.2 | 19.93 to 20.16 | +0.54 to +0.72 | 46.2 to 49.0 | 30.21 to 30.92 | 2.69 | 64.2 | 1.91 |

The table gives the range over the five corners (the four above and slow_smallcap), with the worst for the step, margin and error. It comes from `make record-load` (extracted integrator1 in node 1, schematics elsewhere), run once on the commit named in the output load range records beside this datasheet, which list each corner. CMFB5's own margin is at least 66.8 degrees.

## Trim

Every OTA is a copy of one unit cell, and its transconductance is set by resistors. The bias core is a K = 4 beta multiplier whose 16 um device runs at gm1 = 1/(n Rb), with n about 1.25 for the body effect of the second device. Each input device of the OTA is two core units wide (32 um) and carries four units of current, so its gm is about sqrt(8)/(n Rb), 2.8/(n Rb). With gm_in = a/(n Rb), the split degeneration Rdeg between the two tail sources then gives

    Gm = gm_in / (1 + n gm_in Rdeg / 2) = 2 a / (n (2 Rb + a Rdeg))

Rb and every Rdeg are the same trim_dac cell on the same code, so Rdeg = Rb and Gm = 2a/((2 + a) n Rb), about 1.17/(n Rb) and 400 uS at the trimmed code. The fourth unit of tail current lowers band-edge intermodulation at the low codes, and the narrower input keeps Gm, and with it the trimmed codes, where three units of current in a 48 um input put them. The cutoff goes as Gm/C, that is as 1/(Rb C), so one code corrects the spread of the rppd resistors, the MIM capacitors and the input devices together.

The trim_dac is two mirrored halves from its ends to a middle node, so supply ripple on its switch gates stays common mode. In each half, bits 0 to 3 choose a graded segment or an equal bypass switch, so the number of conducting switches never changes, and bit 4 switches in a parallel copy string at the ends. Code 0 gives the highest resistance and the lowest cutoff. Over the 32 codes the cutoff spans at least plus and minus 30 % of its centre in steps of at most 3 % at the four corners above. With slow transistors and the fastest passives, hot at 3.0 V, the span falls short of 30 %, because the top code runs out of headroom.

To trim a part, sweep the code on trim_in[4:0], measure the -3 dB frequency of each code, and keep the code whose cutoff lies nearest 20 MHz. A shorter search finds the same code, provided its points rise with the code: measure code 16, step by the cutoff's nominal rise of about 1.9 % a code and then by the secant of the last two points, and finish with the neighbour on the far side of 20 MHz. It takes three or four measurements. The filter's benches use that search, and fall back to the sweep when its points do not rise or its cutoff misses 20 MHz by more than 1.5 %. A tuned code may land one or two codes above the tester's, and the power stays within 20 mW there (Results).

The trimmed code moves with process and temperature. The records below give it over the temperature range at each process corner.

## Passband and band-edge linearity

The unit OTA's Gm lags its input by a near-constant delay, about 100 ps below code 16 and 40 ps from code 16 up at typical, mostly from the input devices' gate capacitance against their degeneration. Left alone it peaks the passband near 14 MHz. An rppd in series with the capacitor of each of nodes 2 to 4 gives R C = 90 ps, so these nodes lead by about as much as the OTAs lag, and the trimmed passband rises at most 0.03 dB above its 100 kHz gain. Nodes 1 and 5 carry no lead, because C1 sits inside the drawn integrator1 and most of C5 is the load.

Two tones of 200 mVpp each at 17 and 18 MHz (400 mVpp composite peak) give third-order products at least 51.6 dB below the tones at every corner, worst at the low trimmed codes, where the OTA current is lowest (fast, code 4).

## Test register

The register shifts 8 bits, MSB first, on the rising edge of sclk, and copies the decoded word to a shadow on the rising edge of sle. Every select is held low while sle is high, so the old gate turns off when sle rises and the new one turns on when sle falls, and two gates never conduct together.

| Bits | Field | Value |
|---|---|---|
| 7 | enable | 1 connects the selected source to the bus |
| 6:4 | source | 1 to 5 select node 1 to 5, 6 selects the bias copy, 0 and 7 select nothing |
| 3:0 | unused | ignored |

```
sclk   __/"\__/"\__/"\__ ... __/"\_________________
sdi    =X b7 X b6 X b5 X ... X b0 X=================
sle    ____________________________/"""""""\________
sel    =====old selection=========\_______/==new====
                                  |  off  |
```

A node's two sides go to atb_p and atb_n. The bias copy, a 1:1 copy of the bias core's current, goes to atb_p and returns through atb_n, and the tester must hold atb_p at 1.0 V to read it. Leave the bus disabled (bit 7 clear) in use, because a node on the bus detunes the filter.

## Blocks

| Cell | View | Design |
|---|---|---|
| ota | xschem | NMOS-input telescopic OTA, split source degeneration (trim_dac between the two sources), separate tails on vbn, NMOS and PMOS cascodes, PMOS loads on vcmfb. Four tail units per side, so the current follows the core's. Every tail repeats the vbn diode's 5 um finger and every load the CMFB diode's 8 um finger. Each load and each tail sits on rppd units of its own (about 0.12 V at slow_smallcap), which lowers their noise current at the same bias, and every reference device carries the same resistance per finger. |
| cmfb | xschem | Two degenerated differential pairs against vcm, a cascoded PMOS reference diode whose gate is vcmfb, with its cascode on vbpc as in the OTA. Four tail units from vbn; the reference diode is half an OTA load, for two units against four. Its diode, sense copy and tails carry the OTA's source resistors, finger for finger. In power-down it takes vcmfb and its sense node to vdda and both sides of its node to vss. |
| trim_dac | xschem | Two mirrored halves of rppd units from each end to a middle node, as described under Trim. |
| bias | xschem | K = 4 beta multiplier with Rb a trim_dac, start-up, vbn from a degenerated diode unit held by 20 pF of MIM, replica-made vbnc and vbpc at half a unit of current, and a 1:1 copy of the core current for the test bus. In power-down every bias line goes to its off rail, the start-up device's gate and the diode string below it are opened, and a kick pulls pg down for about 20 ns after pd falls. Also drawn (layout/bias.tcl). |
| vcm_ref | xschem | Replica of the OTA bottom stack at half a unit of current and the OTA's current density, decoupled with MIM. vcm goes to vss in power-down. Also drawn (layout/vcm_ref.tcl). |
| level_shifter | xschem | Cross-coupled sg13_hv latch with an NMOS input pair, driven from kit sg13g2 inverters on vddl. A weak pull-up gated by vddl and a 20 fF MIM on the latch hold the output low while the input is low or vddl is absent. Also drawn (layout/level_shifter.tcl). |
| atb_switch | xschem | sg13_hv transmission gate, 16 um NMOS and 20 um PMOS. Also drawn (layout/atb_switch.tcl). |
| integrator1 to integrator5 | SPICE | The OTAs of each node, its CMFB and its grounded capacitors, with a phase-lead rppd in series with C2 to C4. At nodes 1 and 5 the terminating OTA takes its loads' gate through 100 kOhm of rppd, a low-pass near 2.5 MHz that keeps a third of the load gm out of the CMFB loop at its crossover. integrator1 is also drawn (layout/integrator1.tcl). |
| ladder_filter | SPICE | The five nodes, bias, vcm_ref, 5 trim, 6 select and 1 power-down level shifters, and 12 test gates. Each select is gated with the inverted pd at vddl. |
| test_register | SystemVerilog | 8-bit shift register and shadow, one-hot decode, every output low while sle is high, asynchronous reset. |
| ladder_control | SystemVerilog | The register grown with tuning words, the successive-approximation tuning loop with its neighbour check, the choice of pin or tuned code, power-down gating and a gated ref_clk. Not yet the filter's logic; see its guide beside this datasheet. |
| comparator, tuner | xschem, SPICE | First cuts of the tuning comparator and replica, not yet in the filter. |
| ladder_model | SystemVerilog | Real-number model of the five node equations, with the test-bus routing. |

## Model

model/ladder_model.sv integrates the node equations per side with fourth-order Runge-Kutta in Icarus. Its parameters are the unit OTA's Gm and output conductance, the OTA's excess phase, the five node capacitances and each node's lead over its capacitor, the source resistance and pin capacitance, the output load and VCM. The model bench takes every parameter from block simulations of the transistors at the same corner and code, and compares the model's cutoff with the transistors'.

## Results

Each figure below is from the last clean-clone run of `.ci/run` (commit a8932ce), by corner. Every full-filter figure was taken with the drawn integrator1 extracted by Magic in node 1 (its fingers and parallel resistor units merged and its floating metal taken out, every parasitic capacitance kept) and the schematics of the other levels and cells. model_cutoff compares the model with those transistors at the same corner and code, and the register rows come from its RTL, the model and the routed register. The control rows come from the control logic's RTL around a behavioural replica, not yet in the filter. The psrr row is taken over 10 fixed-seed mismatch samples at typical, power at typical only, and noise at the five corners. Rows marked "project" are the project's own, beyond the specification.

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

At typical the power is 18.62 mW at the trimmed code (15), 19.33 mW one code above and 19.89 mW two codes above (same run).

The model's parameters in the same run, from block simulations at the trimmed code with the extracted integrator1, and the in-band group delay of the transistors:

| Corner | Code | Gm (uS) | go (uS) | Model cutoff (MHz) | Transistor cutoff (MHz) | Group delay at 100 kHz (ns) | Largest group delay to the cutoff (ns) |
|---|---|---|---|---|---|---|---|
| typical | 15 | 387.4 | 0.371 | 20.034 | 19.952 | 25.6 | 40.3 |
| slow | 27 | 436.6 | 1.213 | 20.089 | 20.001 | 24.8 | 37.8 |
| fast | 4 | 346.0 | 0.273 | 19.973 | 19.873 | 26.2 | 42.3 |
| slow_cold | 25 | 438.4 | 0.533 | 20.211 | 20.104 | 24.6 | 37.4 |

Over temperature, from -20 to 85 C in 5 C steps, the trimmed code moves from 14 to 17 at tt, 24 to 27 at ss with wcs passives and 5 to 7 at ff with bcs passives; the trimmed cutoff stays between 19.76 and 20.22 MHz, the model stays within 0.61 % of the transistors, and the group delay at 100 kHz lies between 26.4 and 28.1 ns with at most 50.0 ns up to the cutoff (`make model-records`, run once on the sources of the commit that holds the table, before the OTA's source resistors, with the extracted integrator1; listed in full in the model records beside this datasheet). It was not run again on the present circuit.

With vdda ramped in 1 us and vddl held at 0 for 5 us after it, the level shifters rest off (vddl_late bench, same run). The enable figures are the highest en, pd_hv or trim level from the start of the ramp, and the rest figure is the largest drive toward on of any shifter output (en, pd_hv or trim, or vdda less enb, pd_hv_b or trimb) once vdda is up. The settling is taken from the start of the vddl ramp, against the same steady run as the start-up row.

| Figure | Unit | Limit | typical | slow | fast | slow_cold |
|---|---|---|---|---|---|---|
| code |  |  | 15 | 27 | 4 | 25 |
| select or power-down enable during the ramp (ramp_en_max_v) | V | at most 0.3 | 0.0927 | 0.0909 | 0.0906 | 0.110 |
| trim bit during the ramp (ramp_trim_max_v) | V |  | 0.525 | 0.504 | 0.537 | 0.536 |
| rest drive, vdda up (drive_max_v) | V | at most 0.3 | 0.123 | 0.143 | 0.104 | 0.118 |
| bus wires (bus_max_mv) | mV |  | 64.4 | 61.2 | 68.0 | 60.1 |
| settling after vddl (settle_us) | us | at most 2 | 0.912 | 1.24 | 0.644 | 1.20 |

The largest rest drive is trimb3's dip while the bias comes up, and the bus wires rise only by leakage. The trim bits pass 0.5 V while vdda is near 1.3 V, below the level at which the filter runs, because their output stages drive the gates of five trim DACs.

In power-down (power_down bench, same run) pd rises on steady supplies, the current from vdda and vddl is averaged over 0.5 us from 2 us later, and the wake-up from pd falling is judged as a start-up, against a steady run of the same deck. The whole-circuit run enters power-down with node 3 selected: the bus is compared over 0.5 us of power-down with node 3's amplitude before pd rose, node 3's gate drive is read over the whole time, and 1.6 us after pd falls the bus must follow node 3 again. The register's leakage is not in the current, because the simulated filter holds no logic.

| Figure | Unit | Limit | typical | slow | fast | slow_cold |
|---|---|---|---|---|---|---|
| code |  |  | 15 | 27 | 4 | 25 |
| current in power-down, vdda and vddl | uA | at most 1 at typical, 10 at every corner | 0.491 | 0.297 | 0.322 | 0.310 |
| wake-up from pd falling | us | at most 2 | 0.783 | 0.715 | 0.791 | 0.833 |
| bus in power-down against node 3 before it | dB | at most -20 | -67.6 | -64.1 | -67.7 | -77.4 |
| node 3's gate drive in power-down | mV | at most 300 | 0.41 | 0.45 | 0.24 | 0.48 |
| bus against node 3 after the wake-up | dB | within 1 | -0.018 | -0.096 | -0.007 | -0.087 |

The current depends on the code, because each trim bit that is set keeps its shifter's hold path drawing about 0.1 uA at typical, and the pd shifter's output is high. At code 31 about 0.6 uA is expected at typical by that count; it was not simulated.

No run of a sign-off row fell back to source stepping or a transient operating point (its logs read for both). Gmin stepping shows only in block decks that hold no whole filter: block_hint.log, the cmfb_op deck (run.log).

The register's routed layout has no route violation, and its worst sel-mask race leaves 0.31 ns at the slow Liberty corner and 0.14 ns at the fast one between the mask and the shadow at the rising edge of sle.

## Figures

The plots come from runs made by `make plots` at commit e1a1645, with the extracted integrator1 in node 1 and the schematics elsewhere; each title names its run. They were made before the OTA took its load and tail resistors and were not made again, so the noise density shows the earlier, higher noise (257 uVrms at typical against 237.8 uVrms in the results table). The layout picture is of the present integrator1.

![Trimmed response at every corner](response_corners.png)

![Cutoff against code at every corner](cutoff_code.png)

![Output noise density at typical](noise_density.png)

![CMFB loop gains at typical](cmfb_loops.png)

![integrator1 layout](integrator1_layout.png)

The layout of integrator1 (`make layout`) holds its three OTAs with their trim DACs, C1 as unit MIMs placed symmetrically, and CMFB1, inside guard rings and a supply ring.
