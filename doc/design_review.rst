Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it and who got only the
specification and the plan. Each finding below is a failing case that they worked through by hand. A
second review of the plan added S1 to S3, and R12 was found while the wake logic was built. The
compensation revision (a weak-inversion temperature term and a ring start switch) was reviewed again,
which added T1 to T5, and F1 came from reading the first cut's waveforms. The change of the sensor
source to a PTAT gate drive, made after the ring was measured, had its own review (C rows). The complete
build was reviewed again, with its netlists, benches, drawn core and first run (D rows), and so was the
plan of its revision (E rows). D9 was mended when the compensation core was drawn. That drawing changed
the plan (the VCTRL copies moved into the core's row, the tails became units in one row, and tpc gained a
port on each side of its filter's far end), and the change was reviewed by one reviewer who got only the
specification and the plan with the change (G rows). We keep each finding with its fix and the test or run
that covers it.

Most findings share one cause. The frequency moves by S = 2/ov - 1/dV per volt of error in vcomp, so
every millivolt at vcomp is booked through S.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At slow_lowrc a beta-multiplier current feeding the sensor moves with rppd, shifting
       Vsg by 5 to 10 mV and the frequency by 4.5 to 20%.
     - high
     - The sensor current is MOS-only, its Vsg a resistor-ratio fraction of VREG. The beta
       multiplier biases only amplifiers and comparators.
     - Built in ``tpc`` and ``ptat``: every term of dV is a ratio of rppd of one width. The locked
       error goal at slow_lowrc and sf_lowrc, where rppd moves against the MOS corner, and the
       compensation table, which runs every MOS corner with typical, low and high R and C
       (``make compensation``). A clock run at tt with rppd alone at wcs and bcs was not run,
       because the locked corners carry no such corner.
   * - R2
     - 2 mV of OPA2 offset was booked as 0.4%, but through S it is 1.6 to 4%.
     - high
     - Loads at ov = 0.35 V and dV = 0.75 V (S = 4.4 per volt), mismatch budgeted in mV at
       vcomp, input devices of 40 um2 or more.
     - Row ``replica_slope`` (bench ``replica``, 2 mV step of vcomp) and the locked
       ``freq_sigma`` row (bench ``spread``).
   * - R3
     - With the Miller capacitor inside the amplifier and 20 pF on VREG the regulator crosses
       near 2.3 MHz with no margin and VREG rings at each CLK edge.
     - high
     - Miller capacitor from VREG to the first-stage output, non-inverting second stage.
     - Locked ``regulator_margin`` row (bench ``loops``), row ``vreg_ripple`` (bench ``clock``).
   * - R4
     - PD rises 10 ns after a CLK rise and READY falls while CLK stays high for another 52 ns.
     - high
     - READY is gated by the clock gate, and the violation count follows the plan's definition.
     - Locked ``function_typ`` and ``function`` rows, where the clock bench raises PD 10 ns into a
       high phase. Row ``pulses_function`` (bench ``pulses``) raises PD 30 ns after a CLK fall, in
       the low phase.
   * - R5
     - Nulling df/dT at 27 C leaves a bow of 5 to 6% at 125 C.
     - medium
     - k and a are chosen together to minimise the error at -40, 27 and 125 C.
     - The compensation table from -40 to 125 C in steps of about 20 K, and the clock bench at
       -40 and 125 C at every corner (locked ``freq_max`` and ``freq_min`` rows). The real-number
       model's sweep from -40 to 125 C in 1 K steps at tt, ss and ff (``make model-sweep``,
       ``doc/model_sweep.md`` and the datasheet's frequency plot), outside CI.
   * - R6
     - pd_lv reaches the latch 0.1 ns before clk_osc rises and a sub-nanosecond runt reaches CLK.
     - high
     - The AND takes clk_osc delayed by about 2 ns, and the latch is transparent only while both
       copies are low.
     - Built in ``out_drv`` and ``rtl/lubtick_wake.sv``. Bench ``wake`` steps PD across the
       phases. Rows ``gate_pulse`` and ``gate_min_pulse`` (bench ``gate`` at slow and fast), where
       the gate latch is built from the kit's cells and pd_lv is stepped by 0.1 ns from 2 ns
       before to 3 ns after the clk_osc edge. The locked ``logic_failures`` row (bench ``logic``)
       steps PD by 0.5 ns across both clk_osc edges in Icarus, with the logic inside the
       real-number model at its tt, slow and fast fits, and its planted fault opens the latch on
       clk_osc alone.
   * - R7
     - A 20 ns PD pulse inside a high phase leaves the count at 64, so READY returns at once.
     - high
     - The count and ready clear asynchronously while pd_lv is high, and pd_hv holds until VREG
       is below the POR threshold.
     - Built in ``rtl/lubtick_wake.sv`` and ``pd_ctrl``. Rows ``pulses_function`` and
       ``pulses_ready`` (bench ``pulses``) at slow and fast, with PD pulses of 10 and 20 ns in a
       high phase and a count of 64 after each. PD pulses of 2 ns to 3 us at slow and fast in the
       pulse-width sweep (``make pulse-sweep``), outside CI. The locked ``logic_failures`` row
       (bench ``logic``, around the real-number model), with PD pulses of 2, 10 and 20 ns in high
       and in low phases, and the model's power cycling with pulses of 2 ns to 20 us
       (``make model-cycling``, ``doc/model_power_cycling.md``), outside CI.
   * - R8
     - VDD ramps to 3.6 V in 1 us with PD low and VREG follows VDD.
     - high
     - The pass gate is held at VDD until bias-good, and VREG rises under a soft start.
     - Rows ``vreg_peak`` and ``lv_stress`` (bench ``startup`` at ramps of 1 and 100 us).
   * - R9
     - While VREG ramps, OPA1 and OPA2 rail and 64 cycles pass while the loops recover.
     - high
     - por_n rises 4 us after VREG-good.
     - Row ``rail_cycles`` and the locked ``ready_accuracy`` row (bench ``clock``).
   * - R10
     - The drawn core's checks are in no configuration.
     - high
     - osc_core is drawn (``layout/osc_core.py``), has its layout key in the macro's
       configuration, and has a configuration of kind analog.
     - ``signoff run signoff/osc_core.toml`` (DRC, LVS, extraction, row ``ring_freq`` and the
       planted track-pitch fault), ``make layout-rules`` (LU.b and wide-metal spacing), and every
       locked row of the macro, which now simulates the extracted core.
   * - R11
     - The stretch rows judged an absolute window.
     - medium
     - The lock prints ``freq_error_stretch_margin_pct``.
     - Every ``signoff run`` of ``signoff/lubtick.toml``.
   * - R12
     - The plan makes READY = ready AND clk_en while ready clears at once on pd_lv, so READY
       falls while the last CLK high phase still runs (the R4 case again).
     - high
     - READY is taken from a second latch with the gate's window, D = ready, so it falls with
       clk_en after the last full high phase.
     - Bench ``wake``, the locked ``function`` rows and the locked ``logic_failures`` row
       (bench ``logic``), which fails when READY falls while CLK is high.
   * - S1
     - The MOS-only sensor current cancels Kp, so dV = A|Vtp| + B with one free setting, which
       cannot flatten both temperature and a 30 mV threshold shift.
     - high
     - Confirmed by simulation in the first cut (bench ``core``: the ring needs vcomp shifts of
       -68 mV at ss and +77 mV at ff, the first tpc gave -14 and +16 mV). Fixed by the
       temperature term of T1 and the sensor source of C0: dV = k' s + Rl i_ptat - (Rl/Rg) VREG.
     - The compensation table (``make compensation``, doc ``compensation.md``), the clock bench
       at every corner and the locked ``freq_error_pct`` goal.
   * - S2
     - CLK is unguarded while VREG rises, and a latch that powers up at 1 can pass a runt.
     - high
     - The gate latch clears while por_n is low, and a VDD-level por (POR_HV) holds CLK and
       READY low through sg13_hv pull-downs.
     - Built in ``rtl/lubtick_wake.sv``, ``pd_ctrl`` and ``out_drv``. Row ``gate_ramp`` (bench
       ``gate`` at slow and fast), which ramps VREG from 0 with the gate latch preset towards 1.
       The locked ``logic_unknowns`` row (bench ``logic``), where Icarus starts the logic with
       every state bit unknown under por_n, from 16 sets of input levels.
   * - S3
     - Nothing discharges VREG, so a restart after a short power-down waits for leakage, and
       only the first wake is timed.
     - high
     - An sg13_hv NMOS driven by pd_hv discharges VREG. The pulses bench times every wake and
       reports the worst.
     - Bench ``startup`` (restart 1 us after PD rises from the running supply: restart_por_us),
       the locked ``ready_time`` row, and row ``pulses_ready`` (bench ``pulses``), which times
       READY after PD pulses and after a 1 us power-down of the running macro and prints the
       lowest VREG while PD is high.
   * - T1
     - The kit draws every npn13G2 saturation current with a 10% sigma, so an HBT Delta-VBE
       carries 8 to 11% of frequency mismatch through the gain into dV.
     - high
     - The temperature term is a Delta-VGS of sg13_lv PMOS in deep weak inversion (``ptat``,
       2 against 16 units of 40/4 um) over an rppd Rp, with strong-inversion mirrors only.
     - The locked ``freq_sigma`` row (bench ``spread``), and the shares of each block on the
       whole macro (``make mismatch-shares``, ``doc/mismatch_shares.md``).
   * - T2
     - A linear temperature term cannot remove the bow, and the fast corner then reaches 8.5%.
     - high
     - The ring was measured first (bench ``core`` searches the vcomp for 8.000 MHz). The bow
       and a process-dependent temperature slope both remained after fitting G, c and D, so the
       sensor source was changed (C0). The fitted bow at tt stays within 2%, so no piecewise
       term is built.
     - The compensation table (``make compensation``) and the locked error goal.
   * - T3
     - An HBT collector on VDD moved i_ptat by 1.4% from 3.0 to 3.6 V.
     - high
     - ``ptat`` runs from VREG, and its output mirror on VDD is cascoded.
     - Row ``iptat_supply`` (bench ``ptat``, VDD moved from 3.0 to 3.6 V in one run, at -40 and
       125 C).
   * - T4
     - The clock bench with two wakes cannot fit 5 CPU minutes a run, so CI would take 30 to
       36 minutes.
     - medium
     - The clock bench runs one wake and ends with PD rising in a high phase. The PD pulses and
       PD in a low phase moved to the pulses bench. The spread bench starts from the operating
       point and measures 16 periods after 8 (about 0.9 CPU minutes a sample, against 4.4 after
       a wake). The charge tolerance that the startup and ptat benches need is set in those decks
       alone, since for every bench it made the clock bench 1.5 times slower.
     - The run times in the README, and the CI time of the run that it names.
   * - T5
     - The ptat cell has a stable zero-current state, with no start-up figure.
     - medium
     - A start-up injector runs until ptat_good, and ptat_good joins VREG-good in starting the
       por_n delay.
     - Row ``ptat_startup`` (bench ``startup``, both ramps and the restart). It is missed at
       14.3 to 17.5 us after four recorded attempts (16.73 us at worst after the pair's refit, CI run of
       8068efd) and stays in ``signoff/pending``: the gate on
       the mirror's diode node, which sets the settling, is what IPTAT and IGATE need for matching.
       The locked ``ready_time`` and ``ready_accuracy`` rows judge READY itself at every corner.
   * - F1
     - At tt, 27 C and 3.0 V the first cut's ring rested at its balanced DC point, with clk_osc
       stuck high and READY never rising.
     - high
     - A start switch holds stage 1's positive output at VREG until por_n rises, with a matched
       switch that is never on at the negative output.
     - Row ``ring_start`` (clock bench at tt, 27 C, 3.0 V) and the clock bench at every corner.
   * - C0
     - Measured on the ring, the needed vcomp bends by about 5e-6 V/K2 and its temperature slope
       depends on the MOS corner (+0.09 mV/K at ss, +0.21 at tt, +0.32 at ff), while the plan's
       threshold sensor has one slope at every corner. A fit of G, c and D leaves 7.2% with no
       cmim spread and 8.2% with it.
     - high
     - The sensor source's gate is a VREG fraction plus a PTAT voltage (four copies of i_ptat
       into rppd), and the sensor runs in weak inversion, so its process gain grows with
       temperature. The cmim share is 10% of each output. This changed the architecture and had
       its own review (C rows).
     - The compensation table and the locked error goal.
   * - C1
     - The change's numbers looked inconsistent by hand: with an assumed |Vth| of 0.36 V the
       200/1 um sensor would sit near 0.3 V at 1.5 uA, and dV would collapse to 0.35 to 0.47 V.
     - high
     - No circuit change. In the kit's model the sensor sits at 0.50 V at 1.7 uA (tt, 27 C), so
       dV is 0.765 V, and S is 3.9 per volt. The operating point is now given in ``tpc`` and in
       the compensation table.
     - Bench ``core`` (vcomp 0.436 V, the needed vcomp 0.437 V, S 3.9 at tt, 27 C, in the
       compensation table of the extracted core) and row ``replica_slope``.
   * - C2
     - OPA2's 3.6/16 um mirror adds 0.85 to 1 mV of input offset, so OPA2 alone costs 1.6 to
       1.9 mV at vcomp.
     - medium
     - The mirror is 8/35 um (280 um2) and the pair 30/15 um. On the core bench, tpc's mismatch
       alone fell from 0.96% to 0.51% of frequency (10 samples each). On the whole macro the
       sensor's current source, which runs near threshold, carried as much as OPA2, and it is now
       282 um2. A 900 um2 pair with 3 pF of Miller capacitance gave no gain on the locked sigma
       and slowed the wake, so it was not kept.
     - The locked ``freq_sigma`` row.
   * - C3
     - i_ptat reaches vcomp by two paths of one sign (the tap and the source gate), so 1% of
       i_ptat costs about 2% of frequency, and 0.5 um rppd matches too poorly for the ratios.
     - medium
     - Every ratio resistor of tpc and ptat's Rp are rppd at least 1 um wide. The i_ptat path
       is the largest single share: the diode of ptat's mirror moves IPTAT and IGATE at once, so
       it has two 4/60 um units and the pair runs at twice the output current, and every device
       on the diode's node is built of one unit, since the kit's current still moves with L at
       these lengths (``doc/failures.md``).
     - The locked ``freq_sigma`` row. The planted fault on ptat's output mirror (drawn 12 um
       wide for 10 um, about 20% more i_ptat), which row ``model_freq_typ`` must catch through
       the model's fits: on a copy at tt the model ran at 9.252 MHz against 9.259 MHz from the
       transistors (the faults check of the CI run of 0534263).
   * - C4
     - The TPC loop has low poles at the tap and at vcomp and may ring.
     - medium
     - The loops bench gives 51 to 60 degrees at tt, slow and fast at -40 and 125 C. In a wake
       from a discharged VREG the loop still rang for about 10 us, because VCOMP rose only
       through Rl at about 0.45 V/us. A 200 kOhm pull-up from VREG now gives XMout 4 uA more,
       and VCOMP settles within 3 mV about 6 us after VREG.
     - Rows ``tpc_margin`` and ``ready_accuracy``, and the planted fault on OPA2's Miller
       capacitor (``tests/faults``).
   * - C5
     - The cmim share is nearer 16% than 10%, so the cmim corners move the frequency by more
       than 1%.
     - low
     - No change. On the core bench of the schematic the cmim corners moved the frequency by
       about 1.6 to 1.9% either way (slow against slow_lowrc, fast against fast_highrc at 27 C).
       With the drawn core's trimmed plates (cmim share about 4%), the needed vcomp moves by
       2.2 mV from slow to slow_lowrc and by 1.9 mV from fast to fast_highrc at 27 C, about
       0.8% of frequency through S (compensation table of the extracted core).
     - The compensation table and the locked error goal.
   * - C6
     - The bow of about 2% at tt passes the plan's 1.5% bow row, and the error budget's rows no
       longer add up.
     - low
     - No piecewise term. The error goal is judged on the whole macro at every corner, and the
       core bench's spread of -2.9 to +3.8% leaves room under 7%. The 4% stretch may be missed.
     - The locked error goal and the stretch margin that it prints.
   * - C7
     - i_ptat's 0.1% supply allowance now costs about 0.26% of frequency at ss, -40 C.
     - low
     - No change. The ptat bench measures 0.03 to 0.04% from 3.0 to 3.6 V.
     - Row ``iptat_supply``.
   * - D1
     - tpc's sensor was one sg13_lv PMOS finger 200 um wide, where the kit's model is extrapolated:
       at 10 nA/um its Vsg is 0.275 V in 10 um fingers and 0.539 V as one finger, and drawn as
       ng=10 the ring stops at tt.
     - high
     - The sensor is 80/4 um in eight 10 um fingers, and every sg13_lv device has fingers of
       10 um or less. The sizing tables are taken at the 10 um finger, with a sweep of Vgs
       against finger width at a fixed current per micron (``make tables``). The operating
       point and the divider were chosen again (E1) and the compensation refitted.
     - ``tests/test_cells.py`` (every sg13_lv finger at most 10 um), the compensation table over
       every MOS corner (``make compensation``) and the locked error goal. The drawn tpc's LVS,
       which fixes the finger count, comes with the drawing of the compensation core and was not
       run here.
   * - D2
     - The loops bench opened tpc's 10 kOhm input resistor, so the divider tap drove neither it
       nor OPA2's input gate; loaded, the margin was 36 to 42 degrees at the worst corners.
     - high
     - The bench breaks each loop where both sides keep their load: the TPC loop between a copy
       of the input resistor and OPA2's input, with a double injection, every amplifier fed by
       the bias cell. Its operating point is found in two passes, with a guard on the ring's
       balance (``doc/failures.md``). A 1 pF cap_cmim across Rl adds a zero near 0.7 MHz, so the
       Miller capacitor and the wake stay as they were.
     - The locked ``tpc_margin``, ``replica_margin`` and ``regulator_margin`` rows on that bench
       at the five locked corners (59.7 to 72.7, 69.6 to 71.0 and 73.7 to 81.1 degrees in the CI
       run of 8068efd), the locked ``ready_accuracy`` and ``ready_time`` rows (bench
       ``clock``), and the planted fault on OPA2's Miller capacitor. The supply bench's rows
       (D7).
   * - D3
     - The locked corners held only tt, ss and ff MOS; the clock bench at sf with low R and C,
       -40 C, 3.0 V ran at +6.38% against typical where the locked corners gave 4.09%.
     - medium
     - sf_lowrc replaces fast_highrc in the locked corners. ``make compensation`` runs the core
       bench at every MOS corner with typical, low and high R and C from -40 to 125 C (150 runs)
       and the fit is judged over that map. Its worst interior point of a locked corner is a
       project goal on the clock bench.
     - The locked error goal at sf_lowrc (3.85% over the locked corners in the CI run of 8068efd),
       the compensation table (largest error +4.56% at fs_lowrc, 125 C), and the project's
       ``freq_interior`` row at sf_lowrc, -20 C with the ``freq_interior_error_pct`` goal (3.12%).
   * - D4
     - The frequency moved by -1.04% per 1% of VBG, mostly through the D term.
     - medium
     - With the new divider the VREG terms of dV nearly cancel (E1): 0.004% per 1% of VBG at tt
       (bandgap bench in the CI run of 8068efd).
     - Row ``vbg_sensitivity`` (bench ``bandgap``, VREG at 1.188 and 1.212 V in the closed loop
       of the core bench, at most 0.5), and its line in the datasheet.
   * - D5
     - The clock bench averaged the power-down current from 2.0 to 2.9 us, on a transient that
       fell from 2.26 to 0.92 uA at fast, 125 C, 3.6 V, while the settled current is about 17 nA.
     - low
     - At 125 C and 3.6 V the clock bench holds PD high for 13 us and runs 11 us after PD
       rises; pd_ua is the larger of the two settled currents, each 10 us after its event, and
       the datasheet gives the current 1 and 5 us after PD rises. The other runs skip both
       windows.
     - The locked ``pd_current`` row at fast, 125 C, 3.6 V, and the measurement's tests in
       ``tests/test_measure.py`` (both windows, either order, a run with one window fails).
   * - D6
     - d2s's bias cascode XMOC4 had 27 mV across it at ff, 125 C, 3.6 V against a 197 mV
       saturation voltage.
     - low
     - The cascode on IB_D2S is dropped and the comments say why. XMO4 alone has 0.564 V
       across it against 0.179 V of saturation voltage there, and copies 3.051 uA against the
       regulator's cascoded 3.063 uA.
     - The bias cell's operating point at fast, 125 C, 3.6 V (the loops bench's point),
       recorded in ``doc/failures.md``.
   * - D7
     - A 0.6 V VDD step in 1 us while running moved the frequency by 25.8%, and 100 mV of
       1 MHz ripple gave 1.64% of period jitter.
     - medium
     - A supply bench with VDD steps of 3.0, 3.3, 3.6 and 3.3 V with 1 us edges and 60 mV of
       ripple at 200 kHz and 5 MHz after READY. It read 8.07% at tt with the TPC loop at 55
       degrees or more. The path was OPA2's input wells (E3), now tied to the pair's tails.
     - Rows ``supply_deviation`` (at most 2%) and ``supply_function`` (no violation) at tt,
       slow and fast, and ``make supply-paths``, which runs the bench with the VDD wave on one
       block at a time (``doc/supply_paths_tt.md``).
   * - D8
     - ``make macro`` stopped after 46 s on a fresh clone and planned six clock runs.
     - medium
     - The target builds the set-up and the drawn core, runs the clock bench once at tt, 3.3 V,
       27 C, and prints which blocks come from their extraction.
     - ``.ci/run``, which runs ``make macro`` beside ``make check`` on its clean clone and fails
       when the main job fails.
   * - D9
     - The drawn core's replica half-cells sat at the row's ends, centred on the row rather than
       on the ring, each tail was one 32/8 um device 36 um from the next, VSS reached the tails
       on a 0.94 um rail fed from one end, every PMOS load sat 1.0 um from the n-well's edge and
       no substrate ring closed the core.
     - medium
     - The replica cells sit beside stages 1 and 3, symmetric about stage 2, with the replica
       half-cells next to the ring and the VCTRL copies (moved from replica_amp, one in each
       replica cell) outside them. The ten tails are 20 units of 16/8 um in one row, mirrored
       about its centre with a dummy at each end. VSS is a 2 um tie rail joined to both sides
       of a closed substrate ring, every PMOS sits 3 um or more from its well's edge in all four
       drawn blocks, and POR_N runs the full length of o3p and o3n between them.
     - ``signoff run signoff/osc_core.toml`` (DRC, LVS, extraction, row ``ring_freq`` and the
       planted track-pitch fault), ``make layout-rules`` (LU.b, the PMOS distance from the
       well's edge and the wide-metal spacing on every drawn block, with tests in
       ``tests/test_layout_rules.py``) and the layout plot ``doc/osc_core_layout.png``.
   * - E1
     - In 10 um fingers the sensor sits near 0.26 V, so dV would fall to 0.35 V and D would have
       to be negative.
     - high
     - The operating point was chosen again: Ru 20, Rl 22 and Rg 196 units of 10.35 kOhm
       (k = 2.21, a smaller D leg of 0.135 V, Rl/Rp = 5.5) with the sensor at about 0.7 uA. A
       divider without the D leg left 3.8 to 7% over the map's MOS corners.
     - The compensation table over every MOS corner and the locked error goal.
   * - E2
     - Between rppd wcs and bcs at ss, i_ptat moved by 1.249 against the sheet ratio 1.221,
       about 10 mV at vcomp between slow and slow_lowrc.
     - high
     - ptat's pair is 3 against 30 units of 40/1.5 um in 10 um fingers, both sides deep in weak
       inversion. slow_lowrc stays locked.
     - Row ``iptat_rp_ratio`` (bench ``ptat`` at slow, -40 and 125 C, at most 0.3%), and the
       locked error goal at slow_lowrc.
   * - E3
     - 2% of period is about 5 mV at vcomp, 17 nA into the tap or 24 mV on VREG, so a larger
       TPC margin alone cannot hold a supply step to 2%.
     - high
     - The supply bench with the VDD wave on one block at a time put 7.74% of the 8.07% on tpc
       and 0.76% on replica_amp. Both amplifiers' input pairs now sit in n-wells tied to their
       tails, and vtp is held at VSS until ptat is good, because the tail-tied well lifted it in
       the wake. The TPC loop keeps its 1 pF across Rl from D2.
     - The supply bench's rows at tt, slow and fast, ``make supply-paths``, and the locked
       ``ready_time`` and ``tpc_margin`` rows.
   * - E4
     - Rp sat in ptat while it was to be interleaved with tpc's Rl, and the ratio resistors were
       bent strips while Rp was straight, which moves Rl/Rp by about 1.1% in the kit's model.
     - high
     - Every ratio resistor is a string of straight 1 um rppd strips (40 um units of 10.35
       kOhm, and 320 um strips for Rg and Rb), and Rp is 4 units in tpc, with a port RP in ptat.
     - The LVS of the drawn tpc and ptat (``signoff run signoff/tpc.toml`` and
       ``signoff/ptat.toml``, each with its row on the block alone), the ptat row of E2 and the
       compensation table on the four extractions. ptat's 3 and 30 units and their dummies each
       sit in an identical well island with 3 um of enclosure, tied to the group's source, and
       Rp's four strips are spread among the divider's in one row of 40 um strips.
   * - E5
     - Settled power-down windows in all 21 clock runs, a supply bench that wakes at slow and
       fast and three drawn blocks' checks would take CI from 22 to 28 minutes to 32 to 36, and
       the plan's CPU table booked the pulses and gate runs at 1 minute.
     - medium
     - The power-down windows are taken only at 125 C and 3.6 V and in the main job, and the
       supply bench runs from the operating point. The clock, spread, supply and pulses benches
       integrate by trapezoid at trtol 7, which took 30% off a clock run and moved its
       frequency by 0.01% against a finer run (``doc/failures.md``). ``make datasheet`` writes the
       CPU table from each run's logs.
     - The run-time table in the README from the CI run of 8068efd (24.4 minutes on 8 cores,
       runs adding up to 161 minutes). With the compensation core drawn, CI takes 53.1 minutes
       (G1).
   * - G1
     - The change adds twelve tail units, four extracted netlists in every locked row and four
       drawn blocks' own checks, which could take CI past its 30 minutes.
     - medium
     - Not mended. The runs were measured: the CI run of cc5f671 took 53.1 minutes, with runs
       adding up to 339 CPU minutes (161 before). ptat's extraction is most of it, because every
       10 um finger of its 63 units and dummies is a device of its own (256 PMOS, 120 of them
       shorted dummies). One clock run at tt took 349 s with all four blocks drawn and 216 s
       with ptat from its schematic. Fewer dummy fingers, or dummies that the extraction leaves
       out, are the ways left, and both change the drawn matching, so they belong to the next
       piece of work.
     - The README's run-time table and CI time from the CI run of cc5f671.
   * - G2
     - The specification takes the frequency sigma under mismatch from the schematic, and the
       locked row simulates the drawn blocks' extraction.
     - medium
     - Both are run: ``signoff/schematic.toml`` lists no layout and holds the project's row
       ``freq_sigma_schematic`` (30 samples at tt, at most 1.5%), beside the locked
       ``freq_sigma`` on the extraction. The extraction keeps every drawn unit as its own
       device (tpc's pair is two 15/15 um devices), so the drawn finger width is what is
       simulated there.
     - ``signoff run signoff/schematic.toml``: 0.85% in the CI run of cc5f671, against 0.99% on
       the extractions in the locked row of the same run.
   * - G3
     - The ten tails' 100 uA flows in along the tail rail from both ends, an even profile that
       a mirrored row does not cancel, and the capacitance-only extraction cannot show it.
     - medium
     - The rail is a 2 um tie under Metal1 and now also a Metal2 strap over its whole length
       with a Via1 every 5 um, fed from both sides of the ring. Metal1 alone, about 20 Ohm end
       to end, gives about 0.25 mV at the centre. The ring's tails sit innermost and the
       replica tails next to them, so their mean positions differ by about 16 uV of that
       profile, 0.02% of tail current at gm/ID 13. No R and C extraction was run.
     - This estimate, and the layout script's strap (``layout/osc_core.py``).
   * - G4
     - Stages 2 and 3 drive outputs 144 um long and stage 1 about 108 um, so the wiring could
       pull the frequency at tt out of its window, and wire does not track the oxide.
     - low
     - The ring's nodes carry 27 to 34 fF of extracted wiring (CI run of 83536a3), and the cap_cmim plates were
       trimmed for it when the core was first drawn. The macro's rows run on the extraction,
       so the frequency at tt and the untrimmed error include the wiring. The compensation
       table was run again on the four extractions.
     - Rows ``freq_typ``, ``freq_max`` and ``freq_min`` in the CI run that the README names, and
       ``doc/compensation.md`` (``make compensation`` on the four extractions).
   * - G5
     - TAPF and INP must be joined in every netlist, and the joined net, OPA2's input behind
       10 kOhm, must not pick up a clock edge at the level above.
     - low
     - Every instance of tpc joins the two ports (the top level, the block benches and the
       model decks), and tpc's own row joins them in its bench. The INP track runs on to the
       filter's riser, so the two pins stand one track apart at the same place and the top
       level joins them with a stub of about 2 um, which has a 2 fF estimate in the top
       level's wire loads.
     - ``signoff run signoff/tpc.toml`` (its pins), the loops bench's ``tpc_margin`` on the
       extraction, and every macro row, which runs through the joined net.
