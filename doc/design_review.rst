Design review
=============

The plan was reviewed before any circuit was built, by reviewers who had no part in it and who worked concrete cases by hand. A second reading of the plan added case S1. Each finding below names its failing case, how severe it was, what changed in the design, and which bench covers it now, with the schematic figure that bench gave in the clean-clone run of ``make test``. Cases still open are also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With a fixed Rdeg the trim moves only Rb, so the OTA current spans 16:1 and the tails enter triode at slow (ss, 3.0 V, 85 C) for codes 24 to 31.
     - blocks cutoff, span, step, HD3
     - Rdeg in every OTA is a ``trim_dac`` on the same code as Rb, from the same rppd unit, so the degeneration factor stays fixed and the current spans about 3.7:1.
     - ``trim`` bench at slow over all 32 codes: cutoff 20.13 MHz at code 24, span 30.8 %
   * - R2
     - At the fast corner's trimmed code a fixed Rdeg leaves x = 0.67 and an overdrive of 0.14 V, giving -29 to -37 dBc in one OTA.
     - blocks HD3
     - Fixed x as in R1. The tail carries at least 1.7 times the peak signal current at the fast trimmed code.
     - ``hd3`` bench at every corner: -63.5 dBc at fast, the worst
   * - R3
     - A binary series DAC cannot meet span and step together, because the largest relative step is at the top code and switch resistance enters at every carry.
     - blocks span, step
     - Every bit chooses its segment or an equal bypass switch, so Ron is only an offset. Bits 0 to 3 form a linear string and bit 4 switches a scaled parallel copy across it, so the two halves multiply.
     - ``trim`` bench at every corner: span 30.8 to 31.9 %, largest step 2.58 to 2.91 %
   * - R4
     - Node capacitances taken as differential values double every node and halve the cutoff.
     - blocks cutoff
     - Capacitances are per side. A floating MIM pair counts twice per side, and the 1 pF next stage is part of C5.
     - ``trim`` bench at typical: code 16 gives 21.6 MHz before trim
   * - R5
     - Without the body effect (n about 1.25) the middle code lands at 16.7 MHz and code 31 at 18.3 MHz at slow.
     - blocks cutoff at slow
     - Rb and Rdeg were sized from the simulated bias core and OTA, and the code range is centred on the measured Gm.
     - ``trim`` bench at slow and slow_cold: 20.13 and 19.94 MHz after trim
   * - R6
     - With gm fixed the current goes as 1/beta, so slow (85 C) carries 1.7 times the current of slow_cold, and a VCM divided from vdda puts the tails in triode.
     - blocks trim rows at slow
     - Headroom is budgeted at slow, code 31. VCM comes from a replica of the OTA bottom stack, not from a divider.
     - ``trim`` and ``startup`` benches at slow: start-up settles in 1.01 us
   * - R7
     - A bias-copy check against a fixed 10 uA fails at three corners, and a 2 pF bus saturates without a load.
     - blocks function
     - The system bench holds atb_p at 1.0 V through the tester model and compares the bus current with the core's own current in the same run.
     - ``system`` bench at every corner: the bias copy reads within 1.5 % of the core current
   * - R8
     - Noise budgeted at typical with an optimistic noise factor reaches 258 to 305 uVrms at the slow trimmed code.
     - may block noise at slow
     - Unit Gm of 400 uS with the capacitances scaled to it. Nodes 2 to 4 may be scaled up if needed.
     - ``noise`` bench at every corner: 262 uVrms at slow, the worst
   * - R9
     - Power-up with rst_n high can leave the register selecting node 2 or 3, and the 2 pF bus then detunes the filter by 10 to 12 %.
     - blocks cutoff in use, outside CI
     - rst_n must be held low until both supplies are valid. No power-on reset is added, because the receiver's digital reset covers this register.
     - ``signoff sim benches/records.toml reset_high --corner typical`` (schematic, first-cut DAC): the filter starts in 0.94 us with node 3 selected, and the 2 pF bus moves the cutoff from 20.09 to 16.79 MHz, which is why rst_n must be held low (design notes, Register never reset at power-up)
   * - R10
     - Identical OTAs partly cancel each other's distortion, and a 3 % tail offset at fast removes most of that margin.
     - degrades margin
     - HD3 is budgeted without the cancellation.
     - ``make record-hd3`` (schematic, fast, 10 mismatch samples): -64.3 to -62.4 dBc at codes 5 and 6 against -63.4 dBc with matched devices (design notes, HD3 under mismatch)
   * - S1
     - The system bench read only node 3 and the bias copy, with a 2 MHz tone at which nodes 1 to 4 all sit near -6 dB, so a select wired to the wrong node or with swapped sides would pass.
     - blocks test mode at wafer sort
     - The system bench steps through all six selections and compares the bus with the selected node at 18 MHz, where the nodes differ in amplitude and phase, in both amplitude and phase (a swapped pair is 180 degrees off).
     - ``system`` bench at every corner: every node within 0.05 dB and 6 degrees, isolation at least 64 dB when off

