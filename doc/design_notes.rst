Design notes
============

Each entry is a design failure met while the first cut was built, with its cause and the fix. Every figure is from schematic simulation at the corner named. Figures of a single block (OTA, CMFB, bias, DAC, level shifter, gate) come from block testbenches that were run while the cells were designed and are not part of the project, with ideal bias where the entry says a stand-in. Figures of the whole filter come from the project's own benches run with ``signoff sim`` at the corner named.

Unit OTA and CMFB
-----------------

Gm low at the middle code
   With 24 um input devices at 110 uA, the unit OTA gave 341 uS at code 16 (typical, OTA testbench with a stand-in core) against 400 uS, because the kit's input device reaches only 0.70 mS at that current. The bias core was then widened to 16 um and 64 um (below), and the input devices to 48 um, three units of the core device, so that the input gm tracks 1/Rb at equal current density. The unit Gm at code 15 is now 422 uS at typical (bias testbench, x from the measured gm1·Rb).

Input devices in triode
   With vbnc at 1.7 V the input devices sat at 0.16 V Vds. vbnc is now made by a replica in the bias cell at about VCM + 0.6 V.

PMOS loads in triode at slow, code 31
   40 um loads had 0.54 V Vdsat against 0.28 V Vsd at ss, 3.0 V, 85 C and code 31. The loads are now 48 um, and vbpc tracks the OTA current.

CMFB reference error
   A plain PMOS diode in the CMFB sat at about 1 V Vsd against 0.45 V for the OTA loads, a 7 % current error and more than 20 mV of common-mode error. The first cut gave the diode a cascode self-biased through an rppd level shift, which was later replaced (see Changes after the first cut).

CMFB phase margin
   With undegenerated sense pairs the loop crossed over near 39 MHz with 47 degrees (three OTAs, 1 pF grounded). A 10 kOhm split degeneration in each pair gives at least 61 degrees with parasitics alone, over the four corners.

Bias, trim DAC and VCM
----------------------

Core current too high
   With the core devices at 8 um and 32 um the core ran at 74 uA at the middle code, 220 uA per OTA side. The current goes as 1/beta at fixed gm, so the devices were widened to 16 um and 64 um, which gives 50 uA at code 15 (typical).

Trim step at the bit-4 carry
   With the copy string's switches scaled 2.5 times, the step from code 15 to 16 grew from 1.6 % to 3.8 %, because switch resistance shifts the lower half's ratio while bit 4's ratio is fixed. The copy switches were made five times weaker (10 um) and the copy's fixed part re-centred.

Start-up
   Three PMOS diodes from the mirror gate did not start the core at slow_cold, and two leaked 70 to 140 nA at fast. One NMOS from the mirror gate to the core, gated by a node that floats high while the core is off, starts it at every corner and leaks under 0.3 nA.

Stopband limited by the trim DAC
   The whole filter gave only 28.9 dB at 60 MHz at code 16 (typical, trim sweep), and the response rose again to -24 dB near 100 MHz. With a plain rppd in place of the DAC the same filter gave 48 dB at 66 MHz, so the DAC was the cause. Its 50 um switches sat at one end of Rdeg, where the differential swing is largest, and their capacitance bypassed the degeneration above about 50 MHz. Half of each string's fixed units were moved to the other end, so the switches sit near the middle, and the filter now gives about 43 dB at 60 MHz (typical, code 16).

Test path and register
----------------------

Level shifter contention
   The first latch pull-ups (0.5 um by 1 um) did not let the latch flip at mos_sf, -20 C, 3.6 V with vddl at 1.08 V. Pull-ups of 0.3 um by 2 um flip down to 0.80 V of vddl at slow_cold.

Break-before-make in the shifter
   The first output stage took out from the slowly rising latch node, so the gate turned off more slowly than it turned on. Both outputs now come from the pulled-down node.

Transmission gate resistance
   A 3 um and 6 um gate measured 1.77 kOhm at 1.8 V at slow because of body effect. 16 um and 20 um give 461 Ohm there.

Register in d_cosim
   With a control section that calls run, ngspice ran the transient twice and Icarus refused the second run. The system testbench calls tran once from its control section and has no .tran line.

Whole filter
------------

Common-mode oscillation
   With every node capacitance built as floating MIMs, the five CMFB loops saw only about 0.3 pF of grounded parasitics each. In the start-up testbench (typical, code 13) every node common mode oscillated between about 0.8 and 3.0 V near 9 MHz and never settled, and the loop-gain probes of nodes 2 to 4 read a negative gain at 10 kHz. The loops are coupled through the OTAs, whose output common mode moves with their input common mode, and nodes 2 to 4 have no OTA that reads its own node. A grounded share of each node capacitance (1, 2, 2 and 3 pF per side at nodes 1 to 4, with the floating pairs reduced to keep the capacitance per side) now sets each loop's dominant pole. Node 5 keeps its floating pair, because the 1 pF next stage is grounded already.

Operating point
   Newton, gmin stepping and source stepping all failed on the whole filter (typical, code 16), and the transient operating point took minutes. With the vcm pin held at the level that the bias cells give alone, dynamic gmin stepping converges in about 10 s. Those node voltages, with the trim path set from the code, then start the free circuit, which converges at once. The whole filter now starts from the node voltages of the bias cells, one OTA and one CMFB solved alone with the node held at VCM, copied to every OTA and node, which converges at once without any anchor. Each code of the trim sweep starts from its neighbour's solution. Where a trim bit changes, the two nets of each pair in its path swap their values, because a hint that set them from the code alone sent a circuit with a trim bit wired inverted into minutes of gmin stepping.

Test bus with no DC path
   The open test bus is held only by the leakage of the off gates, and Newton could not find its level. The testbench surroundings give each bus wire 1 GOhm of probe-pad leakage.

Changes after the first cut
---------------------------

These entries come from the work that closed the review of the first cut. Figures are from the schematic unless an entry names the extracted integrator1, and each names the command that gave it.

CMFB level shift in triode at high current
   The rppd level shift of the CMFB's reference diode carried the reference pair's current, which follows the code, and dropped 1.15 V at slow, code 31. The cascode gates of the CMFB now take vbpc, as the OTA cascodes do, so the reference branch is a 2/3 copy of the OTA load stack at every code. The smallest Vds - Vdsat of any CMFB device is now 0.086 V at slow (``signoff sim signoff/ladder.toml cmfb_op --corner slow``), always in the diode copy at code 0, where it is set by vbpc.

Nodes 24 mV low after the level shift was removed
   With 8 um input devices the CMFB pairs ran at twice the OTA's input current density, so their tails sat at a lower Vds and the copy of the OTA current came out short (slow, code 31, ``benches/blocks/cmfb_op.sp``). The pairs were widened to 16 um, the OTA's density, and every node now settles within 1.7 mV of VCM at every corner.

Margin of nodes 1 and 5 at fast
   With the new CMFB the loops of nodes 1 and 5 had about 52 degrees at fast, codes 0 and trimmed. Only the grounded share of a node's capacitance sets its loop's dominant pole, so C1 and C5 are now wholly grounded at the same capacitance per side, which gives 59.1 degrees at fast (``signoff sim signoff/ladder.toml cmfb --corner fast``).

Step criterion refused a well-damped loop
   A first stability check on the common-mode steps limited the overshoot to 25 % and refused nodes 1 and 5 at 52 degrees. A current step sees the loop's zero, so a 55-degree loop overshoots by about 23 % while it is well damped. The check now judges the swing back after the peak (damping ratio at least 0.4) and the ripple at the end of each node's window.

Common-mode limit cycle in start-up
   With the mirrored DAC and with C2 to C4 partly floating, the start-up bench never settled at typical, fast and the three crossings: the node common modes swung by about 0.5 V near 3.6 MHz, adjacent nodes in opposite phase, which is the mode that couples the loops through the neighbours' OTA tails (``signoff sim benches/records.toml startup --corner fast_wcs``, 4.0 us without settling). The small-signal steps of the cmfb bench had settled at the locked corners before the DAC changed. C2 to C4 are now wholly grounded at the same capacitance per side, as C1 and C5 are, and the same start-up settles in 1.08 us at fast_wcs.

Margin of nodes 1 and 5 at code 31
   With every node capacitance grounded and the mirrored DAC, the loops of nodes 1 and 5 have 53.6 degrees at fast and 53.9 degrees at typical at code 31, against 55 (``signoff sim signoff/ladder.toml cmfb --corner fast``). At the trimmed code they have 60.9 and 60.3 degrees at fast. Before the DAC and C2 to C4 changed they had 67 degrees at code 31. This is the third recorded attempt on the row, which stays open with its best figure.

Supply ripple turned differential by the DAC
   The first DAC put its switches at different distances from its two ends, and their gates move with vdda through the level shifters, so PSRR was 32.8 dB even with matched devices. The DAC is now two mirrored halves from a and from b to a middle node, and matched devices give 203.6 dB (``signoff sim signoff/ladder.toml psrr --corner typical --samples 0``).

Supply ripple on the tail bias
   With the mirrored DAC, the 10 samples still gave 31.8 to 45.6 dB of PSRR at typical against 35. In the worst sample's supply run, 1 V of ripple on vdda at 10 MHz moved vbn by 0.25 V, vbnc by 0.81 V and vbpc by 1.47 V, because no bias line was decoupled, and the tails turned the vbn ripple into common-mode current that mismatch made differential. Capacitors added to that sample's deck for diagnosis showed vbn to be the path: 10 pF from vbn to vss gave 39.3 dB, 10 pF from vbpc to vdda 33.1 dB, and 20 and 40 pF on vbn 43.0 and 46.7 dB. The bias cell now holds vbn with 20 pF of MIM to vss, and the 10 samples give 45.0 to 67.0 dB (``signoff sim signoff/ladder.toml psrr --corner typical``). The added device changes every sample's mismatch draw, so the samples are not the same ones as before. This was the third attempt on the row.

