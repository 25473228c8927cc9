# mackerel-ladder datasheet

The filter is a fully differential fifth-order Butterworth gm-C low-pass, a leapfrog simulation of the doubly terminated ladder with g = 0.618, 1.618, 2.000, 1.618 and 0.618. Node k obeys C_k dV_k/dt = sum of Gm V_j over the OTAs that drive it, with C_k per side and Gm the half-circuit transconductance of the unit OTA. Thirteen identical unit OTAs build the ladder, and node 5 runs at twice the ladder's voltage so that the passband gain is 0 dB.

## Operating conditions

| Condition | Range |
|---|---|
| vdda | 3.0 to 3.6 V |
| vddl | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| input | 400 mVpp differential full scale, centred on vcm, 200 Ohm per side |
| load | 1 pF per output side, 2 pF per test-bus wire |

The corners that every row is held to are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs), fast (ff, 3.6 V, -20 C, bcs) and slow_cold (ss, 3.0 V, -20 C, wcs), with vddl at 1.2, 1.08, 1.32 and 1.08 V.

## Pins

| Pin | Domain | Function |
|---|---|---|
| vdda, vss | 3.0 to 3.6 V | analog supply and common ground |
| vddl | 1.08 to 1.32 V | register, trim pins and level-shifter inputs |
| inp, inn | VCM +/- 0.1 V | input, 400 mVpp differential full scale, driven from VCM |
| outp, outn | VCM | output, 0 dB passband gain, next stage 1 pF per side |
| vcm | analog | common-mode reference for the driving stage (gate load only) |
| trim_in[4:0] | vddl | cutoff trim, code 0 gives the lowest cutoff |
| sel[5:0] | vddl | register outputs into the analog top level (node 1 to 5, bias copy) |
| sclk, sdi, sle, rst_n, sdo | vddl | register: shift clock (10 MHz maximum), data, load strobe, asynchronous reset, serial out |
| atb_p, atb_n | analog | test bus, open in use, probed at wafer sort |

rst_n must be held low until both supplies are valid, because the register's state is unknown until it has been reset. A node left on the 2 pF test bus detunes the filter.

## Blocks

| Cell | View | Design |
|---|---|---|
| ota | xschem | NMOS-input telescopic OTA, split source degeneration (trim_dac between the two sources), separate tails on vbn, NMOS and PMOS cascodes, PMOS loads on vcmfb. Three tail units per side, so the current follows the core's. |
| cmfb | xschem | Two degenerated differential pairs against vcm, a cascoded PMOS reference diode whose gate is vcmfb, with its cascode on vbpc as in the OTA. Four tail units from vbn. |
| trim_dac | xschem | Two mirrored halves of rppd units from each end to a middle node. Each bit chooses its segment or an equal bypass switch, bits 0 to 3 in a graded main string and bit 4 by switching in a parallel copy string at the ends. |
| bias | xschem | K = 4 beta multiplier (16 um and 64 um devices) with Rb a trim_dac, start-up, vbn from a diode unit, replica-made vbnc and vbpc, and a 1:1 copy of the core current for the test bus. |
| vcm_ref | xschem | Replica of the OTA bottom stack at the core current, decoupled with MIM. |
| level_shifter | xschem | Cross-coupled sg13_hv latch with an NMOS input pair, driven from kit sg13g2 inverters on vddl. |
| atb_switch | xschem | sg13_hv transmission gate, 16 um NMOS and 20 um PMOS. |
| integrator1 to integrator5 | SPICE | The OTAs of each node, its CMFB and its capacitors. Every node capacitance is grounded, because its whole value then sets the dominant pole of the node's CMFB loop. integrator1 is also drawn (layout/integrator1.tcl), with C1 in 10.5 um unit MIMs. |
| ladder_filter | SPICE | The five nodes, bias, vcm_ref, 5 trim and 6 select level shifters, and 12 test gates. |
| test_register | SystemVerilog | 8-bit shift register and shadow, one-hot decode, every output low while sle is high, asynchronous reset. |

## Transconductance and trim

Every OTA is a copy of one unit cell, and its transconductance is set by resistors. The bias core is a K = 4 beta multiplier whose 16 um device runs at gm1 = 1/(n Rb), with n about 1.25 for the body effect of the second device. Each input device of the OTA is three core units wide and carries three units of current, so its gm is about 3/(n Rb). The split degeneration Rdeg between the two tail sources then gives

    Gm = gm_in / (1 + n gm_in Rdeg / 2) = 6 / (n (2 Rb + 3 Rdeg))

Rb and every Rdeg are the same trim_dac cell on the same code, so Rdeg = Rb and Gm = 6/(5 n Rb), about 400 uS at the trimmed code. The cutoff therefore goes as 1/(Rb C), and the code corrects the spread of the rppd resistors, the MIM capacitors and the input devices together.

The trim_dac is built as two mirrored halves from its ends to a middle node, so that supply ripple on its switch gates stays common mode. In each half, bits 0 to 3 choose a graded segment or an equal bypass switch in the main string, so the number of conducting switches never changes, and bit 4 switches in a parallel copy string at the ends. Code 0 gives the highest resistance and the lowest cutoff. At typical the code moves the cutoff from 14.5 to 27.9 MHz in steps of 1.1 to 2.7 % (``signoff sim signoff/ladder.toml trim --corner typical``, schematic).

To trim the filter, sweep the code and keep the one whose -3 dB frequency lies nearest 20 MHz. A search that sets the bits from the top and then checks both neighbours of its result finds the same code, provided its points rise with the code.

## Test register

| Bits | Function |
|---|---|
| 7 | bus enable |
| 6:4 | 1 to 5 select node 1 to 5, 6 selects the bias copy, other values select nothing |
| 3:0 | unused |

The word is shifted MSB first on the rising edge of sclk and copied to the shadow on the rising edge of sle. The new selection reaches the gates when sle falls, so two gates never conduct together. A node's two sides go to atb_p and atb_n. The bias copy goes to atb_p and returns through atb_n, and the tester holds atb_p at 1.0 V to read it.

## Results

The results, with the run that made each figure, are in the README.