Review of the first cut
-----------------------

The first cut was read (netlists, benches, open items) and CI was run once on a clean clone (27.5 minutes, 11 of 20 rows met). The PSRR deck was run with matched devices, once as built and once with a symmetric stand-in for the DAC. A second reading of the changed plan added D1 to D4. The figures in the last column are from the schematic, with the command that gave them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - With its CMFB broken, each of nodes 2 to 4 reads a loop gain of about -450 at 10 kHz, because the coupling through the neighbours' OTA tails outweighs the node's own output conductance. The broken loop has a slow right-half-plane pole, and the bench withheld every margin. Nodes 1 and 5 gave 53.0 degrees at fast.
     - blocks cmfb_phase_margin
     - The margin is read at crossover, each loop broken alone with the other four closed, at codes 0, 31 and the trimmed code. The closed loop is shown stable by a common-mode step on every node. Every node capacitance is grounded. The loops were also coupled through vbn, the gate line of every tail, which the bias cell now holds with 20 pF.
     - ``signoff sim signoff/ladder.toml cmfb``, one corner at a time: 67.1 degrees worst (fast, node 1, code 0), 69.0 degrees or more at code 31; every step settles
   * - C2
     - PSRR was 32.2 to 33.6 dB over 10 samples and 32.8 dB with matched devices (typical, code 13). The Rdeg DAC put its switches at different distances from its two ends, and the switch gates move with vdda.
     - blocks psrr
     - The DAC is built as two mirrored halves from a and from b to a middle node. The same cell serves as Rb and as every Rdeg. Mismatch then still left 31.8 dB, through supply ripple on vbn, which the bias cell now holds with 20 pF to vss.
     - ``signoff sim signoff/ladder.toml psrr --corner typical --samples 0``: 203.6 dB at code 15 before the vbn capacitor. ``signoff sim signoff/ladder.toml psrr --corner typical``: 45.0 to 67.0 dB over the 10 samples
   * - C3
     - The trimmed codes were 2 (fast), 13 (typical) and 24 (slow), with a span of 30.8 % and a largest step of 2.91 %.
     - margin of cutoff, span, step
     - The DAC's fixed part and unit length were changed to centre the range, and bit 4's switch was made smaller and moved to the DAC's ends.
     - ``signoff sim signoff/ladder.toml trim --corner typical``: code 15, span 31.8 %, largest step 2.68 %. The other corners are taken by CI
   * - C4
     - The 32-code sweep repeated in every full-filter bench took most of CI's time.
     - blocks the 30-minute CI
     - Every bench but trim finds its code by a successive-approximation search from code 16 and measures the result's two neighbours. Trim points solve their operating point once, and the integrator1 bench finds it by a short transient.
     - measurement tests (trim search). CI's wall time is still 41.9 minutes against 30 (clean-clone run of commit 8c4dd4b), with the model bench, the flow and three faults added, and stays listed as open
   * - C5
     - The input devices carry three core units, so their gm is about 3/Rb, not 1/Rb.
     - documents
     - The datasheet gives the design's own Gm relation.
     - datasheet, section Transconductance and trim
   * - D1
     - A cascoded tail does not fit at slow, code 31, where about 0.6 V is left for tail and cascode against 0.7 to 1.1 V needed.
     - would block every row at slow
     - The coupling of C1 is not cut with a tail cascode. The margin is read at crossover with a stability proof instead.
     - ``cmfb`` bench at slow: 60.8 degrees, every step settles
   * - D2
     - At slow, code 31, the CMFB's rppd level shift carried the code-following reference current and dropped 1.15 V. The reference pair sat at 0.17 V Vds, and the nodes settled 190 to 240 mV below VCM.
     - blocks cmfb at slow
     - The level shift is gone. The CMFB cascodes take vbpc, as the OTA cascodes do, so the reference branch is a scaled copy of the OTA load at every code. The input pairs were widened to the OTA's current density.
     - ``signoff sim signoff/ladder.toml cmfb_op --corner slow``: smallest Vds - Vdsat 0.086 V over codes 0, 16 and 31. ``cmfb`` bench: largest node error 1.65 mV (fast)
   * - D3
     - A positive low-frequency loop gain rules out only an odd number of real right-half-plane poles, so a complex pair like the first cut's 9 MHz oscillation passes it.
     - weakens the cmfb evidence
     - A 5 uA common-mode step on every node at codes 0, 31 and the trimmed code. A node fails on residual ripple or on a swing-back after its peak that means a damping ratio under 0.4, and the bench then gives no margin.
     - ``cmfb`` bench at every corner: largest swing-back ratio 0.136 (fast)
   * - D4
     - With trim bit 3 inverted, a plain successive-approximation search stops at code 15 (17.6 MHz at typical), while the sweep picks code 5 (20.1 MHz).
     - wrong code in every bench but trim
     - The search is trusted only if its points rise with the code and its cutoff lies within 1.5 % of 20 MHz. Otherwise the bench sweeps all 32 codes.
     - measurement tests with a bit-3 table: the search gives code 15 and is refused, the sweep gives code 5

