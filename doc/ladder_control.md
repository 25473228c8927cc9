# Control logic

ladder_control is the filter's digital top. It holds the test register, the tuning sequencer that sets the code against ref_clk, the choice between the trim pins and the tuned code, and the power-down gating. It is written in SystemVerilog and built from sg13g2_stdcell through the stock OpenROAD flow.

## Pins

| Pin | Direction | Clock | Function |
|---|---|---|---|
| sclk | in | | serial clock, 10 MHz |
| sdi | in | sclk falling | serial data, MSB first |
| sle | in | | load strobe, word taken at the rising edge |
| rst_n | in | | reset, active low, held until both supplies are valid |
| sdo | out | sclk | serial out, shift register or status word |
| ref_clk | in | | tuning reference, 40 MHz (other frequencies through N) |
| pd | in | | power-down, active high |
| trim_in[4:0] | in | | code from the tester's pins |
| cmp | in | ref_clk | comparator decision, high when the cutoff is above the target |
| code[4:0] | out | ref_clk | code to the bias core and every OTA |
| sel[5:0] | out | sle | test-bus selects, one-hot |
| tune_enable | out | ref_clk | replica and comparator powered |
| tune_reset | out | ref_clk | replica capacitor shorted |
| tune_sign | out | ref_clk | high for +Vt, low for -Vt with the capacitor swapped |
| tune_integrate | out | ref_clk | replica integrating |
| tune_compare | out | ref_clk | comparator clock |

## Register

The register takes 8-bit words as before: enable in bit 7, node field in bits 6:4. Every word that selected a node or turned the bus off still does exactly that, and sel is held low while sle or pd is high. Words with the enable set and node field 7 turn the bus off, as they always did, and their low nibble is a command.

| Word | Action |
|---|---|
| 1nnn_xxxx, nnn 1 to 6 | select node nnn (6 is the bias copy) |
| 0xxx_xxxx, 1000_xxxx | bus off |
| 1111_0xxx | bus off, no command |
| 1111_1000 | bus off, start a run and use the tuned code once it exists |
| 1111_1001 | bus off, put the status word on sdo during the next word |
| 1111_1010 | bus off, use trim_in |
| 1111_1011 | bus off, use the tuned code once a run has finished |
| 1111_1100 | bus off, set N from the 5 bits shifted in just ahead of the word (16 clocks in all) |

A start is ignored while a run is busy and while pd is high. N is 8 after reset, a value of 0 leaves it unchanged, and it must not be changed during a run.

The status word leaves on sdo during the next 8-bit shift: sdo shows bit 7 before the first sclk edge and bit 7-k after edge k, while the new word comes in behind it.

| Status bit | Meaning |
|---|---|
| 7 | busy, a run is requested or under way |
| 6 | done, the last run finished |
| 5 | tuned code in use |
| 4:0 | tuned code |

## Code choice

After rst_n the code comes from trim_in and the tuner is idle. During a run the trial code owns the code path. Outside a run the tuned code is used when it was chosen and a run has finished since reset, and trim_in otherwise. The tuned code and the choice are kept through power-down.

## Tuning run

Each trial applies its code, holds the replica in reset for 4N cycles while the bias, the CMFBs and the replica settle, integrates with +Vt for N cycles and with -Vt for N cycles, and clocks the comparator for two cycles. cmp is taken at the end of the second cycle, while tune_compare is still high. The first trial settles for 8N cycles, which covers the replica's start-up.

Five trials set the code bits from the top. A bit is kept when cmp is low. The result c is then the highest code whose cutoff is below the target, and a last trial decides between c and c + 1: it integrates +Vt for N cycles at code c, holds the replica (tune_integrate and tune_reset low) for 4N cycles while code c + 1 settles, integrates -Vt for N cycles at c + 1 and compares. The ramp then stands for the mean of the two codes' Gm, so cmp high means the target lies below the midpoint and c is the nearest code. The tuner must hold its charge through that settling. When c is 31 the last trial is left out.

The decision threshold is k f_ref/N, so N = f_ref/5 MHz keeps the target at 20 MHz. The sequencer takes 44N + 12 reference cycles for a whole run (34N + 10 when the result is 31), and the synchroniser adds two or three. The control bench (RTL in Icarus, in the clean-clone CI run at commit a8932ce) measured these runs from the end of the start word's strobe to tune_enable falling:

| f_ref | N | Cycles | Time |
|---|---|---|---|
| 20 MHz | 4 | 190 | 9.50 us |
| 40 MHz | 8 | 364 | 9.10 us |
| 60 MHz | 12 | 537 | 8.95 us |
| 80 MHz | 16 | 711 | 8.89 us |

## Clocking and power-down

ref_clk passes a static AND with pd low and then the library's latch clock gate (sg13g2_lgcp_1), enabled only while a run is requested. No flip-flop is clocked between runs or in power-down. The run request crosses from the sle domain by a toggle and a two-flop synchroniser, and the sequencer returns the toggle at the end of the run, which closes the gate after the last edge. pd resets the sequencer at once, cancels the request and holds every select low. The tuned code, the status and the register's selection stay.

## Verification

| Bench | What it runs | Result |
|---|---|---|
| control_tb | 20 whole runs against a behavioural replica (cutoff from 14.4 MHz at code 0 to 27.3 MHz at code 31 in equal ratios, 3 % replica offset, 0.2 % comparator offset) at 20, 40, 60 and 80 MHz, targets beyond both ends, code choice, power-down, a run cut by pd, a second start | 225 checks passed, 0 failed |
| control_reset_tb | reset with unknown inputs, reset and pd during a run | 0 unknown outputs |
| logic_tb through register_shell | the register bench unchanged, with the tuning side tied off | 253 passed, 0 failed |

A tuned code passes when it is the nearest code, or a neighbour that is within 0.3 % of the same distance from the target.

The results are from the clean-clone CI run at commit a8932ce, where the sign-off runs all three. Run them alone with `make control`.

## Flow

`make flow-control` (`tclsh scripts/flow.tcl control`) runs the stock flow on flow/control/config.mk into build/flow_control and prints the route violations, the setup and hold slack at the slow and fast Liberty corners with 5 % derate, the cell area, and the leakage in power-down from the typical Liberty. The switching power in power-down is not taken from STA, which keeps a clock toggling through the static gate; the control bench checks that no gated edge reaches a flip-flop.

Run once with the flow sources as they are at commit a8932ce (`make flow-control`, not part of CI), the routed block has no route violation, 726 cells (73 flip-flops) with 13,612 um2 of cell area in a 160 um core, setup and hold slack of 0.930 and 0.295 ns at the slow Liberty corner and 8.71 and 0.125 ns at the fast one, and 272 nW of leakage at the typical corner with pd held high. A 120 um core (81 % full after placement) left about 300 routing violations after 9 minutes of detailed routing, so the core was enlarged.