CMFB loops coupled through vbn
   The same capacitor closed the CMFB margin, which three attempts on the loops themselves had left at 53.6 degrees (nodes 1 and 5, code 31, fast). Every tail gate of the ladder hangs on vbn, whose only hold was the 1/gm of one diode unit, so a common-mode swing at one node moved the tail currents of all thirteen OTAs and coupled the five loops. With vbn held by 20 pF, the worst loop has 67.1 degrees at fast, 68.2 at typical, 69.0 at slow and 69.9 at slow_cold, and at code 31 nodes 1 and 5 have 69.0 to 73.5 degrees (``signoff sim signoff/ladder.toml cmfb``, one corner at a time). The start-up at slow_cold takes 1.58 us against 1.14 us before, because the core charges the capacitor (``signoff sim signoff/ladder.toml startup --corner slow_cold``).

Idle copy string loading Rdeg
   With bit 4's switch at the middle of the mirrored DAC, the idle copy string hung from a and b as an RC line, and the OTA's Gm rose 6.7 % by 25 MHz (OTA testbench, typical). Moving that switch to the DAC's ends hangs the idle copy from the middle node, and Gm stays flat to 100 MHz.

Cutoff falling from code 15 to 16
   A 50 um bit-4 switch at the DAC's ends added capacitance at the OTA's sources while it conducted, and the phase lead it gave to Gm lowered the cutoff by about 2.6 %, so code 16 fell below code 15 (20.31 and then 19.93 MHz, typical). A 20 um switch with the copy's fixed part re-centred removed the fall.

Trim bench too slow with every rppd unit
   With each of the 160 rppd units of a DAC as its own instance, a code took about 45 s and the trim bench ran out of its 20 minutes. Each group of parallel units is one rppd with m set to the group's count, which gives the same cutoff in 11 s. Such a group shares one mismatch draw, so DAC mismatch figures err on the pessimistic side. The layout draws every unit.

Each trim point solved twice
   Every point of the trim sweep and of the search ran an operating point to keep its node voltages, and then the .ac analysis solved the same point again, so about 6 s of each 15 s point went to a second solution (typical). Node voltages from code 16 start every other code at every corner in the same 14 Newton iterations, so only codes eight or more from a kept one now write theirs, and the others run the .ac alone. The trim bench at fast fell from 528 s to 371 s with the same figures (``signoff sim signoff/ladder.toml trim --corner fast``).

Operating point of the extracted integrator1
   The integrator1 bench found its operating point by dynamic gmin stepping, about 500 s per corner on the extracted cell, whose 1,700 devices come from one per gate finger. A 1 us transient to the operating point gives the same gain and pole, to 0.03 %, in 33 s (typical). The level shifters' inputs are driven throughout that transient, so their latches settle to the code.

Dummies that LVS would not drop
   Dummy fingers that shared diffusion with an active device had source and drain on a signal net and the gate on the body, which LVS does not drop. Every dummy is now its own device with all terminals on vss or vdda.

Supply ring through the CMFB
   The ring's right side was placed from the bus ends and cut through the CMFB's metal4 risers, shorting outp, outn and vcm to vss. The ring is now placed from the cell's bounding box, and the script stops when two nets' drops would touch.

Outputs beside supply-borne wires in integrator1
   With vbn held, the schematic gave 45.0 dB of PSRR or more, but two samples with the extracted integrator1 gave 34.9 and 34.0 dB (``signoff sim benches/records.toml psrr_extracted --corner typical --samples 3``). The extracted netlist gave outn 96 fF to vcmfb against 0.1 fF for outp, and outp 13.5 fF to vdda against 2.1 fF for outn. In each OTA the outn spine ran the cell's height beside the vcmfb spine, and the outp track lay beside the vdda track in the load channel. Both nets move with vdda, so the coupling turned supply ripple into a differential signal. The port spines, the load channels and integrator1's buses are now in mirror order, which leaves no coupling to vcmfb, vdda or vbpc above 5 fF that differs between the two sides. The channel below the PMOS cascodes still puts vbpc beside outn alone, because the vbpc drops must reach its gates past the outn track.

Extracted integrator1 too slow for every bench
   With the extracted integrator1 in the whole filter, one point of the trim search took about 2.5 minutes at typical (56 s for the operating point, 92 s for the 121-point .ac) against about 10 s on the schematic. Thirty-two codes per corner in the trim bench, and the search in every other bench, would not fit CI. For a time the supply run with the extracted integrator1 was a record outside CI, and the filter benches in CI ran the schematic of integrator1.
   Magic writes one MOSFET per gate finger (1,738 in integrator1) and one rppd per unit (554), and it gives 554 floating pieces of metal each a 1e15 ohm resistor to ground. ``scripts/reduce_extracted.tcl`` now merges the fingers that share all four nets and size into one device with ng set (144 devices), the parallel resistor units into one instance with m (183), and takes each floating net out by the star-mesh transform, which is exact for a net with nothing but capacitors on it. Measured on one deck, the first point of the trim search at typical, code 16 (the psrr bench's ``sweep16.sp``, run alone with ``ngspice -b``): Magic's netlist with merged devices took 84.5 s, the reduced one 40.3 s and the schematic 42.8 s. The first two gave the same cutoff, 20.107 MHz, against 20.102 MHz on the schematic. Taking out the floating metal alone halved the time, so the badly scaled 1e15 ohm resistors, not the 7,923 capacitors, cost the time. Every full-filter bench now simulates the reduced extraction, which ``make`` builds from the GDS.

Source node beside vdda in the OTA
   With the reduced extraction in the supply bench, the first five of ten samples gave 36.1 to 41.0 dB (typical), against 45.0 dB or more on the schematic. In the extracted netlist each OTA's source_p had 27.9 fF to vdda and source_n 0.14 fF: the OTA's inner spines followed its port spines, so source_p ran the height of the OTA and its DAC beside the vdda spine, and supply ripple reached one side of the degeneration only. The inner spines (source, drain and load nets) now sit inside the ports' mirror about vcmfb, and no capacitance of a source node to a supply-borne net differs between the sides by more than 0.3 fF. The nominal supply rejection went from 39.3 dB (code 16) to 45.8 dB (code 15, ``signoff sim signoff/ladder.toml psrr --corner typical --samples 0``). DRC and LVS pass (``signoff run signoff/integrator1.toml``). What remains: outp sees 7.5 fF of vbpc and outn 13.9 fF, and vbpc follows vdda. After the finger counts were set as drawn, matched devices give 45.8 dB (same command, commit e1a1645), against 203.6 dB on the schematic.

Operating points slowed by their own hints
   With the extracted integrator1 in every bench, the whole ladder spec took 31.5 minutes (``signoff run signoff/ladder.toml --only spec``), and one trim sweep at slow_cold 10.7 minutes. ngspice's own counters (``rusage all``) showed 14 Newton iterations for an operating point from a hint but 0.52 s of device loading in each, against 9 ms in an iteration with no nodesets: while nodesets hold, each of the hint's 2,163 nodesets costs time at every iteration. 851 of them were resistor thermal nodes, always 0 V, and 781 nets inside the trim DAC strings. Hints now leave both out: the same point took 5.6 s in place of 10.2 s in 13 iterations, and without the OTA's inner nodes as well it fell back to the transient operating point, so those stay. The trim sweep at slow_cold took 2.8 minutes with the same figures to the last digit (``signoff sim signoff/ladder.toml trim --corner slow_cold``, code 25, 20.226 MHz, span 31.896 %, largest step 2.6425 %).

CMFB probe found no load in the extracted integrator1
   The CMFB bench stopped at every corner with "no OTA load gated by vcmfb in integrator1". The probe for an extracted level took a PMOS gated by vcmfb as an OTA load only if its drain was named inside an OTA, but the extraction leaves the load drains unnamed (net_135_21_325_82), because the match cannot tell the two sides of a load pair apart. A PMOS from vdda gated by vcmfb with an unnamed drain now counts as a load, and the CMFB's own diode, whose drain is named, still moves to the drive side.

Node 1 common mode 18 mV off with the extracted integrator1
   Once the CMFB bench ran with the extracted integrator1, node 1 sat 17.9 mV above VCM at typical, code 15, and 24.1 mV at code 31, against about 1 mV at nodes 2 to 5 (``signoff sim signoff/ladder.toml cmfb --corner typical``). In CMFB1 the sense pair carried 45.9 uA and the reference pair 43.9 uA. The layout draws each CMFB tail as two 5 um fingers where the schematic had one 10 um finger, and at the same vbn the narrower fingers carried 44.9 uA against 43.9 uA; the reference branch is held by vcmfb, which the OTAs set, so the extra tail current went to the sense side. LVS passes such a device, because the widths add up. The OTAs too were drawn with other finger counts than their schematic (inputs 8 fingers against 6, tails 4 against 3, loads 8 against 6). Every schematic now has the finger counts of the layout, and each CMFB tail is 9.78 um as two 4.89 um fingers, drawn so. At typical every node is now within 2.6 mV of VCM at codes 0, 15 and 31, node 1 within 0.02 mV of the others, and the worst loop keeps 68.0 degrees (same command). The inputs and tails no longer repeat the bias core's unit finger for finger; they keep its width.

CI over its 30 minutes
   The whole ``.ci/run`` took 41 min 56 s on a clean clone at commit 8c4dd4b, with the schematic of integrator1 in every bench. With the reduced extraction in every bench, the hints trimmed as above, the trim sweep run as two halves side by side, the CMFB bench's three codes side by side, the longest benches listed first and both configurations signed off at once, it took 24 min 17 s at commit d7435d6: the ladder's rows 18.1 minutes and its three faults 4.4 minutes. A second clean-clone run at commit 7933a7f took 20 min 20 s (rows 14.7 minutes, faults 4.1 minutes) with the same figures.

Register never reset at power-up
   With rst_n held high and the register's shadow selecting node 3 from the start, the filter still starts up in 0.94 us, but node 3 on the 2 pF test bus moves the cutoff from 20.09 to 16.79 MHz, -16.4 % (typical, code 13, first-cut DAC, ``signoff sim benches/records.toml reset_high --corner typical``). rst_n must be held low until both supplies are valid.

Model cutoff 2.2 % low
   The first model, with Gm and go from the OTA block deck and each node's capacitance from its admittance, gave 19.663 MHz against 20.102 MHz on the transistors (typical, code 16). The unit OTA lags 0.62 degrees at 20 MHz (85.6 ps), which raises the filter's cutoff, and the admittances of nodes 1 and 5 counted their terminating OTA's lag as negative capacitance. The model now takes the OTA's excess phase as a delay in Gm, and the terminating OTA's imaginary part is taken out of C1 and C5, which gives 0.10 % (``signoff sim signoff/ladder.toml model --corner typical``).

Block values split by ngspice notes
   A model record at -5 C lost one node's admittance, because a gmin-stepping note on standard error split a line that was echoed between two analyses. Every block value is now echoed after the last analysis, and a test on known resistors and capacitors checks that all sixteen values come back.

Bench library split by concern
   The bench library is now seven files that ``scripts/ladder.tcl`` sources after it sets up the ``ladder`` namespace: ``spice_run.tcl`` (running ngspice and reading its logs), ``deck.tcl`` (decks and operating-point hints), ``trim_search.tcl`` (trim sweep and search), ``measure.tcl`` (Fourier, HD3, settling, windows and step responses), ``loop_probe.tcl`` (CMFB loop probes), ``stimulus.tcl`` (register waveforms, PWL sources and current steps) and ``model_params.tcl`` (model parameters and records). Every proc kept its name, arguments, body and comments, and all 71 compare equal before and after the move.
   The ten ladder benches (system, trim, hd3, model, psrr, cmfb, startup, noise, power and cmfb_op) were run at commit 52bcae6 and again after the split and ``make all``, each with ``signoff sim signoff/ladder.toml BENCH --corner typical`` and the reduced extraction of integrator1 in node 1, as in CI. The psrr run after the split added ``-j 2``, which only limits how many of its 10 samples run at once. Every figure is the same to the last digit. This holds for the values and tables that signoff writes, for every figure printed in the run logs, and for every deck, hint and data file of the runs. For example, the trim bench gives code 15, 19.9535 MHz, a span of 31.7201 % and a largest step of 2.70222 %, and the psrr bench 39.794 to 49.196 dB over the samples. The unit tests give 283 passed before and after.

Repairs after the review of the drawn core
------------------------------------------

These entries come from the work on the review of the drawn core. Figures are taken with the extracted integrator1 in node 1 and schematics elsewhere, unless an entry says otherwise, and each names the command that gave it.

Start-up judged against its own end
   The start-up bench took vbn within 1 % of its own last sample and each node's common mode within 10 mV of its own last sample. A start that parks quietly in a wrong state (core low, a node off VCM) passes such a test, and 1 % of a gate voltage is about 10 % of the current. The bench now runs a steady transient of the same deck beside the ramp, with the supplies already up and the operating point of the code solved, and takes the core current (the drain current of the core diode) over its last 0.5 us as the value the start must reach. The core current must come within 1 % of it, every node's common mode within 10 mV of v(vcm), and neither may move by more than 0.1 % over the last 0.5 us, or the bench fails. Measurement tests show a core parked at 60 % of its steady value, a node parked 30 mV off VCM and a core still creeping failing. At typical, code 15, the core settles at 1.421 us against 45.38 uA and the slowest node at 1.441 us, against 1.436 us by the old criterion (``signoff sim signoff/ladder.toml startup --corner typical``).

Passband peaking
----------------

These entries come from the work on the passband's shape after the review of the drawn core. Figures are with the extracted integrator1 unless an entry names the schematic. The linear ladder named below is the ladder's node equations with the model bench's block values (unit Gm, its delay, go and each node's capacitance) solved at each frequency.