Review of the drawn core
------------------------

The landed design was read (leaf cells, levels, benches and their Tcl, layout script, reducer, model, faults), CI was run once on a clean clone (25.6 minutes, every locked row met), two tones at the band edge were run through the project's deck composition at every corner, and the trimmed responses were compared point by point with an ideal Butterworth response of the same cutoff. A second reading of the plan's section beyond the specification added F5, the only one of F1 to F5 that concerns the filter as built. E4, the symmetry of the drawn integrator1, belongs to its next drawing and is listed in ``signoff/pending``. Every figure in the last column is with the extracted integrator1 in node 1, and names its command.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The start-up bench took vbn within 1 % of its own last sample and each node's common mode within 10 mV of its own last sample. 1 % of a gate voltage near 0.8 V is about 10 % of the current, and a start parked in a quiet wrong state passed.
     - weakens startup
     - A steady transient of the same deck at the same code gives the core current that the start must reach. The core current must come within 1 % of it, every node's common mode within 10 mV of v(vcm), and neither may move by more than 0.1 % over the last 0.5 us.
     - ``startup`` bench at every corner. Measurement tests show a core parked at 60 %, a node parked 30 mV off VCM and a core still creeping failing. ``signoff sim signoff/ladder.toml startup --corner typical``: 1.463 us at code 15
   * - E2
     - Two tones at 17 and 18 MHz, 200 mVpp each, gave IM3 of -50.6 dBc at typical, -54.8 at slow, -47.5 at fast and -50.8 at slow_cold, worst at the low codes where the tail current is lowest.
     - in-band linearity, no row watched it
     - A project row at -50 dBc at every corner. Each OTA side has four tail units in place of three, with 32 um inputs so that Gm and the trimmed codes stay where they were. Every node is 4 % lighter to keep the power under its row.
     - ``im3`` bench at every corner: -52.3 dBc at fast (code 4), -55.6 dBc at typical, -55.7 dBc at slow_cold (``signoff sim signoff/ladder.toml im3 --corner CORNER``). Tones of 20 mVpp give -95.7 dBc at typical, the bench's numerical floor (``signoff sim benches/records.toml im3_floor --corner typical``). With the tones applied, every OTA cascode keeps 0.150 V of Vds - Vdsat at slow and 0.085 V at fast_hot_low (design notes, Cascode headroom with the band-edge tones)
   * - E3
     - The trimmed responses peaked 0.29 dB at fast and 0.23 dB at typical near 14 MHz, and attenuated 2 to 4 dB more at 60 MHz than the ideal response.
     - passband flatness
     - The unit OTA's delay (input Cgs against its degeneration, the cascode's pole, and the DAC's capacitance below code 16) and a drawn node 1 28 % heavier than planned explain it. A series rppd gives C2 to C4 a lead of 90 ps, C1 is sized against its drawn wiring, and the model takes each node's lead.
     - ``trim`` bench's peaking at every corner: 0.024 dB at fast, 0.010 dB at typical, 0 dB at slow (``signoff sim signoff/ladder.toml trim --corner CORNER``)
   * - E5
     - The table above gave R9 and R10 as not run yet, while the design notes held their records.
     - documents
     - R9 and R10 name their records.
     - this document, rows R9 and R10
   * - E6
     - The largest node common-mode error grew from about 1 mV to 15.6 mV at slow once the schematics took the drawn finger counts, because the tails no longer repeated the bias core's unit finger.
     - margin of cmfb_common_mode
     - Every mirror repeats its reference's finger width and length, so each ratio is a finger count. The OTA inputs and the CMFB sense pairs run at one current density.
     - ``cmfb`` bench at every corner: every node within 1.91 mV of VCM at codes 0, 31 and the trimmed code, the largest at fast (``signoff sim signoff/ladder.toml cmfb --corner CORNER``)
   * - F5
     - The IM3 and peaking rows were first set below what the plan could reach, -55 dBc needing about 1.5 times the tail current (21 mW against 20).
     - unreachable rows
     - IM3 row at -50 dBc, and the peaking's cause found before the lead was sized.
     - ``im3`` and ``trim`` benches, as above

