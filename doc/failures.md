# Design failures

Each failure met while building Lubtick, with its cause and the fix. The newest are at the end of each
group.

## Supply and power-down (bias, regulator, pd_ctrl)

The figures in this group come from the startup and regulator loop benches at the corner named.

- VREG rose to 0.63 V on a 1 us power-up at tt. The weak pull-ups that hold the pass gate were too strong and raced BGOOD. Fixed with single 0.3/200 um pull-ups (0.15 uA) and VDD-coupled MOS capacitors on the start and sense nodes.
- PD_HV latched high during the VDD ramp. Fixed with a MOS capacitor from VDD that holds the detector node high at power-up.
- The pass device opened before the amplifier had slewed, so VREG reached 0.58 V with the soft start near zero. Fixed by parking the first-stage output while disabled and limiting the pass current by an RC ramp on the gate of the 16 uA sink.
- VREG reached 1.35 to 1.37 V on the 100 us ramp, because the regulator was released near VDD = 2 V with a starved input stage. Fixed with a replica headroom check in the enable and a soft-start current of 0.25 uA (about 5 us).
- The regulator's output impedance peaked at 1.3 kOhm near 15 MHz at 20 uA of load, because the gate pole was too low. Fixed with a 20:1 pass ratio and a 20/0.45 um pass device.
- Power-down current was 23 uA, from a slowly moving detector node into an inverter. Fixed with 4 um channels in that inverter and in the POR ramp inverter.
- ngspice stopped with "timestep too small" at PD and start-up edges. Stacks of four pull-up devices, whose midpoints swung to -3.4 V, were removed and two fast stages were added after the detector. One case still fails: the startup bench at fast_highrc with the 100 us ramp, just after PD falls. Its cause is not found, and it is listed in `signoff/pending`.
- d2s's bias sink had a cascode (XMOC4) whose drain, IB_D2S, sits one lv PMOS diode below VREG: at ff, 125 C, 3.6 V it had 27 mV across it against a saturation voltage of 197 mV, and the comments claimed headroom that was not there. The copy held only because the lower device stayed saturated. d2s now takes its current from XMO4 alone. At ff, 125 C, 3.6 V (the loops bench's operating point with the bias cell and d2s's input diode) IB_D2S sits at 0.564 V against XMO4's saturation voltage of 0.179 V, and XMO4 carries 3.051 uA against 3.063 uA in the cascoded sink of the regulator.
- The clock bench read the power-down current from 2.0 to 2.9 us, just after the VDD ramp. At fast, 125 C, 3.6 V that current was still falling (2.26, 1.33 and 0.92 uA in successive 0.3 us slices) while the settled current is near 20 nA, so pd_ua reported a transient. At 125 C and 3.6 V the bench now holds PD high until 13 us and runs on for 11 us after PD rises, and pd_ua is the larger of the two settled currents, each averaged from 10 us after its event. The other clock runs skip both windows and print no pd_ua.

## Compensated oscillator (tpc, ptat, replica_amp, osc_core)

The figures in this group come from the core, replica and loop benches at tt unless a corner is named.