Passband peaking from the OTAs' excess phase
   The trimmed response peaked 0.232 dB at typical (code 15) and 0.286 dB at fast (code 5) near 14 MHz, and gave 50.98 and 51.66 dB at 60 MHz, 3.1 and 4.0 dB more than a Butterworth response of the same cutoff (``signoff sim signoff/ladder.toml trim --corner typical``, then ``--corner fast``). The unit OTA's Gm lags as a pure delay, flat from 5 to 100 MHz, of 148 ps at typical (code 15), 159 ps at fast (code 5) and 90.5 ps at slow (code 27) (``signoff sim signoff/ladder.toml model`` at each corner), against the 85.6 ps of the first model. The linear ladder at typical reproduces the gain of every node on the transistors within 0.04 dB at 14 MHz and 0.05 dB at 60 MHz, and in it the delay alone gives 0.21 dB of peaking with node 1 at its schematic capacitance (85 ps would give 0.10 dB). The node voltages came from the trim sweep's deck at code 15, run again with 200 points a decade.

Where the OTA's delay comes from
   On the OTA testbench (outputs held at VCM, typical) the delay is 173, 152 and 148 ps at codes 0, 8 and 15, and 84, 87, 75 and 83 ps at codes 16, 17, 24 and 31. With the trim DAC replaced by a plain resistor of the same Gm, a diagnostic only, it is 157 ps at code 15's Gm and 156 ps at code 17's. The DAC's capacitance therefore gives 9 ps of lead while bit 4 is low and about 69 ps once bit 4 joins the copy string in parallel. The NMOS cascode's pole (about 30 fF at its source against 1.35 mS) accounts for about 22 ps by hand. The rest comes from the input device, whose 114 fF of Cgs at 1.06 mS (L = 1 um) loads its own degeneration. The peaking is therefore worst where the trimmed code lies in the lower half, at fast (code 5) and at typical (code 15).