Review of the linearity and passband repairs
--------------------------------------------

The landed design was read and CI was run once on a clean clone (42 min 18 s, 234 processor-minutes, psrr open on one sample). Noise, trim, the CMFB loops and the two-tone test were also run at combinations of the ranges that no corner held, which added the fifth locked corner slow_smallcap (ss, 3.0 V, 85 C, wcs rppd, bcs MIM). Every figure in the last column is from the clean-clone run of ``.ci/run`` at commit f459475, with the extracted integrator1 in node 1 and schematics elsewhere, unless the entry names another command.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Noise rose to 290.4 uVrms at slow with the fourth tail unit, and gave 318.9 uVrms at slow_smallcap against 300. The PMOS loads gave about a third of the output noise power and the tails about a fifth.
     - fails the noise row inside the ranges
     - Each OTA load and tail sits on rppd units of its own (about 0.12 V), and every reference device carries the same resistance per finger, so the loads and tails give less noise current at the same bias. The contributions before and after are listed in the design notes (Noise at the hot corner with the smallest capacitors).
     - ``noise`` bench at five corners: 237.8 uVrms at typical, 234.2 uVrms at slow, 239.4 uVrms at fast, 198.2 uVrms at slow_cold, 267.6 uVrms at slow_smallcap (318.9 before, at slow_smallcap)
   * - G2
     - Power followed the code: 18.82 mW at typical (code 15) and 20.10 mW at code 17, so a tuned code two above the tester's would fail the power row.
     - blocks the power row once tuning is in
     - The bias core's replica branches and the VCM replica run at half a unit of current at the OTA's current density. The power bench prints the trimmed code and the two codes above it, and a project row holds the second at 20 mW.
     - ``power`` bench at typical: 18.62 mW at code 15, 19.33 and 19.89 mW one and two codes above
   * - G3
     - In power-down as planned the start-up device's gate floats and feeds the core.
     - blocks the planned power-down rows
     - None yet: power-down is not built. The fix (pcas and vbn to vss, pg to vdda, code held through power-down) belongs to the power-down mode.
     - not covered yet
   * - G4
     - psrr sample 7 never found its first operating point and sample 3 took 8 min 41 s in the transient fallback, because the first hint left out the extracted integrator1's unnamed load drains.
     - blocks the psrr row and much of CI's time
     - The first hint gives every unnamed load drain of the extracted level the block deck's load drain voltage, the global 10 GOhm shunt is gone, decks that ramp their supplies from 0 V carry no nodeset at VCM, and integrator1's own bench starts Newton from a supply ramp's final state in place of a transient operating point. Before the OTA's source resistors, the worst sample (7, 36.58 dB) was traced to the mismatch of the OTAs' PMOS load pairs at nodes 1 and 2 (design notes, Devices that set the worst sample), where a symmetric integrator1 would have added about 0.7 dB and more CMFB rejection about 1 dB. The source resistors raised every sample, and the new worst sample was not traced.
     - ``psrr`` bench, 10 samples: 40.52 to 56.71 dB, worst typical sample 4, every sample by Newton. No run of a sign-off row fell back to source stepping or a transient operating point (its logs read for both). Gmin stepping shows only in block decks that hold no whole filter: block_hint.log, the cmfb_op deck (run.log).
   * - G5
     - C5 counts exactly the 1 pF next stage, so a lighter load lowers the cutoff and moves CMFB5's crossover.
     - cutoff and stability in ordinary use
     - The datasheet states 0.8 to 1.2 pF per side, and the fixture takes the load as a parameter.
     - ``make record-load`` (doc/load_range.md), run once at commit e073e9f, before the OTA's source resistors: every row met at both ends at all five corners, trim span 30.21 % at worst (1.2 pF, slow and slow_smallcap), CMFB5 at least 66.8 degrees. Not run again on the final circuit.
   * - G6
     - With vdda up and vddl absent, every level shifter latch took any state; at typical every select came up on and every trim bit at 1.
     - power-up out of order
     - A hold path in each level shifter (a long PMOS from vdda gated by vddl, cleared by the input) pulls the latch low while the input is low or vddl is absent, and a 20 fF MIM keeps the latch low while vdda ramps.
     - ``vddl_late`` bench at four corners: select enable at most 0.110 V during the ramp, rest drive at most 0.144 V, settling at most 1.24 us after vddl arrives
   * - G7
     - CI took 42 min 18 s and 234 processor-minutes, and would take more with the fifth corner.
     - blocks the 30-minute CI
     - HD3 and IM3 share one bench and one search, the distortion transients stop at 2 us, the CMFB loop sweeps take 20 points a decade, the system transient a 5 ns largest step, and the trim search three or four points. Only the noise row runs at slow_smallcap.
     - ``.ci/run``: 41 minutes 04 s and 252.6 processor-minutes (rows 30.4 minutes, faults 7.5 minutes), still over the budget and listed in signoff/pending
   * - G8
     - The README's and the datasheet's results were those of commit 7933a7f.
     - documents
     - Both now give the figures of the clean-clone run at commit f459475.
     - README and datasheet
   * - G9
     - At slow_bcs (ss, 3.0 V, 85 C, bcs) code 31 runs out of headroom, and the trim span fails its 30 % limit.
     - fails the trim span inside the ranges
     - None yet.
     - signoff/pending