- A PMOS accumulation gate load gave little capacitance over 0.45 to 1.2 V, because the flat-band voltage of the p+ gate lies near 1 V. It became an sg13_lv NMOS inversion load.
- The first ring ran at 27 MHz with 16 uA tails. The loads went to 1.3/2 um and gate load was added, which gave 8.05 MHz at 10.3 uA.
- The TPC loop oscillated (phase margin -35 degrees at a 12 MHz crossover) with 3.8 pF on VCOMP as its intended dominant pole, because 70 dB of loop gain pushed the crossover too high. It now has a 2 pF Miller capacitor with an 18 kOhm rppd zero resistor across the output NMOS, which gives 88 degrees.
- The TPC loop closes inside the cell, so it cannot be broken at a port. A 10 kOhm rppd input filter was added, which the loops bench stretches to break the loop.
- The loop benches read 180 degrees at DC with both injection sources active in one run, and the ring's linearised balance point coupled through a 2 Ohm VREG source. Each loop now gets its own AC run, and VREG is stiff in the AC bench.
- After a restart from the DC balance point, some forced-VCOMP runs counted spurious zero crossings. Crossings are now counted at a differential level of +0.1 V.
- The compensation cannot meet the untrimmed error. In bench core, the temperature bow at tt is about +6% at both -40 and 125 C, and the MOS corners give -16% (slow) to +38% (fast). The process corners need about five times the sensor's response, and at that gain the temperature error grows to tens of percent. This is the second review's case S1. A fix changes the architecture and goes through a new review, so the error goal stays open in `signoff/pending` with its figures.
- The first ptat cut gave 1.7 uA and Delta-VGS of 105 mV at tt, and its current fell with temperature. The start-up injector was still on at cold, because the flag's pull-up (0.5/12 um, gate at VSS) outweighed the copy. Rp went from four to five rppd units, and the injector is now driven from the buffered flag, so it is fully off once the flag is up.
- With XMn3 off, leakage through its sg13_hv cascode let nc float up to 2.76 V, across an sg13_lv device. nc is now clamped to VSS until the flag is up.
- The output mirror moved 0.21% from 3.0 to 3.6 V at ss 125 C, because the cascode diode's body effect left the sg13_hv cascode below the copy in triode. The cascode PMOS devices now sit in their own wells.
- With a pull-up of fixed MOS current, the flag tripped at 17 to 89% of the settled i_ptat over the corners, and at the hot corners the loop then crept to its final value over about 10 us. The pull-up is now a VREG/rppd current (40 to 75% of i_ptat by DC analysis).
- In power-down, nd fell fast and coupled the flag node to -0.36 V through the triode flag copy, and pg followed VREG below VSS. The flag copy was made small and pg is now pulled to VSS.
- The plan's threshold sensor with a linear temperature term could not hold the corners. Measured on the ring (bench core, vcomp forced, searched for 8.000 MHz), the needed vcomp bends by about 5e-6 V/K2 at every corner, and its temperature slope is +0.09 mV/K at ss, +0.21 at tt and +0.32 at ff, while the sensor's own slope is the same at every corner. Fits of G, c and D over 32 sensor sizings left 6.7 to 8.8%. The sensor source now takes a PTAT voltage on its gate and the sensor runs in weak inversion, so the sensor's process gain grows with temperature (review row C0). The same fit then leaves about 3%.
- Tails of 12/24 um (gm/ID about 5.5) raised the ring's slope S from 3.9 to 5.5 per volt and lowered the frequency, because they left saturation while both inputs of a stage sat near mid-swing. The tails are now 32/8 um at gm/ID about 7.6, which keeps S at 3.9 with 256 um2 each.
- The ring and replica alone (bench replica, 20 mismatch samples) had 1.28% sigma, 1.14% of it from the 16/1 um tails. With 32/8 um tails, OPA1 at 300 um2 inputs and 2.6/4 um loads it is 0.73% over 10 samples (tails 0.58%, loads 0.24%, OPA1 0.21%, each block alone with the others' mismatch held off).
- The 200/1 um sensor drawn with ng=10 sat at 0.26 V of Vsg instead of 0.50 V at the same current, in the kit's model as simulated here. The sensor was then kept as one finger. That was the wrong way round, because the single 200 um finger is the case that the model extrapolates (the entry on finger width below).
- ptat_good chattered at slow, -40 C: the settled i_ptat sat at the flag's trip point, so the injector turned on and off and i_ptat spiked to 6.8 uA, which railed vcomp to 0 V on the core bench and kept por_n low in the startup bench. The flag's reference copy was halved (0.22 of the reference current), so it trips well below the cold slow-corner i_ptat.
- After a wake from a discharged VREG the whole macro's clock swung between 5.9 and 15.6 MHz for about 10 us, and at READY it was still 10% off (clock bench at tt). VCOMP could rise only through Rl, about 0.45 V/us, while XMout pulled it down at once, so the TPC loop rang in large signal although its small-signal margin was 64 degrees. A 200 kOhm pull-up from VREG to VCOMP now gives XMout 4 uA more, VCOMP settles within 3 mV about 6 us after VREG (core bench from a VREG ramp), and the period error after READY is 0.68% at tt.
- i_ptat needed 15 to 19 us to come within 1% after VDD or PD (startup bench), against the 16 us row. The four gate copies added to the ptat NMOS mirror had doubled the gate on its diode node to about 17 pF, which at 1 uA and gm/ID 7 is a 2.4 us time constant. The copies now keep XMn1's W/L at a quarter of its gate, and i_ptat settles in 11.5 to 15.5 us at tt and slow.
- The startup bench stopped with "timestep too small" (trouble with node vdd) in two to four of its ten runs, and the ptat bench at fast_highrc, -40 C. The old failure at fast_highrc with the 100 us ramp came at VDD near 2.04 V during the ramp, as the bias started. A 30 pF supply capacitor or a 10 Ohm supply alone moved the failure. Both benches now feed VDD through 10 Ohm with 1 nF of on-chip decoupling, which cured the ptat bench, and the startup bench limits its step to 10 ns, which cured the remaining runs at slow and fast_highrc (a 1 TOhm shunt on every node cured them as well). We did not find which device the solver stalls on.
- The quarter-gate copies of the i_ptat settling entry above broke the copy ratio: at these lengths the kit's lv NMOS current still moves with L, and a 2/30 um copy of the 4/60 um diode carried 0.79 to 0.94 of its current over corners and temperature (DC operating points of ptat alone). The sign-off run on a clean clone of that change gave freq_typ 7.28 MHz and READY up to 61.7 us at slow, -40 C. With every device on nd at 2/30 um the ratios held and i_ptat settled in 9.3 to 13.0 us, but ptat's mismatch share of the frequency rose to 1.30% (spread bench, 8 samples): the diode's own mismatch moves IPTAT and IGATE together, and the frequency moves by about 1.7% per 1% of i_ptat (core bench, 1% forced into each). All devices on nd are back at 4/60 um.
- The "timestep too small" stops came back with the 2/30 um mirror, in the ptat bench at slow, -40 C (6.65 us, as i_ptat started during VREG's soft start) and in the startup bench at fast_highrc with the 100 us ramp. A charge tolerance of 1e-15 C cured all twenty runs of both benches; a 100 GOhm shunt or abstol 1e-11 with vntol 1e-5 cured them too, and trapezoidal integration cured them but gave a false ptat_us of 24 us.
- The spread bench of 80 cycles after a wake took about 265 s a sample, 2.2 CPU hours for the locked 30 samples, and the sign-off run on a clean clone took 46 minutes. A clk_osc cycle of the whole macro costs about 3.7 s of simulation, and the wake before por_n little. The bench now starts from the operating point with the supplies up and releases stage 1 of the ring at t = 0, as the start switch does; at tt, sample 1, cycles 16 to 32 gave 8.1503 MHz against 8.1540 MHz after a wake, at about 120 s a sample.
- freq_sigma measured 2.10% over 30 samples (spread bench from the operating point, 2/30 um ptat mirror). Mismatch on one group of cells at a time (8 samples each) gave ptat 1.30%, tpc 0.67%, osc_core 0.52%, replica_amp 0.44%, regulator 0.26% and the clock path with bias under 0.1%. Within tpc, holding the sensor's current source and mirror off left 0.42%, and holding OPA2's pair and mirror off left 0.31%. The frequency moves by 0.084% per mV of VREG (core bench at 1.19 and 1.21 V). Fixes: ptat's mirror back at 240 um2 a device; tpc's current source, which runs near threshold, from 16 to 282 um2; the regulator's input pair from 8 to 72 um2 and its mirror from 4 to 16 um2. OPA2's input pair at 900 um2 took the TPC margin to 41.5 degrees at fast, -40 C, 3.0 V (loops bench), so it stays at 450 um2.
- After those fixes freq_sigma was 1.60% (spread bench, 30 samples), with i_ptat settling in 16.6 to 22.3 us (startup bench). ptat's pair now carries twice the output current (two 4/60 um units in the diode and in XMn1, Rp of 2 um wide rppd, lengthened to 63.6 um so that i_ptat stays within 0.2% at 27 C and -40 C and 1.1% low at 125 C), so the diode has twice the area and nd settles about twice as fast: freq_sigma 1.48%, i_ptat within 1% in 14.3 to 17.5 us, and the period error after READY at fast_highrc, 125 C, 3.0 V fell from 1.88% to 0.83% (clock bench). OPA2's pair at 900 um2 with 3 pF of Miller capacitance (53 degrees) gave 1.49%, so it was not kept: it slowed the TPC loop, and that period error rose to 1.23%.
- Row ptat_startup (T5, 16 us) stays missed after four recorded attempts, each in an entry above: 15 to 19 us with four full gate copies, 11.5 to 15.5 us with quarter-gate copies (which broke the copy ratio), 9.3 to 13.0 us with every device on nd at 2/30 um (ptat's mismatch share 1.30%), and 14.3 to 17.5 us now. After the injector stops at ptat_good, i_ptat sits near 82% and creeps up with the loop's slow mode (3.6 us at tt with the one-unit diode), and the gate on nd that sets this mode is what the matching of IPTAT and IGATE needs. The locked rows that T5 guards, ready_time and ready_accuracy, are judged on the whole macro at every corner.
- After the resizing for mismatch, READY took 27.1 us at slow, -40 C, 3.6 V (clock bench in the sign-off run on a clean clone of 8457abe; 23.0 us before), and 26.8 us in the pulses bench at slow. VREG was up 10 us after PD fell and por_n rose at 13.6 us, but the ring's first clk_osc edge came 4.6 us after por_n: OPA2's output gate stayed near 0 V until about 19 us, so VCOMP sat at VREG through the pull-up and the replica loop held VCS near 0 V. The first reading blamed i_ptat's slow creep into the sensor source. A run of the clock bench at that point with the TPC's inner nodes saved showed the real cause: IGATE had settled by 16 us, but the sensor node vtp stood at 1.42 V, above VREG, and fell at only 70 mV/us. In power-down vtp floated at about 0.7 V on leakage, and while VREG rose the sensor was off (vtp above its source), so its 200 um2 gate carried vtp up with VREG. Only the sensor's source current, tens of nA when cold at ss, pulls vtp back down, and OPA2 holds VCOMP at VREG until vtp has fallen below the divider tap. A sg13_hv NMOS now holds vtp at VSS while PD_HV is high, so the diode-connected sensor charges vtp from below, with its full current, as VREG rises. READY at slow, -40 C, 3.6 V: 21.65 us, with a period error after READY of 0.13% (clock bench, `signoff sim signoff/lubtick.toml clock --corner slow --at temp=-40 --at vdd=3.6`).
- The sensor sat where the kit's model is extrapolated. The kit's sg13_lv model changes with the width of one finger: at 10 nA/um, L = 1 um, tt, 27 C a PMOS diode gives 0.275 V of Vsg in 10 um fingers and 0.539 V as one 200 um finger (`make tables`, `build/tables/finger_width_T27.csv`), and the 200 um finger lies outside the widths the model covers. In fingers the sensor sits near 0.26 V, so with the old divider dV fell to about 0.35 V, below the loads' threshold, and the ring stopped. The sensor is now 80/4 um in eight 10 um fingers at about 0.7 uA, every sg13_lv device has fingers of 10 um or less (a test in `tests/test_cells.py` fails otherwise), and the operating point and divider were chosen again (next entry).
- With the sensor in fingers, removing the D leg (k set by Ru alone) left 3.8 to 7% over the five MOS corners and -40 to 125 C in the best fits of k and c, taken from DC operating points of tpc against the needed vcomp of the core bench. Lowering the ring's swing instead raises S towards the 6.9 per volt of row replica_slope, and the mismatch sigma with it. We kept a smaller Rg leg: Ru 20, Rl 22 and Rg 196 units of 10.35 kOhm, k = 2.21, (Rl/Rg) VREG = 0.135 V and Rl/Rp = 5.5. Because the sensor's source gate also takes a VREG fraction, the two VREG terms now nearly cancel, and the frequency moves by 0.005% per 1% of VBG at tt (bandgap bench in the CI run of 0534263, -1.04% before).
- Ru, Rl, Rg, Ra and Rb were 1 um meanders and Rp a 2 um straight strip in ptat, while bent and straight rppd strips differ in the kit's model. Every ratio resistor is now a string of straight 1 um rppd strips built of one 40 um unit (10.35 kOhm), with 320 um strips of the same width for Rg and Rb, and Rp (4 units) sits in tpc beside Rl, which it will be interleaved with. ptat has a port RP for it.
- Between the rppd corners at ss, i_ptat moved 2.27% beyond 1/Rp at -40 C and 1.90% at 125 C (DC operating points of ptat with Rp from an ideal VREG, the sheet resistance at 234 and 286 Ohm), because the 2-unit side of the 2 against 16 units of 40/4 um ran near moderate inversion, where Delta-VGS grows with the current. We tried three pairs, each unit 40 um wide in 10 um fingers (same operating points, ss, -40 and 125 C): 2 against 16 units at L = 1 um gave +0.17 and -0.10% but doubled the pair's mismatch to 0.26 mV; 4 against 40 units at 1 um gave -0.15 and -0.66%, because at 125 C the junction leakage of the large side takes over; 3 against 30 units at 1.5 um gave +0.24 and -0.15%, with 0.17 mV of pair mismatch and i_ptat within 0.7% of the old value from -40 to 125 C. The last is kept. The pair alone still moves about 0.5% beyond 1/Rp at -40 C, and the output mirror takes back 0.2 to 0.3%. The new row iptat_rp_ratio reads 0.249% at -40 C and 0.157% at 125 C (ptat bench at slow), and i_ptat now settles in 16.7 us at slow_lowrc with the 100 us ramp (startup bench, 17.5 us before), because the pair's gate area fell from 2880 to 1980 um2. At ff, 125 C the same check reads 0.58% (`make crossings`), which is not analysed yet (junction leakage of the large side moved the 4-against-40 pair the same way at 125 C); the row is held at ss, as the review asked, and the compensation table's ff corners stay within +4.44%.
- The compensation was fitted to the locked corners alone, which held only tt, ss and ff MOS. The clock bench at sf with low R and C, -40 C, 3.0 V ran at +6.38% against typical, where the locked corners gave 4.09%. sf_lowrc now replaces fast_highrc in the locked corners, and the refit (entries above) was judged on the core bench at every MOS corner with typical, low and high R and C from -40 to 125 C (`make compensation`, 150 runs): the largest error over that map is +4.56% at fs_lowrc, 125 C, and sf_lowrc stays within +0.57 to +3.05%.
- The loops bench stretched tpc's 10 kOhm input resistor to break the TPC loop, so the divider tap drove neither the resistor nor OPA2's input gate. The loop is now broken between a copy of the resistor and OPA2's input with a double injection (a series voltage and a shunt current source, combined after Middlebrook), so both sides keep their real load, and every amplifier takes its current from the bias cell. At that break every run's operating point failed: Newton, gmin stepping and source stepping all gave up, and ngspice took the end of a transient as the point, with the ring caught mid-swing (o1p and o1n up to 0.23 V apart), so each loop was linearised off balance: at tt, -40 C, 3.0 V the replica loop read 65.8 degrees against 69.9 at the balanced point, and the TPC loop 53.7 against 53.7. Fixed nodesets taken at one corner were not robust: 37 of them converged at all 20 points of the rows, yet renaming two of the same nets (a capacitor's inner node for the node it sits on) broke two points. The bench now finds the point in two passes: a first at reltol 1e-3, which still ends in ngspice's transient fallback (the sign-off's note on the loops bench is about this pass), and whose node voltages (each ring pair at its mean) become the nodesets of the sign-off pass. That pass runs with the fallback turned off (`optran` with a step of 0), so its point and each AC run's point must converge from the seeds or the run stops with an error; it converges directly at all 20 points (tt, slow, fast, slow_lowrc and sf_lowrc at -40 and 125 C, 3.0 and 3.6 V). A run also prints no figure if the ring's pairs differ by 1 mV or more, and a loops run takes about 3 s instead of 50. With ptat's pair written as one device a side (an entry below), the first pass's fallback stopped with "timestep too small" at sf_lowrc, -40 C, 3.0 V; holding the ring with por_n low in the first pass, or ramping the supplies in the fallback's transient, then made the first or the second pass fail at one to four of the -40 C, 3.0 V points instead, so neither was kept, and the first pass stays fragile against changes of the netlist.
- On the loaded break the TPC loop had 50.5 to 59.6 degrees (loops bench at the five locked corners), 50.5 at slow_lowrc, -40 C, 3.0 V, where the low Miller capacitance puts the crossing at 312 kHz. There, 15 degrees of excess phase at the crossing came from the tap's pole (the divider's 100 kOhm on OPA2's input gate) and 24 degrees from OPA2's output stage. A 1 pF cap_cmim across Rl puts a zero at about 0.7 MHz: 61.6 degrees at that point and 61.6 to 70.8 over the locked corners; 0.5 pF gave 56.2 and 2 pF 68.2 at the worst point, with the crossing 8% higher. The planted fault on OPA2's Miller capacitor (0.2 pF for 2 pF) still takes the margin to 18 to 25 degrees.

- VDD stepped from 3.0 to 3.3, 3.6 and 3.3 V with 1 us edges moved the CLK period by up to 8.07% at tt (supply bench, `signoff sim signoff/lubtick.toml supply --corner tt`, on the netlist of 1172871 with d2s's sink changed). The deviation followed the slope of VDD, not its level: VCOMP fell 18 mV on each rising edge (0.3 V/us) and rose 22 mV on the falling one. The same run with the VDD wave on one block at a time and the rest on a quiet 3.0 V (`make supply-paths`) gave 7.74% for tpc, 0.76% for replica_amp and 0.30% or less for each other block. OPA2's input pair sat in an n-well on VDD, and each 450 um2 gate's capacitance to the well fed the ramp into the divider tap and the sensor node, where 17 nA or 5 mV is 2% of frequency. The pairs of OPA2 and OPA1 now sit in wells tied to their tails: 0.61% at tt and 0.55 to 0.61% at slow and fast (`signoff sim signoff/lubtick.toml supply --corner slow,fast`), with the TPC margin at 59.7 to 72.7 degrees (loops bench, five locked corners).
- With the wells on the tails, the wake at tt took 1.5 us longer (READY 19.51 us against 18.04 us on the netlist of 1172871, clock bench at tt): VCS sat at 0.09 V when por_n rose, and the ring's first edge came 2 us later. OPA2's tail rises with VREG during the wake, and the pair's gate capacitance, now to a well that rides on the tail, carried vtp above VREG before the sensor had its current, so OPA2 held VCOMP at VREG, as in the entry above on READY at 27.1 us. vtp is now also held at VSS until PTAT_GOOD rises (tpc gains that port): READY 18.07 us at tt and 21.48 us at slow, -40 C, 3.6 V, where it was 21.62 us before the wells were moved.

## Clock path and wake logic (d2s, out_drv, wake logic)

The figures in this group come from the d2s, wake and gate benches at the corner named, and from the logic bench.

- READY fell only 0.19 ns after CLK at tt, because RDY and CLK_EN leave their latches together. A delay of about 2 ns was added before the READY driver.
- With a 1/1 um diode, the IB pin of d2s sat only 0.46 V below VREG at fast, too little for a cascoded sink. A 0.5/1 um diode gives 0.555 V.
- ngspice's vlnggen accepts only .v files and builds in the current folder. The Makefile repeats its steps into `build/cosim`.
- Verilator gives a NOLATCH warning on an always_latch with a clear, which stops the build. The co-simulation build passes `-Wno-NOLATCH`.
- The plan made READY = ready AND clk_en while ready clears at once on pd_lv, so READY fell while the last CLK high phase still ran. READY now comes from a second latch with the gate's window (review finding R12).
- The first gate bench took 4.2 minutes at slow on one thread. It gave each PD step three clock periods after a 5 us lead-in, with a 0.5 ns step limit, and wrote 88,000 time points. The kit's devices cost about 3 ms a time point even in this small circuit. Each step now takes two periods and the lead-in is 2.8 us. The step limit matters little, because most points sit at the clock edges: at 1 ns the run wrote 43,700 points and at 2 ns 36,800, in 170 and 161 s on the loaded machine. The bench uses 1 ns and takes about 2 CPU minutes a run at slow and at fast. A reltol of 1e-3 halved the time again but moved the latch's closing point by about 13 ps and the narrowest pulse by about 20 ps, so the bench keeps the configuration's 1e-4.
- A gate bench run with no step limit (slow, 12 steps) had not finished after 15 minutes and was stopped. We did not find where ngspice spent the time. The bench keeps the 1 ns limit.
- A check run of the gate latch with POR_N held high and no preset stopped at 1.33 us at slow with "timestep too small" (trouble with node vdd), while clk_en stood at 0.79 V and VREG was still rising. The latch started balanced, and we did not find why the solver stalled there. With the bench's preset (the storage node 0.1 V above its inverse while VREG is 0) the same check finished and the latch powered up at 1, which is the state that the VREG ramp case needs.
- The first reset test counted 70,648 unknown output samples, all in the four starts that hold clk_osc low and stopped under reset, and the logic bench failed once at power-up with READY rising to X (`benches/logic.sh`). The bench gave the logic's inputs their power-up levels in their declarations, which raise no event, so the rise of `clear` from X at time 0 raced the start of the always_ff processes, and the ready flop never saw its clear. With the ring held while por_n is low, no clock edge cleared it either, and the rdy latch passed the X on when por_n rose. The clear is a level in silicon, so the logic is unchanged. Both benches now set the power-up levels after a zero delay, once every process waits on its events. The reset test still finds a missing clear: with ready's asynchronous clear removed it counted 64,008 unknowns, and with rdy's por_n clear removed 2,528.
- Icarus 13 stops on a variable declared `automatic` inside an initial block ("Overriding the default variable lifetime is not yet supported"). The PD step offset is a module variable.

## Benches and integration

- A default `.param vdd=...` in a deck comes after the corner's own parameters, and ngspice keeps the last definition, so a corner's supply was overridden. No deck sets vdd.
- The clock bench drove CLK from the load buffer's output, because the kit's sg13g2_buf_2 takes its ports as X A VDD VSS. The buffer instances now follow that order.
- The first clock bench did not finish in 10 minutes. Its PD stimulus was built from behavioural sources with hard steps, which ngspice followed with tiny steps and a "timestep too small" at a larger maximum step. The stimulus is now event-driven logic with 1 ns bridge edges, and the run stops on the sequencer's own finish signal after a count of cycles.
- The clock bench took 8.5 minutes at tt against a 2 minute target. Device evaluation takes 87% of the run (ngspice's own counters), the ring needs about 400 time points a cycle, and the wake-up alone is about 17 us of simulated time. A looser reltol of 1e-3 stopped with "timestep too small", and the KLU solver and a larger maximum step changed the time by less than 25%. The first fix shortened the first PD pulse to 10 ns, so the analog kept running and only the count restarted, which left the run at 8.6 minutes with two wakes. The bench now runs one wake and moves the PD pulses to the pulses bench, which gave 5.0 minutes with the same figures. The 400 points a cycle come from ngspice itself, which lowers trtol from 7 to 1 whenever XSPICE devices are present (the log line "Reducing trtol to 1"). The control variable xtrtol sets it back. At trtol 7 with the old 10 ns step limit the ring stalled and READY never rose, so the step limit is now 1 ns. The runs below are the one-wake bench at tt, 3.3 V, 27 C on one thread, against a finer run at 690 points a cycle. The bench keeps trtol 3, because trtol 7 leaves less than a quarter of the 0.1% margin. The 1 ns limit also costs about 1000 points a microsecond while the ring is off, which is a fifth of the run. We did not go down to the planned 100 to 150 points a cycle, because 230 points a cycle already move the frequency by 0.08%.

  | Step control | CPU time | Points a cycle | freq_mhz | Against the finer run |
  |---|---|---|---|---|
  | trtol 1 (forced), 10 ns limit, two wakes (old bench) | 8.6 min | 400 | 8.0742 | +0.09% |
  | trtol 1 (forced), 10 ns limit | 5.0 min | 400 | 8.0742 | +0.09% |
  | trtol 7, 10 ns limit | 0.65 min | none | ring stalled | |
  | trtol 7, 1 ns limit | 3.3 min | 230 | 8.0606 | -0.08% |
  | trtol 3, 1 ns limit | 4.2 min | 285 | 8.0675 | +0.01% |
  | trtol 1, 0.25 ns limit and step (finer run) | 8.3 min | 690 | 8.0668 | |
  | trtol 3, 1 ns limit, 18 cycles after READY (the bench now) | 4.3 min | 285 | 8.0678 | +0.01% |

  Repeated on the bench as committed, the bench gave 8.0678 MHz in 4.1 minutes and a finer run of the same
  sequence (trtol 1, 0.25 ns limit and step) gave 8.0671 MHz in 8.9 minutes, so the two lie 0.009% apart.
- The measurement counted a violation on the second wake, because por_n stays high through a short PD pulse. The count now starts where its clear is released, at por_n rising or at PD falling.
- The clock bench's case of PD rising in a low phase raised PD 47 ns after a CLK rise. At 8 MHz the high phase lasts 62 ns, so PD rose 11 ns before the CLK fall, in a high phase again (the clock bench at tt, -40 C, 3.0 V). The pulses bench times that case 30 ns after a CLK fall, which lies in the low phase over the whole frequency range.
- The first pulses bench raised PD for the 1 us power-down on the CLK fall right after the 20 ns pulse. READY had not fallen yet, so the counter still armed the next stage, and the wake after the 20 ns pulse never reached READY (the pulses bench at slow, one violation). The stages timed from a CLK fall are now armed on the CLK rise before it.
- signoff refused the pulse-width sweep, because the pulses bench used its width parameter only inside an expression (`{10n + pulse_ns * 1n}`) and signoff wants each swept parameter to appear as `{NAME}`. The width is now `pulse_width` in seconds, and it delays the pulse's end from its start.
- `.ci/run` on a clean clone took 44 minutes with the spread bench from the operating point (CI run of commit 9d86b40), against 30. The sign-off starts the benches in the order in which the rows name them, the locked rows first, so the pulses bench's two runs (12 and about 16 minutes on one thread) started 27 minutes in. Including a file with the pulses rows ahead of the locked file did not move them (the next CI run started the clock runs alone), so that file was dropped. The pulses bench has to become shorter, or start its long runs earlier by another means; not yet done.
- The clock bench at tt took 7.5 CPU minutes alone after the resizing for mismatch, against 4.1 before (`signoff sim signoff/lubtick.toml clock --corner tt --at temp=27 --at vdd=3.3 -j 1`). The cause was the charge tolerance of 1e-15 C that had been set for every bench to end the "timestep too small" stops of the startup and ptat benches: at ngspice's default of 1e-14 C the same run took 4.85 minutes and gave 7.953 MHz against 7.960 MHz (0.09%). The tighter tolerance is now set in the startup and ptat decks alone; with it there, their runs at slow and fast_highrc finished (`signoff sim signoff/lubtick.toml startup ptat --corner fast_highrc,slow`).
- After the two mends above, the sign-off's critical path was still the pulses bench: its run at slow takes 12 minutes alone and starts only once the locked rows' 21 clock runs and 30 spread samples have been handed out. The spread bench now stops at the 24th clk_osc rise and measures cycles 8 to 24: over the 30 locked samples each frequency moved by +0.051% (standard deviation 0.018%) against cycles 16 to 32, and sigma/mean from 1.3398% to 1.3434%, at 0.9 instead of 1.4 minutes a sample (`signoff sim signoff/lubtick.toml spread --corner tt -j 5`, both windows on the same netlist). Starting the pulses bench from the operating point, as the spread bench does, failed: ngspice found no DC operating point of the whole macro at slow (gmin and source stepping both failed, also with 1000 iterations and 100 steps each), so the pulses bench still wakes from power-down. A 2 ns step limit instead of 1 ns saved no measurable time on the pulses bench at slow (12.3 against 12.0 minutes) and moved the clock bench's frequency by 0.07% at slow, -40 C, 3.6 V, so the limit stays at 1 ns. With the three changes, `.ci/run` on a clean clone of commit 05f41d3 took 28.5 minutes, the pulses bench's run at slow ending the specification check.
- With the model's planted fault, the faults check reruns the model bench at tt after the specification check, about 1.5 minutes more at the end of a CI run that already took 28.2 minutes (CI run of commit 4fdac55). The pulses bench's four wakes in one run were still the critical path, so its three pulse cases now run side by side (parameter case, each run a power-up wake and one case): the longest run, slow with the 1 us power-down, takes 6.9 minutes against about 12, with the same figures (0 violations, READY 20.807 us at slow; `signoff sim signoff/lubtick.toml pulses --corner slow,fast -j 6`).
- The first pulse-width sweep after that change started 36 runs instead of 12 (`make pulse-sweep`): signoff sim takes a bench's parameters from the rows' `at` values unless `--at` names them, so each width ran at case 1, 2 and 3 with sweep=1, and at cases 1 and 3 that left no stage with a pulse. The sweep was stopped, the sweep parameter was dropped, and the sweep now runs case=2, which is stages 2 and 4 alone; it then gave 12 runs, all passing.
- The ptat bench's rppd check first took operating points after its transient. Its PWL supply reads 0 V at DC, and with a DC value of 3.0 V the operating point failed, fell back to a transient op and left ptat_good low. The check now runs two 40 us transients of its own (rp_check = 1), one at each sheet resistance.
- The first loops bench with the two-pass operating point printed no figure: its measures read the plots `ac1`, `ac3`, `ac5` and `ac7` by name, and after the first pass and `reset` ngspice named the first AC plot `ac2`. Each series run now keeps its plot's name (`set tv_plot = $curplot`) and the measures read `{$tv_plot}.tv`.
- `make compensation` printed the worst point of the map as fs_lowrc at -20 C while `doc/compensation.md` gave 125 C: the loop over the locked corners reused the name of the worst point's temperature. The loop has a name of its own; the file was right.
- `.ci/run` on a clean clone of d912cea took 37.2 minutes (the macro's specification check 2083 s, 255 minutes of runs side by side on 8 cores, 97% of the cores busy), against the 30 minute aim. This machine runs the earlier netlist's spread sample in 62 CPU s against the 54 s recorded before, and the clock runs took 5 to 8 minutes each under full load against 4.9 minutes alone before. ptat's pair written as 33 instances of one unit each made a lone spread sample 19% slower than with the earlier ptat (73.7 against 62.4 CPU s; collapsing tpc's resistor strings saved only 2%). Each side of the pair was then written as one device of its units' fingers (same i_ptat, and the same mismatch in the kit's model, whose threshold sigma scales with a side's whole gate area): a lone sample took 63 s, but the CI run of c616e20 still took 35.9 minutes with the same 255 minutes of runs, and the loops bench's first pass failed there with "timestep too small" at sf_lowrc, -40 C, 3.0 V. That change was taken back. Listing the project's long rows first (pulses, the interior point, ring_start, the gate bench) is kept. The CPU budget of the sign-off (review finding E5) stays open for the next piece of work.
- The supply bench's first run counted 63 clk_osc cycles to READY and reported a violation (supply bench at tt). The run starts from the operating point with clk_osc high, and the co-simulated logic, whose inputs start low, counts that first point as an edge. The measurement now counts it too, and a test holds it.
- `.ci/run` on a clean clone of 28990ba failed in the main job: `signoff sim` at tt judges every row of the clock bench at that point, pd_current among them, and the clock run at tt no longer printed pd_ua, because the settled power-down windows are taken only at 125 C and 3.6 V. The main job now sets pd_settle=1, so its run takes both windows and prints pd_ua (6.6 nA at tt) and the transient after PD rises.
- The runs of the specification check added up to about 255 minutes before the supply bench, the power-down windows and the main job were added (CI run of 0534263). ngspice spends 84% of a clock run in device evaluation (207 of 247 s at tt alone, netlist of 1172871) at 3.1 Newton iterations a time point, and the 1 ns step limit keeps about 1000 points a microsecond while the ring is off. On that run, against a finer run (trtol 1, 0.5 ns limit, 7.9229 MHz): gear at trtol 3, as the benches were, gave 7.9209 MHz in 151k iterations; gear at trtol 7, 7.9158 MHz in 127k; trapezoidal integration at trtol 7, 7.9224 MHz in 106k; gear with reltol 3e-4 at trtol 7, 7.9140 MHz in 103k; a 2 ns limit moved the frequency by +0.16% and a 10 ns limit by +0.08 to +0.18%; reltol 1e-3 left READY low; KLU saved 4%. The clock, spread, supply and pulses benches now integrate by trapezoid at trtol 7, and the header keeps gear for the other benches. On the current netlist that moved the clock bench by +0.02% at tt in 30% less time, left the counts and violations of the pulses bench at slow, case 3 as they were with READY 0.4% later, and moved the supply bench's deviation from 0.614 to 0.606% at tt. The runs of the specification check now add up to 161 minutes and `.ci/run` took 24.4 minutes (CI run of 8068efd).
- With ptat, tpc and replica_amp drawn, the loops bench gave no figure at any point (`signoff sim signoff/lubtick.toml loops --corner tt`): ngspice stopped on a .nodeset syntax error. The extraction renames every device and the nets that it cannot tell apart, so the first pass's seeds on the nodes inside ptat's and tpc's resistor strings and on the mirror-image replica cells' tails read nothing, and tpc's filter resistor, which the bench opened with `alter` by its schematic name, was no longer there. tpc now has a port on each side of its filter's far end (TAPF, the filter, and INP, OPA2's input), joined at the level above, and the bench breaks the TPC loop between them. Only nets that keep their names in both netlists are seeded. The TPC margin read 58.3 degrees at worst over tt, slow_lowrc and fast afterwards (`signoff sim signoff/lubtick.toml loops --corner tt,slow_lowrc,fast`).
- The model bench then stopped at every corner with "subcircuit tpc has no resistor XRl" (`make logic-fits`), because it copied the resistor strings by their instance names. It now finds each string by its two end ports (Rl from IPTAT to VCOMP, Ru, Rg and Rp likewise) in the schematic or the extraction alike, and tests hold both.
- `make datasheet` stopped on the first run with all four blocks drawn ("build/signoff/ptat: the report has no items of faults"), because it read the planted-fault items of every drawn block's run, and ptat, tpc and replica_amp have no fault of their own, so their reports give the check as n/a. The datasheet now leaves out a run whose faults check is n/a and still fails on any other run with no fault items.
- With the compensation core drawn, `.ci/run` on a clean clone of cc5f671 took 53.1 minutes against the 30 that CI aims at (24.4 before), and the runs added up to 339 CPU minutes (161 before). Magic extracts every 10 um finger of ptat's 33 units and 30 dummy units as a device of its own, 256 PMOS where the schematic has 33 four-finger devices, and 120 of them are shorted dummies that are evaluated at every time point. One clock run at tt took 349 s with all four blocks drawn, 216 s with ptat from its schematic, 317 s with tpc from its schematic and 186 s with osc_core alone drawn. Not mended here: fewer dummy fingers, or dummies that the extraction leaves out, change the drawn matching and belong to the next piece of work (review finding G1).

## Wake logic flow

The figures in this group come from `scripts/flow.py` (the flow bench) at the kit's slow and fast Liberty corners.

- The first floorplan, a 55 um square core, stopped in the power grid with PDN-0185. The platform's TopMetal2 straps need 13.6 um of offset and 40 um of strap width, and the core had 52.9 um after it snapped to the rows. The core is now 70 um square.
- The first routed block read exactly 0.000 ns of setup slack at both corners, with a warning that both latch enables carried two clocks. The timer checked each gate latch against clk_osc as well, which opened it at the clk_osc fall, 2 ns before the window really opens. The ready flop's data arrived 1 ns after that edge, so the latch borrowed time and the slack read zero. A generated clock on the latch enables now opens them at the clk_dly fall and closes them at the clk_osc rise. The warning is gone, and the setup slack is 1.827 ns at slow and 1.816 ns at fast.

## Layout

The figures in this group come from `signoff run signoff/BLOCK.toml` (DRC, LVS, extraction and the block's own bench at tt) on the drawn block named.

- The first ring bench set VCS at 0.6 V, which was a guess. The tails carried about 1 uA, the ring never swung, and the run gave no figure. VCS and VCTRL now sit at the replica loop's operating point at tt (replica_amp with the osc_core schematic, vcomp at 0.433 V), which is 0.800 and 0.433 V, and the schematic runs at 8.06 MHz there.
- The kit's DRC deck reported Pin.e and Pin.f_M3. The VSS and VREG pin rectangles started at the row edge, 0.13 um outside the Metal1 of the tie rails, and the POR_N pin ran past the end of its short track. Every pin is now drawn inside its metal.
- The first drawn core ran at 7.41 MHz on the ring bench, against 8.06 MHz from the schematic (-8.0%). Each ring node carried 30 to 39 fF of extracted wiring, and 6 to 9 fF of that was coupling to its complement on the next Metal3 track 0.5 um away, which the stage sees twice. The tracks now run 0.2 um wide at a 1.4 um pitch, with a quiet net (VCS, VREG, VREP, VCTRL, POR_N) between ring nodes wherever one is left. That gives 26 to 31 fF a node and 7.62 MHz (-5.4%). Most of the rest is the fringe of the 70 to 110 um long tracks that close the ring and reach the dummy on stage 2. The shift is still open, because the macro's schematic runs at 7.96 MHz at tt and would fall to about 7.5 MHz with this core, below the specification's 7.68 MHz. Taking 28 fF off each node, for example with cap_cmim plates of about 3.3 um instead of 5.4 um (estimated from the kit's 1.5 fF/um2, not simulated), would bring it back. The remaining 5.4% was recovered by trimming the cap_cmim plates from 5.4 to 3.4 um (44 to 18 fF): the ring bench on the extraction gave 8.159 MHz at 3.2 um and 8.120 MHz at 3.4 um, and the whole macro 8.002 MHz at tt on the extracted core (clock bench).
- The first tests of the layout rule script placed every N+ area straight beside its tie, so a copy of the script that grew the ties with KLayout's default sizing instead of a circle passed them all. A case at 45 degrees, 15 um by 15 um from the tie's corner (21.213 um), now holds the distance to Euclidean.
- The mended osc_core (tails as 16/8 um units in one row) failed TGO.e 21 times: the units sat 10 um apart, which left 0.78 um between their thick-oxide regions, and the deck wants regions closer than 0.86 um merged. One thick-oxide region now covers the tail row.
- The same run failed Cnt.b and M1.b at the four corners of the new substrate ring. A 1 um wide ptap1 PCell as long as the ring's side puts its first contacts 0.09 um from its ends, 0.17 um from the contacts of the ring's top and bottom pieces, and its Metal1 left a 0.07 um notch there. The sides now stop 0.5 um short of the ends, and plain diffusion, pSD and Metal1 close each corner. replica_amp's ring was drawn the same way from the start.
- The planted track-pitch fault stopped in the layout script instead of DRC, which signoff counts as no catch: the tail row's placement search, which then shared the track pitch with the main channel, found no place clear of the input risers at 0.4 um. The tail channel has a pitch constant of its own, and the fault, a slip in the main channel's pitch, reaches DRC.
- tpc's first LVS reported a source that reached the rest of its net only through the substrate: the NMOS tie rail and the rail under the capacitors met the ring only through the substrate, and the NMOS rail, drawn before the row's length was known, stopped short of the last switch's source. Each inner rail now joins the ring in Metal1 and is drawn after its row.
- tpc failed Gat.b at the sensor: 1 um poly necks under its 4 um fingers left 0.12 um notches between the finger ends and the gate bar. Every finger now runs at full length down to the bar.
- tpc failed M1.b at the inner corners of its ring, where the ptap1 pieces abut with their Metal1 inset, and M3.b in its channel, where two via pads 0.56 um apart on a 0.2 um track made a notch under 0.21 um. One Metal1 band now covers the whole ring, and tpc's tracks are as wide as the pads (0.4 um).
- replica_amp's first run failed NW.e1: its n-wells ended 0.6 um beyond the VDD and ntail tie rails, which sit in thick oxide and need 0.62 um. Each well now ends 0.8 um beyond its rail.

## Model

The figures in this group come from the model bench (`signoff sim signoff/lubtick.toml model`) at the corner named.

- Icarus stopped with a syntax error on the model's soft-start reference, which was named `soft`, a keyword of SystemVerilog (soft constraints). It is now `soft_ref`.
- The first run at tt stopped in the ptat and tpc deck with "no such device or model name vreg_src", because the decks altered their forcing sources by the name of the node behind them. They now alter the instances (`alter vreg`, `alter vcomp`).
- The first fit held the ring's charge per volt C at its value from the two ring transients at the corner's own temperature, and took only the DC quantities at -40, 27 and 125 C. The bench agreed within 0.11% at every corner, but the model's temperature sweep did not: fitted at tt, 27 C, it ran at 8.82 MHz at -40 C and 6.91 MHz at 125 C, against 8.19 and 8.05 MHz from the transistors (+7.7% and -14.1%), and the fast corner's fit was 28% high at -40 C. C itself moved from 0.285 pF at -40 C to 0.232 pF at 125 C at tt, because the gate loads' inversion over the swing follows their threshold. C and its slope in dV are now fitted at every temperature from their own ring transients, which costs about 45 CPU seconds more a corner.
- The first power-cycling record gave READY 0 us and a count of 0 after PD pulses of 2 to 20 ns in a high phase, and after 2 ns in a low phase. The testbench timed the wake as soon as PD fell, while READY was still high until the gate closed at the end of the phase. It now waits up to 200 ns for READY to fall and fails if it does not.
- The first run of the logic bench around the model failed at tt, slow and fast: READY never rose on the power-up wake (two failures at each, `signoff sim signoff/lubtick.toml logic`). The model set por_n low at time 0 and drove pd_lv from PD by a continuous assignment, so the wake logic's clear was already high before its flops waited on it, and the wake count stayed unknown until the first PD pulse. The model now sets pd_lv and por_n after a zero delay, as the earlier stand-in of the logic bench did, and the bench passes at all three fits.
- The model bench stopped with "tpc deck at -40 C: no r_ptat_xrp4" on a copy of the macro with a wider ptat output mirror (the planted mirror fault, at tt). ngspice's note on gmin stepping, on stderr, had landed inside the echoed line `r_ptat_xrp4 = ...` in the shared log and cut its name. Each deck's stderr now goes to a file of its own, values are read from stdout only, and errors and the temperature are still looked for in both; a test with a stand-in ngspice that writes such a note mid-line covers it.