Node 1 larger when drawn
   The model bench gives node 1 2.54 pF per side with the extracted integrator1 and 1.99 pF with its schematic (typical, code 15, the bench's block deck run with the schematic cells). The extracted outp carries 443 fF of wiring, 81 fF of it to outn, which counts twice, 32 fF to inp and 28 fF to fbn. In the linear ladder this error gives 2.35 dB of the 3.3 dB of extra attenuation at 60 MHz and adds 0.06 dB to the peaking. The two couplings to the neighbouring nets show node by node: above 40 MHz nodes 3 to 5 lag by 142 to 146 ps, node 2 by 191 ps and node 1 leads by 45 ps, because the coupling to fbn turns part of node 2's drive of node 1 into a lead and of node 1's drive of node 2 into a lag, which cancel around the loop of nodes 1 and 2. The loads that the plan does not count elsewhere keep nodes 2 to 5 within 3.4 % of the plan and take 0.02 dB off the peaking, output conductance takes 0.007 dB, and the 200 Ohm source with the 185 fF input capacitance puts a pole at 4.3 GHz. The drawn C1 must be sized against its own wiring: ten unit MIMs of 8.6 um in place of 10.5 um per side (1.12 pF in place of 1.67 pF) bring the extracted node 1 back to about 1.99 pF. The schematic has no wiring to size this against, so it is left to the next drawing of integrator1.

Phase lead in nodes 2 to 4
   A kit rppd in series with each grounded MIM of C2, C3 and C4 (29, 23 and 14 Ohm per side, R C of 130 ps at typical) makes each node lead its capacitor. Node 1 is inside the drawn integrator1, and only a third of node 5's capacitance is its MIM, so nodes 2 to 4 carry the whole lead. A first sizing for 170 ps (38, 30 and 18 Ohm) left no peaking, but the trim span fell from 31.72 to 30.67 % at typical and reached 30.47 % at slow (``signoff sim signoff/ladder.toml trim --corner slow``), because a fixed lead lowers the cutoff in proportion to frequency, more at code 31 than at code 0, and wcs passives make it 21 % longer. At 130 ps the peaking is 0 dB at typical (code 17), 0.072 dB at fast (code 6) and 0 dB at slow (code 28), with spans of 30.91, 30.95 and 30.70 % (same command at each corner). The lead moves every trimmed code up by one or two codes, because the OTAs' delay had raised the cutoff by about 3 %. The model bench measures the leads as 129 to 134 ps at typical and 108 to 113 ps at fast.

Lead that follows the code
   A capacitor across each OTA's degeneration gives a lead in proportion to Rdeg, which follows the OTA's delay from code to code and leaves the span alone. On the OTA testbench (typical), 90 fF left 3.9 ps of delay at code 15, 30 ps of lead at code 0 and 16 ps of lead at code 31. It would change every OTA, integrator1's drawn ones included, so it was measured on that testbench only.

Peaking figure
   The trim bench reads the peaking from the trimmed code's sweep, whose 40 points a decade gave 0.232 dB where 200 points gave 0.235 dB (typical, code 15), so the sweep keeps its points and the bench its time.

Model with node leads
   The lead resistors show in the model bench as a real part of each node's admittance, which the model left out. Each node's conductance beyond its OTAs' output conductance (and, at nodes 1 and 5, the terminating Gm) is now taken as a lead, G over omega squared C, and the model makes each node lead its capacitor by that much. The model's cutoff is within 0.54, 0.50, 0.50 and 0.54 % of the transistors' at typical, fast, slow and slow_cold (``signoff sim signoff/ladder.toml model`` at each corner). The couplings of node 1 to inp and fbn are not in the model, which reads 0.036 dB more peaking than the transistors at typical, code 15.

Schematic runs started from flat names
   ``signoff sim signoff/ladder.toml model --corner typical --schematic`` spent more than 13 minutes on its first sweep point before it was stopped. With ``--schematic`` the sign-off netlist still holds a level named integrator1, so the first hint took it as extracted and named its nets flat (``xdut.xnode1.xin_outn_load``). ngspice dropped 25 nodesets on missing nodes, and dynamic gmin, true gmin and source stepping all failed before a transient operating point. The figures on the schematic above come from the model bench's block deck, run with the schematic cells alone, which needs no hint. The hints and the loop probes now take a level as flat only where the netlist holds it without OTA instances, and a schematic level that the netlist holds is probed in a copy of the netlist, with measurement tests on a netlist of each kind. ``signoff sim signoff/ladder.toml trim --corner typical --schematic`` then finished in about two minutes, at code 16 (19.99 MHz), one code above the extracted run because the schematic's node 1 lacks its wiring.

Unit fingers and band-edge linearity
------------------------------------

These entries come from the work on the common-mode error of the drawn finger counts and on intermodulation at the band edge. Every full-filter figure was taken with the drawn integrator1 extracted in node 1 (the reduced extraction, as in CI) and the schematics of the other levels, and the block decks (``cmfb_op``, ``ladder_op``, ``ladder_swing``) run on the schematic.

Tails and loads off their reference's finger
   Once the schematics took the drawn finger counts, the largest node common-mode error grew from about 1 mV to 15.6 mV at slow (``signoff sim signoff/ladder.toml cmfb --corner slow``). The OTA tails were 30 um in four 7.5 um fingers and the CMFB tails two 4.89 um fingers, against the vbn diode's single 10 um finger, and the OTA loads were 6 um fingers against the CMFB diode's 8 um. A narrower finger carries more current per width at the same gate voltage, so the tails and the loads copied their references with different errors. Every mirror now repeats its reference's finger width and length, so each ratio is a finger count: the vbn diode is two 5 um fingers, each OTA tail eight of them, each CMFB tail two and the VCM replica's tail two; each OTA load is eight of the CMFB diode's 8 um fingers and its cascode eight 8 um fingers against the CMFB cascode's four; the beta multiplier's K device is four of M1's 16 um fingers. The PMOS copies in the bias cell and vcm_ref already repeated their 10 um fingers.

Band-edge IM3 at the low codes
   The im3 bench gave -47.5 dBc at fast (code 5) and -50.55 dBc at typical (code 15) against the -50 dBc row, the upper product (19 MHz) being the worse (``signoff sim signoff/ladder.toml im3 --corner fast``, and ``--corner typical``). The tail current is lowest at the low codes, where it must carry the signal current that the peaked nodes ask for. Each OTA side now has four vbn units of tail current in place of three (eight fingers against six), which gives -50.55 dBc at fast, code 5 (same command). The fourth unit gave 3 dB, not the 5 dB that the square of the current ratio predicts; the rest was not traced. The typical power is 19.53 mW at code 16 against 15.41 mW before (``signoff sim signoff/ladder.toml power --corner typical``).

Trimmed codes moved down with the current
   In a first cut the input devices were 40 um (eight 5 um fingers) at four units of current. Their gm rose, and the trimmed code at fast fell from 5 to 3, at the edge of the three codes kept from either end (``signoff sim signoff/ladder.toml im3 --corner fast``, 19.87 MHz at code 3). The inputs are now 32 um in eight 4 um fingers, so their gm stays near that of three units in 48 um, and the trim search gives code 5 at fast (20.06 MHz) and code 27 at slow (19.94 MHz) again.

Nodes 12 mV high with denser inputs
   With 40 um inputs at four units, the OTA inputs ran at a higher current density than the CMFB sense pairs (16 um at one unit), so the OTA tails sat at a lower Vds than the CMFB tails and the copy of the OTA current came out short. cmfb_op gave 3.9, 6.5 and 12.1 mV at codes 0, 16 and 31, and every node of the ladder sat 11.0 to 11.5 mV above VCM at code 31 (``signoff sim benches/records.toml ladder_op cmfb_op --corner slow --schematic``). The CMFB sense pairs are now 8 um as two of the OTA input's 4 um fingers, and the VCM replica's input device one 4 um finger at half a unit, the OTA input's density. The same command gives 0.93, 0.93 and 0.25 mV, and every node within 0.25 mV of VCM at code 31. VCM at slow, code 31 rose from 1.778 to 1.918 V with the denser input. The smallest Vds - Vdsat of any OTA device there is now 0.147 V in the PMOS loads, the NMOS cascodes have 0.232 V against 0.106 V before, and every CMFB device keeps at least 0.150 V (ladder_op). cmfb_op's smallest Vds - Vdsat, always the CMFB diode copy at code 0, is 0.090 V at typical, 0.079 V at slow, 0.103 V at fast and 0.066 V at slow_cold (``signoff sim signoff/ladder.toml cmfb_op --corner CORNER``).

Both repairs together
---------------------

These entries come from joining the passband and linearity repairs, with the extracted integrator1 in node 1 and the command that gave each figure.

Power over the row
   With the four tail units and the 130 ps leads together, typical trimmed at code 17 and drew 20.10 mW against the specification's 20 mW (``signoff sim signoff/ladder.toml power --corner typical``). The leads take away the OTAs' excess phase, which had raised the cutoff by about 3 %, so every trimmed code rose by one or two, and the OTA current grows as the square of the Gm it must give. Every node is now 4 % lighter (C2 to C5 in their MIMs, C1 as below), and the trimmed codes are 15 at typical, 4 at fast and 27 at slow, with 18.81 mW at typical (same command, and ``trim`` at each corner). A lighter node needs less Gm, so the OTA's linear range falls with it, by about 0.35 dB of IM3. The im3 bench gives -52.3 dBc at fast (code 4), -55.6 dBc at typical (code 15) and -55.7 dBc at slow_cold (code 24) (``signoff sim signoff/ladder.toml im3`` at each corner).

Leads sized for the narrower inputs
   The four-unit OTA's 32 um inputs carry less gate capacitance than the 48 um ones, and the model bench now gives the unit OTA's delay at typical as 99 ps at code 15 and 37 ps at code 16, against 148 and 87 ps before (``signoff sim signoff/ladder.toml model --corner typical``). Leads of 130 ps then over-compensated above code 16, and with C1 sized as below the span at slow fell to 29.98 % against 30 % (``signoff sim signoff/ladder.toml trim --corner slow``). At 110 ps it gave 30.11 %, and at 90 ps (19.4, 15.5 and 9.4 Ohm per side) 30.23 %, with a peaking of 0.024 dB at fast, 0.010 dB at typical and 0 dB at slow (same command at each corner).

C1 sized against its drawn wiring
   Ten unit MIMs of 8.25 um per side in place of 10.5 um give node 1 1.83 pF per side against the plan's 1.89 pF, where it had 2.54 pF (``signoff sim signoff/ladder.toml model --corner typical``). The MIMs keep the pitch of the 10.5 um units, because at a closer pitch a plate's drop lands on a block's drop. The schematic of integrator1 now holds only the MIMs, so a run with ``--schematic`` has node 1 about 0.87 pF light.

Common-mode ringing at nodes 1 and 5
   With four tail units the OTA loads carry a third more current in a third more gate area, so each CMFB loop has more load gm and a lower pole at vcmfb. Nodes 1 and 5 hold three OTAs each, half again the load gm and gate load of an inner node. At slow, node 5's common-mode step rang at about 31 MHz and swung back 0.35 of its overshoot at code 27, over the bench's 0.25, with 64.6 degrees at crossover (``signoff sim signoff/ladder.toml cmfb --corner slow``). Node 1 swung back 0.28 at fast, 0.31 at typical and 0.22 at slow with its drawn 2.54 pF, and with C1 sized to its plan 0.28, 0.18 and 0.29 at slow (codes 27, 0 and 31) and 0.44 at fast, code 31 (same command at each corner). The terminating OTA of each of these two nodes now takes its loads' gate through ten rppd units of 1 by 40 um in series (103 kOhm at typical, 114 kOhm with wcs passives). With the loads' gate capacitance and, in integrator1, 0.14 pF of drawn wiring, this is a low-pass near 2.5 MHz, so at the loop's crossover only two thirds of the node's load gm and gate load are in the loop. The units are drawn above CMFB1 and reach the terminating OTA on a bus of their own beside vcmfb, and integrator1 keeps zero DRC errors and its LVS match at 134,241 um2 (``signoff run signoff/integrator1.toml``). Nodes 1 and 5 then swing back by less than 0.001 at every corner and code, node 1 with 76.4 degrees or more and node 5 with 67.7 degrees or more, and the smallest margin of any loop is 64.2 degrees (node 2 at fast, code 0). The step overshoots by 30 to 40 % and then settles without a swing back, while the filtered third of the load catches up. The largest node common-mode error is 1.91 mV, at fast (``signoff sim signoff/ladder.toml cmfb`` at each corner). The loop probe of the extracted integrator1 keeps the chain on the load side, so the margin is read with the whole loop broken, as in the hand-written levels.

Operating points of mismatch samples
   In the first clean-clone run with both repairs, psrr sample 9 had not finished its first trim point after 20 minutes and the run failed, and samples 1, 7, 8 and 10 each spent about 12 minutes there (``.ci/run``). Direct Newton from the block hint, gmin stepping and source stepping all fail on those samples, and ngspice falls back to a transient operating point. Shorting the phase-lead resistors, the low-pass chains or both did not change this, and the cause was not traced further. With ``.options rshunt=1e10`` in the filter's surroundings (benches/fixture.inc), which puts 10 GOhm from every node to ground, sample 9's transient operating point finished in about 2.5 minutes (its deck run alone with ngspice). At 1.7 V that is 0.17 nA per node, far below every current the benches measure.

Operating points and supply rejection
-------------------------------------

These entries come from the work on the psrr row once every sample found its operating point by Newton. Figures are at typical, per volt of vdda at 10 MHz, with the extracted integrator1 in node 1 and schematics elsewhere, unless an entry names the schematic.

Worst supply-rejection sample
   ``signoff sim signoff/ladder.toml psrr -j 3 --out build/work/psrr`` at commit 8a1ce6d gave 48.11, 48.13, 47.25, 48.67, 38.86, 46.34, 36.58, 51.79, 40.81 and 44.83 dB for samples 1 to 10. Sample 7 (code 15) has 1.6 dB over the specification's 35 dB, and sample 8 (code 16) is the best. Each was traced in its own deck, copied from the run folder, with ``benches/psrr_nodes.sp``. That deck prints the differential and common-mode ripple at every node, every node's vcmfb and the bias lines, and then injects a unit differential AC current at each node in turn. The five injections give the ladder's transimpedance matrix, from which the differential current that each node's own devices inject is solved. In the table the numbers 7 and 8 name the sample. The injection sources leave sample 7 at 36.5785 dB, the bench's figure to every digit, so they move no mismatch draw. You run it in a copy of a sample's folder (header.spice, cells.spice, and its hint copied to hint.nodeset, with code set), with the start-up file of the signoff run, whose source path finds the project's files. Every run below converged by Newton, without gmin stepping, source stepping or a transient operating point, except the runs with the ideal common-mode gain (below), which fell back to gmin stepping (and once to a transient operating point) and gave the same signal gain to 4e-6.

   ==========  ==============  ===================  ===========  ===============  ===========  ===============
   Node        Common mode, 7  vdda minus vcmfb, 7  Injected, 7  Output share, 7  Injected, 8  Output share, 8
   ==========  ==============  ===================  ===========  ===============  ===========  ===============
   1           0.82 V          0.225 V              1.98 uA      10.1 mV          0.81 uA      4.1 mV
   2           0.22 V          0.130 V              0.65 uA      3.5 mV           0.54 uA      2.8 mV
   3           0.25 V          0.116 V              0.10 uA      0.5 mV           0.48 uA      2.7 mV
   4           0.25 V          0.129 V              0.35 uA      0.9 mV           0.52 uA      1.4 mV
   5 (output)  0.56 V          0.168 V              0.39 uA      1.0 mV           0.61 uA      1.5 mV
   ==========  ==============  ===================  ===========  ===============  ===========  ===============

   The shares are phasors and add to the output ripple, 14.66 mV in sample 7 and 2.56 mV in sample 8. The terminating OTAs of nodes 1 and 5 take vcmfb through their low-pass, whose end moves 0.165 V and 0.079 V against vdda. In sample 7 the supply ripple turns differential mostly at node 1 and then at node 2. In sample 8 every node injects about the same current and the shares largely cancel.

Devices that set the worst sample
   The kit's device subcircuits were copied with every mismatch draw still taken in its order but multiplied by zero where a group is to be matched, so every other device keeps its sample value. The copies with nothing matched give 36.5785 dB again, and the node 3 loads keep their threshold offsets to every digit. Each figure below is sample 7's deck with one group matched at every node unless a node is named, and the ripple removed is the phasor difference from the unchanged sample.

   ========================================  =================  =================
   Matched in sample 7                       PSRR               Ripple removed
   ========================================  =================  =================
   nothing                                   36.58 dB           0 (14.66 mV left)
   every device                              47.82 dB           13.58 mV
   OTA PMOS loads, every node                43.20 dB           11.45 mV
   OTA PMOS loads, node 1                    39.64 dB           7.97 mV
   OTA PMOS loads, node 2                    38.58 dB           3.12 mV
   OTA PMOS loads, node 3, 4 or 5            36.78 to 36.87 dB  0.45 to 0.68 mV
   trim DAC halves (rppd and switches)       37.93 dB           2.23 mV
   OTA tails                                 36.91 dB           1.57 mV
   OTA PMOS cascodes                         36.24 dB           0.61 mV
   OTA NMOS cascodes                         36.84 dB           0.53 mV
   OTA inputs                                36.69 dB           0.45 mV
   CMFB devices                              36.57 dB           0.02 mV
   node MIMs, lead and low-pass rppd         36.62 dB           0.07 mV
   bias cell, VCM reference, level shifters  36.50 dB           0.24 mV
   every device of node 1                    41.55 dB           9.11 mV
   every device of node 2                    38.85 dB           3.93 mV
   ========================================  =================  =================

   The PMOS load pairs set the worst sample. Their gate, vcmfb, moves 0.12 to 0.23 V against vdda at 10 MHz, so the loads carry supply-borne common-mode current, and a gm mismatch between the two loads of a pair turns it into differential current. In node 1 the three pairs share it: the terminating OTA's loads (0.775 and 0.766 mS, 1.1 % apart) remove 3.90 mV, and the other two pairs (0.7 and 0.5 % apart) 2.94 and 2.38 mV (load gm from ``@n.xdut.xnode1.x45.nsg13_hv_pmos[gm]`` and its neighbours). In sample 8 every device matched gives 52.07 dB and the loads matched 55.52 dB. There the mismatch alone leaves 0.99 mV, less than the layout's 2.46 mV, and matching node 2 alone lowers the figure to 45.77 dB, because its share no longer cancels the others.

Layout share and a symmetric integrator1
   With every device matched, the extracted integrator1 leaves 4.05 mV at code 15 (47.82 dB) and 2.46 mV at code 16 (52.07 dB), all injected at node 1. Taken out of sample 7's ripple as a phasor, it leaves the mismatch's 13.58 mV, or 37.2 dB, so a symmetric redraw of integrator1 would raise sample 7 by about 0.7 dB. Sample 8 would rise from 51.8 to about 60 dB. How much a redraw gains depends on the phase between the layout's ripple and each sample's mismatch, and in sample 7 the two are nearly at right angles. The schematic integrator1 in the same deck, padded with 18 MIMs and one rppd on vss so that nodes 2 to 5 keep their draws (checked as above), gives 43.58 dB for sample 7 and 49.13 dB for sample 8. Node 1's own devices then draw other values, so these are other samples of node 1. With node 1's devices matched, the schematic gives 46.65 dB against 41.55 dB extracted. ``signoff sim signoff/ladder.toml psrr -j 3 --schematic --out build/work/psrr_schematic`` at commit 56224ae gives 44.85 to 57.58 dB at codes 16 and 17, worst at sample 7 (44.85 dB). The schematic node 1 takes 21 draws fewer than the extraction, so nodes 2 to 5 draw other values there too.

Common-mode rejection of the CMFB loops
   A stronger CMFB was modelled in sample 7's deck by an ideal gain of 10 and then 100 from each node's common-mode error (through a 160 Hz high-pass, so the operating point is unchanged) in series with the loads' gate. The node common modes then move 0.053 to 0.076 V, close to vcm's own 0.053 V, but the PSRR rises only to 37.53 and 37.59 dB, and with every device matched it falls from 47.82 to 44.75 dB. The loads' gates still move 0.12 V against vdda at nodes 2 to 4, because the loads must carry the common-mode current of the NMOS side, which does not come from the node capacitance. More common-mode rejection in the loops would therefore raise the worst sample by about 1 dB at most. A 10 nF capacitor added for diagnosis from vbn to vss gives 39.41 dB, from vbnc to vss 37.99 dB, from vbpc to vdda 36.85 dB, and all three 41.92 dB (56.03 dB with every device matched). With all three held, the load gates of nodes 2 to 4 move only 0.04 to 0.05 V against vdda, and node 1's still 0.15 V. What drives node 1's load gates with the bias lines held was not traced.

   Not run: the other corners, sample 7's node 1 draws on the schematic integrator1 (the extraction orders its devices differently), a redraw of integrator1, any change to the CMFB or the bias lines, and group-by-group runs of sample 8 beyond the loads, tails, DAC and each node. The decks that match groups of devices were made in the build folder and are not kept.

Operating points by Newton
--------------------------

These entries come from the work that made every full-filter run start by Newton and brought CI back inside its time with the fifth corner. Figures are with the extracted integrator1 in node 1 and schematics elsewhere.

First hint with the unnamed load drains
   The first hint (the block deck's voltages copied to every OTA, CMFB and node) named none of the extracted integrator1's load drains, which Magic leaves unnamed (net_135_21_325_82), because the match cannot tell the two loads of a pair apart. Each such drain is the far end of a PMOS from vdda gated by vcmfb, and the hint now gives it the block deck's load drain voltage. The same rule finds the loads for the CMFB loop probe. With this hint and without ``.options rshunt``, every one of the ten psrr samples at typical found its first operating point by Newton, where seven had fallen back to a transient operating point (8 to 20+ minutes each) and sample 7 had timed out. The ten samples took 4.5 minutes on three cores and gave 36.58 to 51.79 dB (``signoff sim signoff/ladder.toml psrr -j 3``, commit 8a1ce6d). The global 10 GOhm shunt is gone from the filter's surroundings, so no figure rests on it. The trim sweep at slow_cold, where naming the supplies had sent the first point into the fallback, ran all 32 codes by Newton (``signoff sim signoff/ladder.toml trim --corner slow_cold``, code 24, 19.79 MHz, span 30.91 %).

Nodes hinted at VCM with the supplies at 0 V
   The start-up and system decks ramp both supplies from 0 V, yet the filter's surroundings set every ladder node to 1.7 V as a nodeset, which contradicts a first point where every node sits near 0 V. The nodeset now lives with the steady supplies (benches/idle.inc), so only decks that start with the supplies up carry it. At slow_cold, where both benches had fallen back at commit 0aab564, every sweep point, the start-up and steady decks and the system transient found their operating points by Newton: start-up 1.600 us and no failed system check, at code 24 (``signoff sim signoff/ladder.toml startup system --corner slow_cold -j 2``). Only the block hint deck, a bias cell with one OTA and one CMFB, uses dynamic gmin stepping, as it always has.

Node 1 bench on a transient operating point
   integrator1's own bench found its operating point by ``optran``, a transient operating point, and it simulated Magic's whole extraction (1,738 gate fingers and 1e15 Ohm resistors on floating metal), not the reduced one that the filter's benches take. With a nodeset on its two nodes alone, dynamic gmin stepping ran for more than 6 minutes at slow_cold before it was stopped. The bench now runs the reduced extraction, first ramps both supplies from 0 V over 1 us in a 3 us transient, writes the final node voltages and gives them as nodesets to the AC deck, whose operating point Newton then finds directly. At slow_cold this takes 14 s for the ramp and a few seconds for the response, with 0.024 dB of gain and a 30.76 MHz pole at code 16 (``signoff sim signoff/integrator1.toml node1 --corner slow_cold``). The ramp's state is only a hint: the figures come from a true DC solution.

Cheaper benches for CI
   With the fifth corner, every run by Newton and the trim search repeated in each bench at each corner, CI would not fit 30 minutes or 180 processor-minutes. Timed one bench at a time at typical while other work shared the machine (``signoff sim signoff/ladder.toml BENCH --corner typical``), the longest runs were the system transient (10.5 minutes), the two-tone transient (10.5 minutes) and the three CMFB decks (4 minutes each). These changes were made, each checked against the run before it:

   - HD3 and IM3 share one bench, one search and one run folder, and their transients run side by side. In the earlier two-tone run at typical the IM3 figure computed from windows starting at 0.5, 1, 1.5 and 2 us agrees within 0.0004 dB, and HD3 likewise within 0.0003 dB, so both transients now stop at 2 us and are read from 1 us. The merged bench gives -52.30 dBc at fast (code 4), as before (``signoff sim signoff/ladder.toml hd3 --corner fast``).
   - The CMFB loop sweeps take 20 points a decade in place of 40. Every margin of the trimmed code at typical moved by 0.04 degrees or less, and the deck took 144 s in place of about 240 s.
   - The system transient takes a largest step of 5 ns in place of 2 ns. Every gain and phase of the bus checks moved by less than 0.03 dB and 0.03 degrees, and no check changed. The two isolation figures, which read the numerical floor of a bus that is off, rose from -76.5 and -59.4 dB to -67.7 and -51.9 dB, against the check's -20 dB.
   - The trim search starts at code 16, steps by the cutoff's nominal rise per code (1.9 %) and then by the secant of its last two points, and ends with the neighbour across the target. It measures three or four codes where the successive-approximation search measured six or seven, and it chose the same code at fast (code 4, ``signoff sim signoff/ladder.toml noise --corner fast``). Unit tests cover targets across the range, a table twice as steep, both ends, a falling table, a point out of order and an inverted trim bit. Where the points do not rise or the cutoff misses 20 MHz by more than 1.5 %, the bench still sweeps all 32 codes.

Model block deck without a hint
   In the clean-clone run at commit 1d86f8b the model bench's block deck (bias cells, one OTA with its CMFB, and the five levels with every node held at VCM) went through dynamic and true gmin stepping and then a transient operating point at fast, and in the planted node 3 fault at typical and slow (code 25) it spent more than 8 minutes so. The deck had no hint of its own. It now takes the trimmed code's filter hint with the xdut prefix taken off, and node 2's forward OTA and CMFB lend their voltages to the lone OTA and CMFB. At fast its operating points then came by Newton, with a model error of 0.51 % at code 4 (``signoff sim signoff/ladder.toml model --corner fast``).

CI still over its budget
   The clean-clone ``.ci/run`` at commit 1d86f8b took 46 min 37 s and 263.1 processor-minutes, against 30 minutes and 180: the ladder's rows took 28.5 minutes with eight cores oversubscribed (a load average near 16), and the three planted faults 15.3 minutes after them. The cuts above and the search of three or four points were not enough. The largest costs left are the system transient (about 9 minutes a corner), the three CMFB decks (about 2.5 minutes each a corner), the two-tone transient (about 6 minutes a corner) and the faults' own trim and model runs at four corners. With the model block deck's hint the next clean-clone run, at commit f459475, took 41 min 04 s and 252.6 processor-minutes (rows 30.4 minutes, faults 7.5 minutes), and no run of a sign-off row or a planted fault fell back to source stepping or a transient operating point. The item stays open in ``signoff/pending``.

Processor time and the load
   Eight copies of the trimmed code's CMFB deck at typical, started together beside other work (a load average near 11), took 127 to 137 s of processor time each, four copies beside other work 93 to 99 s each, and one copy with a load near 5 took 76 s; its Tian sweeps and transient took 61 s of ngspice's own analysis time when run alone (``rusage``). The processor time of a run thus nearly doubles when the machine's eight cores are oversubscribed, as they were in CI with every configuration running at once and each bench starting decks of its own. Each configuration now runs four benches at a time (``signoff run -j 4``). In the same step the IM3 transient took a fixed 1 ns step in place of 0.25 ns (the figure within 0.1 dB, 88 s in place of 374 s of processor time at slow, and -96 dBc with tones ten times smaller), the CMFB step transient a largest step of 4 ns (every judged figure within its limits, 118 s in place of 198 s a deck), and the planted trim and test-bus faults aim at copies of their rows at typical alone, so that a fault no longer reruns four corners.

Noise at the hot corner with the smallest capacitors
---------------------------------------------------

These entries come from the work on the noise row at its fifth corner, slow_smallcap (ss, 3.0 V, 85 C, wcs rppd, bcs MIM), and on the power row at two codes above the trimmed one. Every full-filter figure was taken with the drawn integrator1 extracted in node 1 (the reduced extraction, as in CI) and the schematics of the other levels, and each names the command that gave it.

Noise contributions at slow_smallcap
   The noise bench gives 318.93 uVrms at code 17 against the specification's 300 uVrms (``signoff sim signoff/ladder.toml noise --corner slow_smallcap``). Its deck was run again with ngspice, the noise analysis given one summary point (``noise v(outp,outn) vsignal1p dec 20 1e3 20e6 1``) so that every device's integrated contribution is written, and the contributions were summed by the device's role in the unit OTA. The leaf noise sources of each device were summed, because the kit's MOS models report a device total that is not the sum of its sources; the sources add up to the bench's total. The table gives each group's share of the output noise power.

   ====================================  =======  =======
   Group (all 13 OTAs)                   Before   After
   ====================================  =======  =======
   PMOS loads, thermal                   42.2 %   20.9 %
   PMOS loads, flicker                    4.1 %    2.0 %
   Load degeneration (rppd)               --      19.5 %
   Tails, thermal                        20.4 %    8.2 %
   Tails, flicker                         7.8 %    3.0 %
   Tail degeneration (rppd)               --       9.8 %
   Trim DAC rppd                         14.1 %   20.2 %
   Inputs, thermal                        7.2 %   10.2 %
   Inputs, flicker                        3.3 %    4.7 %
   Trim DAC switches                      0.9 %    1.2 %
   Everything else (CMFB, bias, leads)   <0.2 %   <0.2 %
   Total                                 318.93   267.64 uVrms
   ====================================  =======  =======

   The NMOS cascodes and PMOS cascodes give under 0.1 % each, and the CMFB and bias cells' noise is common mode. A tail's noise current splits between its own input device and the degeneration path to the other side, and the heavier the degeneration the more of it reaches the output differentially, so the tails give three times the inputs' share. At that corner and code a load carries 182 uA with 0.68 mS of gm and 0.11 V of Vds - Vdsat, and a tail 1.02 mS with 0.33 V.

Loads and tails degenerated
   The loads and the tails are now degenerated by rppd units of 1 um by 9 um (about 2.6 kOhm at wcs), one unit per two fingers of the vbn diode and per two fingers of the CMFB diode. Each OTA tail (eight fingers) therefore sits on four units in parallel, each OTA load on four, the CMFB diode and its sense copy on two, and the vbn diode, every CMFB tail and the VCM replica's tail on one, so every mirror keeps its finger ratio with equal resistance per finger. At slow_smallcap and code 17 the tails drop about 0.12 V and the loads about 0.12 V. The loads' drop would take the loads' own headroom, which is smallest at code 0, so the vbpc diode is degenerated as well (rppd of 1 um by 13 um for its half unit), which lowers vbpc by most of the loads' drop and passes it to the PMOS cascodes, whose margin is smallest at code 31. An exploration on the bench's deck with ideal resistors in place of the units (tail drops of 0.12 and 0.15 V, load drops of 0.075 to 0.15 V, vbpc shifts of a half to all of the load drop) set these values: load drops above 0.125 V left the loads at slow, code 31, under 0.02 V of margin, and a tail drop of 0.15 V left the tails 0.05 V at slow, code 31, while gaining 3 uVrms. A longer tail (2 um, alone) gave 301.3 uVrms. With the bias cells of the next entries the noise is 267.64 uVrms at slow_smallcap (code 17) and 234.17 uVrms at slow (code 27), against 318.93 and 290.4 (``signoff sim signoff/ladder.toml noise --corner slow_smallcap``, then ``--corner slow``). The After column is that slow_smallcap run, grouped as above.

Layout of the degenerated OTA and CMFB
   The drawn OTA and CMFB of integrator1 had interdigitated tails and loads whose fingers of both sides shared their source strips, which a degenerated source cannot do. The tails and loads are now four devices of four fingers each in common centroid, as the inputs, and each CMFB tail is a device of its own. The degeneration units stand at the right of the tail and load rows, and the degenerated sources take spines beyond vdda so that every port keeps its place, with the CMFB moved 6 um to the right to keep its wider spine set clear of the low-pass's spines. With the loads 1.6 um apart their n-wells came 0.1 to 0.6 um apart and KLayout reported 12 NW.b errors, so the loads now abut their wells as the cascodes do (``signoff run signoff/integrator1.toml``). That run now gives zero DRC errors and an LVS match, with the node1 row open as before, at 147,320 um2.

CMFB loop probe lost the drawn loads
   The cmfb bench stopped with "no OTA load gated by vcmfb in integrator1" at slow and at fast (``signoff sim signoff/ladder.toml cmfb --corner slow``). The extraction leaves the load drains of two of the drawn OTAs unnamed, and the probe took such a load as a PMOS gated by vcmfb with one end on vdda; a degenerated load has its source on an unnamed net instead. The probe and the operating-point hints now also take a load whose source an rppd ties to vdda, with measurement tests on a netlist of each kind.

Power at two codes above the trimmed one
   With the degeneration alone the typical corner trimmed at code 15 and drew 18.85 mW, and 19.57 and 20.14 mW at codes 16 and 17 (``signoff sim signoff/ladder.toml power --corner typical``, and the same bench's deck run with ngspice at codes 16 and 17). The tail current cannot fall without moving the trimmed code up, because code 15 lies 15 kHz under 20 MHz and code 16 only 141 kHz over it, so the current that the OTAs' Gm does not need was taken from the bias cells instead. The vbnc replica now runs at half a unit on one of the core's PMOS fingers with its devices halved, the vbpc diode is pulled by one 5 um finger of the vbn diode on two degeneration units in series (half a unit) with its own device halved, and the VCM replica's mirror runs at half a unit on one finger each, its output branch unchanged. Each keeps its current density, so vbnc, vbpc and VCM keep their levels. At typical the trimmed code stays 15 (19.95 MHz, code 16 at 20.11 MHz), with 18.62, 19.33 and 19.89 mW at codes 15, 16 and 17 (same commands). The margin at code 17 is 0.11 mW, about a fifth of a code.

vbpc shift against the two PMOS margins
   Lowering vbpc gives the loads' Vsd back and takes it from the PMOS cascodes. With the vbpc diode's unit 11 um long the loads kept 0.042 V at slow, code 0, and the CMFB diode 0.034 V at slow_cold, while the PMOS cascodes kept 0.090 V at slow, code 31 (``signoff sim benches/records.toml ladder_op --corner slow --schematic --at code=0,16,31``, ``signoff sim signoff/ladder.toml cmfb_op --corner slow_cold``). At 8 um the loads fell to 0.017 V at slow, code 31, because a shorter unit raises vbpc. At 13 um the smallest Vds - Vdsat of any OTA or CMFB device at slow is 0.048 V (CMFB diode, code 0), the loads keep 0.050, 0.065 and 0.073 V at codes 0, 16 and 31, the PMOS cascodes 0.067 V, the tails 0.098 V and the NMOS cascodes 0.233 V at code 31 (same ladder_op command), and cmfb_op gives 0.041 V at slow_cold, against 0.079 and 0.066 V before the degeneration.

Rows that bear on the change
   With the final circuit the two-tone test gives -51.64 dBc at fast, code 4 (``signoff sim signoff/ladder.toml im3 --corner fast``), against -52.3 dBc before and -52.62 dBc with the degeneration alone. The trim bench at slow gives code 27 at 20.00 MHz, a span of 30.31 %, a largest step of 2.56 % and no peaking (``signoff sim signoff/ladder.toml trim --corner slow``). The degenerated CMFB diode puts the pole at vcmfb lower, and the worst loop keeps 63.3 degrees at slow and 59.2 degrees at fast, with common-mode errors of 1.51 and 1.29 mV (``signoff sim signoff/ladder.toml cmfb --corner slow``, then ``--corner fast``), against 64.2 degrees at fast before. The psrr, startup, hd3, system and model benches were not run on this circuit, and no bench was run at typical other than power.

Power-up with vddl late
-----------------------

These entries come from the work on supplies that come up out of order. Full-filter figures are taken with the extracted integrator1 in node 1 and schematics elsewhere. The level shifter's own figures come from its block bench (benches/blocks/level_shifter.sp) on the schematic.

Level shifters on without vddl
   With vdda ramped in 1 us and vddl held at 0 for 5 us after it, every select enable came up at 3.30 V with every enb at 0 V, every trim bit at 3.30 V (code 31), and atb_p at 2.62 V, so all five nodes and the bias copy were joined to the bus and atb_n was tied to vss (``signoff sim signoff/ladder.toml vddl_late --corner typical`` on the cell before the fix, read from the bench's written data). With both inputs at 0 neither NMOS of the latch conducts, both latch nodes rise together with vdda through the pull-ups and the gate of the output stage's PMOS, and the output inverter's trip point takes out high. Once vddl came the register's reset turned every select off again, so the fault lasts exactly as long as vddl is late. Each shifter now has a hold node: a 0.3 by 100 um PMOS from vdda with its gate on vddl pulls it up, an NMOS on in pulls it down, and an NMOS on hold pulls the latch low. Hold is high whenever in is low, with vddl or without, so the latch rests with out low and out_b high. The PMOS draws current only while out is high, against the NMOS on in: 0.10 uA at typical and 0.16 uA at fast (``signoff sim benches/records.toml level_shifter --corner typical,slow,fast,slow_cold --schematic``). At typical, code 15, the power row moved from 18.8149 to 18.8162 mW (``signoff sim signoff/ladder.toml power --corner typical``), and the start-up from 1.458 to 1.462 us (``signoff sim signoff/ladder.toml startup --corner typical``).

Hold too late for a fast vdda ramp
   With the hold path alone, out followed vdda to 1.64 V during a 1 us ramp before hold reached the NMOS threshold, 0.97 V with a 10 us ramp and 0.68 V with 100 us (ngspice on a deck of the cell alone with two kit inverters, tt, 27 C, not kept). The long pull-up draws part of its channel charge from hold as its channel forms, so hold first dipped to -0.38 V. A 20 fF cap_cmim from the latch node to vss now outweighs the gate of the output stage's PMOS, so the latch node stays low while vdda rises. The same deck then gave 0.12 to 0.26 V on out for ramps of 0.1 to 100 us at tt, ss and ff, at -20 and 85 C, and 10 fF still left 0.48 V at typical. The capacitor slows the turn-on (out rising) from 3.0 to 7.0 ns at typical, 3.1 to 8.8 ns at slow_cold and 2.2 to 4.6 ns at fast, and the turn-off stays under 1.4 ns (the block bench). The turn-on was already the slower edge, so break-before-make at the test gates is kept.

Rest judged from the ramp
   The first cut of the vddl_late bench took the drop of enb and trimb below vdda from the start of the ramp, and read 0.86 V on trimb3 at typical (``signoff sim signoff/ladder.toml vddl_late --corner typical``). Below a PMOS threshold of vdda no output can be held at vdda, and the heavily loaded trimb nets follow vdda about one threshold behind until vdda passes 1.4 V. The bench now judges the enables (en and trim) from the start of the ramp, because an enable pulled high there would turn a gate on, and the inverted outputs once vdda is up. The trim bits still reach 0.54 V while vdda passes 1.3 V, because their output stage drives the gates of five trim DACs; the bench prints that figure without a row, because the filter does not run at that supply.

Power-down
----------

These entries come from the work on the power-down pin. Full-filter figures are taken with the extracted integrator1 in node 1 (redrawn with the CMFB's four power-down devices) and schematics elsewhere, and each names the command that gave it.

Start-up string in power-down
   Pulling pcas to vss keeps the start-up device MS1 off in power-down, but pcas is also the bottom of the diode string MP3 and MP4 from vdda, so the pull-down alone would draw tens of uA through the string. An NMOS switch (MPD4) now opens the string below MP4 in power-down and a PMOS holds the opened end at vdda, so MP3 and MP4 carry nothing. While the filter runs the switch drops 14 to 27 mV on MP4's drain, which moves pcas by at most 55 uV (bias block deck at the four corners, schematic).

Current of the shifters in power-down
   The power-down current is almost all in the level shifters whose output is high: the pd shifter itself and one per trim bit that is set. Each draws about 0.1 uA at typical and 0.16 uA at fast through its hold path, and the analog core leaks a few nA. At typical, code 15, the filter takes 0.49 uA (``signoff sim signoff/ladder.toml power_down --corner typical``), and at code 31 it would take about 0.6 uA. Holding the trim inputs low in power-down would take the current down to a few nA, but the code must then be restored at wake-up, so this was not done.

Wake-up held by the start-up device
   The first cut woke in 1.88 us at slow_cold, code 25, against the 2 us row (``signoff sim signoff/ladder.toml power_down --corner slow_cold``). Read from the same deck with the bias nets saved, pcas came back to 1.43 V within 50 ns of pd falling, but MS1, a weak 1 by 10 um device, then raised n1 so slowly that the core drew under 0.03 uA for 0.95 us before it started, and vbn needed another 0.55 us to charge C1. From a supply ramp the same slow start is hidden behind the ramp. The bias now pulls pg down through two NMOS in series for about 20 ns after pd falls: one gated by pd_b, one by a copy of pd delayed by 100 kOhm and one MIM unit, so neither conducts at rest. The core then starts within 5 ns, and the wake-up takes 0.83 us at slow_cold and 0.79 us at fast (same command, each corner). The planted fault that leaves out the pull-down on pcas raises the current at typical from 0.49 to 2.04 uA, so the typical row catches it (same command on a copy with the patch applied).

Bus off in power-down
   In power-down node 3 carries no signal, so the system bench compares the bus over 0.5 us of power-down with node 3's amplitude before pd rose, and reads node 3's enables over the whole time. At typical, code 15, the bus sits 75.9 dB below node 3 and the enables move by at most 0.4 mV, and 1.6 us after pd falls the bus again follows node 3 within 0.02 dB and 3 degrees (``signoff sim signoff/ladder.toml system --corner typical``, before the wake-up kick). The system transient was 9.5 us and is now 12.4 us, so it runs at reltol=3e-4 in place of 1e-4: at slow the run took 6,507 steps in place of 8,447, the passband gain moved from -0.157 to -0.180 dB, the bus ratios by under 0.02 dB and 0.2 degrees, and the off isolation from -44.4 to -45.5 dB (the deck of ``signoff sim signoff/ladder.toml system --corner slow``, rerun with each tolerance, before power-down). reltol=1e-3 stopped with a timestep too small.

CMFB step at a 4 ns largest step
   The first clean-clone run with power-down (commit 432b107) failed the cmfb bench at fast: node 2's common-mode step swung back by 0.75 of its 10.5 % overshoot at the trimmed code and at code 0, so no phase margin was given. The same deck rerun with a largest step of 2 ns and of 1 ns gave no swing-back and overshoots of 8.6 and 7.8 %, so the ringing was numerical, made by the 4 ns step that had been checked at slow only. The step transient now takes at most 2 ns, and the bench at fast gives 59.14 degrees at its worst loop, as before the change (``signoff sim signoff/ladder.toml cmfb --corner fast``).

Planted fault on a schematic that was not netlisted again
   In the same run the planted power-down fault was not caught: the patch removed the pull-down from xschem/bias.sch, but the fault's run simulated build/xschem/bias.spice as it was, with the pull-down, and gave the design's own 0.49 uA. The fault entry now netlists the patched bias before its run (``build = "make build/xschem/bias.spice"``). By hand, with the patch applied and the cell netlisted, the bench gave 2.04 uA at typical (before the wake-up kick, which is off in power-down).

Tuning first cuts
-----------------

These entries come from the first cuts of the tuning parts, none of which is in the filter yet. The comparator and tuner figures are on the schematic, and the commands are named.

Comparator offset above its target
   The clocked comparator (an integrating PMOS preamplifier into a latch) decides within 10.1 ns at typical, 16.3 ns at slow and 13.2 ns at slow_cold with 1 mV of overdrive after 2 us of reset, but over 10 fixed-seed samples at typical its offset reaches 0.75 mV in two samples, against 0.6 mV, which is 0.3 % of the 0.2 V threshold (``signoff sim signoff/comparator.toml comparator --corner typical --samples 10``). Turning the mismatch off device by device in the worst sample left about 0.42 mV in the latch's input devices and 0.23 mV in the input pair, behind a preamplifier gain of only about 6. Larger latch inputs or less preamplifier current broke the 25 ns decision at slow and slow_cold. An offset-stored preamplifier or a larger threshold is the next step, so the row stays open.

Decision after a long reset
   Clocked every 50 ns the comparator decided quickly, but after 2 us of reset its tail node had sunk toward vcm, and each decision first recharged the input pair's gates, which at slow took longer than a reference cycle. The tail was widened from 1 to 3 um and the bench now times the decision after 2 us of reset.

Tuner over its power budget
   The replica level (one unit OTA with its own CMFB, Ct of about 7.8 pF per side, k Vt of 0.2 V from a divider on vcm, N = 4 at 40 MHz) decides between codes 15 and 16 at typical, with 4.5 mV of ramp a code (benches/blocks/tuner.sp, run by hand), but it draws 613 uA from vdda, about 2 mW against 1 mW, most of it in the unit OTA and its CMFB. No operating point was found by Newton for the bias, vcm_ref and tuner alone (gmin and source stepping and the transient fallback failed too), so that deck ramps its supplies, and it is not a sign-off bench.

Control logic in a 120 um core
   The control logic grew from 6,965 um2 after synthesis to about 11,300 um2 after placement, 81 % of a 120 um core, and detailed routing still held about 300 violations after 9 minutes. In a 160 um core it routes with none (``make flow-control``).

Records outside CI
------------------

These runs are too long for CI and were made once through the make targets named. They are on the schematic unless the entry names the extracted integrator1, and all were made before every bench took the extracted integrator1 and before the schematics took the finger counts of the layout; they were not made again. The last two entries were made after the repairs of the review of the drawn core. The hd3, headroom and crossing trim runs were made before vbn was decoupled, which moves no operating point but changes every sample's mismatch draw.

HD3 under mismatch
   At fast, the 10 samples give -64.3 to -62.4 dBc at codes 5 and 6, against -63.4 dBc with matched devices (``make record-hd3``). The tail offsets of R10 do not remove the margin to -40 dBc or to the -50 dBc stretch row.

Trim under mismatch
   The 10 samples at typical meet both rows, with vbn decoupled: span 31.62 to 31.90 % and largest step 2.56 to 2.68 %, at codes 15 to 17 (``signoff sim benches/records.toml trim --corner typical --samples 10 --schematic``).

Headroom at slow, code 31
   Every one of the 130 OTA and 60 CMFB devices of the ladder is in saturation (``make record-headroom``, benches/blocks/ladder_op.sp). The smallest Vds - Vdsat is 0.084 V in the NMOS cascodes of every OTA and 0.150 V in the CMFB, and every node sits within 0.4 mV of VCM.

Crossings of the ranges
   The trim bench meets its rows at fast_hot_low (ff, 3.0 V, 85 C, bcs) and fast_wcs (ff, 3.6 V, -20 C, wcs) at codes 8 and 22, with spans of 31.21 and 31.86 % and largest steps of 2.55 and 2.70 % (``make record-crossings``, stopped after the trim runs and the cmfb run at fast_hot_low). At slow_bcs (ss, 3.0 V, 85 C, bcs) the trim span now fails its 30 % limit, because code 31 runs out of headroom on the 3.0 V supply and rises too little above the middle code. No fix is made yet, and the item stays open in signoff/pending. Before vbn was decoupled, the cmfb bench at fast_hot_low gave 53.4 degrees in node 1 at code 31, and with vbn decoupled it gives 65.4 degrees at its worst loop, and the start-up there settles in 1.32 us (``signoff sim benches/records.toml cmfb startup --corner fast_hot_low --schematic``). At fast_wcs and slow_bcs the worst loop has 71.2 and 64.9 degrees and the start-up settles in 1.42 and 1.43 us (``signoff sim benches/records.toml cmfb startup --corner fast_wcs,slow_bcs --schematic``). The Vds - Vdsat listings were not run at the crossings.

Model over temperature
   The model bench over -20 to 85 C in 5 C steps (``make model-records``), now with the extracted integrator1 and all 22 temperatures at each of the three process corners, gives a model error of at most 0.61 % (tt, 70 C) and trimmed codes 14 to 17 at tt, 24 to 27 at ss with wcs passives, and 5 to 7 at ff with bcs passives, with the trimmed cutoff between 19.76 and 20.22 MHz (doc/model_records.md). An earlier partial run with the schematic of integrator1 gave at most 0.17 %; the cause of the difference was not looked into.

Supply rejection with the extracted integrator1
   This record bench (``psrr_extracted``) has since been removed: the psrr row in CI now runs with the reduced extraction of integrator1. With the mirrored layout and vbn decoupled, two samples give 36.8 and 36.9 dB and matched devices 39.3 dB (``signoff sim benches/records.toml psrr_extracted --corner typical --samples 2`` and ``--samples 0``). The schematic gives 45.0 dB or more, so a smaller layout asymmetry remains. Before the layout change the same two samples gave 34.9 and 34.0 dB.

Cascode headroom with the band-edge tones
   With two tones of 200 mVpp at 17 and 18 MHz through the schematic ladder (benches/blocks/ladder_swing.sp), the smallest Vds - Vdsat of any OTA cascode over 1 us is 0.150 V at slow, code 27, and 0.085 V at fast_hot_low, code 7, both in the NMOS cascode of node 5's terminating OTA (``signoff sim benches/records.toml ladder_swing --corner slow --samples 0 --schematic --at code=27``, then ``--corner fast_hot_low --at code=7``). The review had read 0.06 to 0.08 V at rest at these corners with three tail units. The nodes peak at 0.10 to 0.17 V per side.

Output load range
   The next stage's load per side is a parameter of the filter's surroundings (cload, 1 pF unless a run sets it). ``make record-load`` runs the trim bench at 0.8, 1 and 1.2 pF and the cmfb bench at 0.8 and 1.2 pF at all five corners of the specification, with the extracted integrator1, and writes the output load range records. Every row of the specification that these benches give (cutoff, stopband, trim span and step, peaking, CMFB phase margin and common-mode error) is met at both ends and at every corner. A lighter load lowers the cutoff at a given code, by 0.68 to 0.78 % at 0.8 pF, and a heavier one raises it by 0.54 to 0.72 % at 1.2 pF, with 1.4 to 2.4 dB more attenuation at 60 MHz at 1.2 pF than at 0.8 pF. The trim search takes up the shift within one code. The smallest trim span is 30.21 % (slow and slow_smallcap at 1.2 pF), and the smallest CMFB margin 64.2 degrees (fast), with CMFB5 at 66.8 degrees or more. Loads outside this range were not run.

Numerical floor of the im3 bench
   Tones of 20 mVpp give -95.7 dBc at typical, code 15, against -55.6 dBc with the bench's 200 mVpp tones, so the products fall 40.1 dB for a tenfold smaller input, as third-order products must (``signoff sim benches/records.toml im3_floor --corner typical``, and ``signoff sim signoff/ladder.toml im3 --corner typical``). Both were run before the low-pass of node 1's terminating OTA and the rppd chain at node 5, which act on the common mode only.
