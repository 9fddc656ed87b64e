# Lubtick

Lubtick is an 8 MHz on-chip clock source for an automotive body-control microcontroller, built as a hard
macro on IHP SG13G2. It needs no crystal and no trim, runs from 3.0 to 3.6 V over -40 to 125 C, and has a
defined power-down and wake-up. Its frequency is held by feedback temperature and process compensation
(TPC) of a three-stage differential ring oscillator, after "Temperature and Process Compensated Clock
Generator Using Feedback TPC Bias" (Lee, Shmilovitz, Hsieh and Wang, ICICDT 2012).

Every block is hand-written SPICE on the kit's devices, and the wake-up logic is SystemVerilog
co-simulated in ngspice. The compensation adds a process-independent temperature term to the paper's
threshold sensor: a weak-inversion Delta-VGS current (ptat) is injected into the TPC divider tap and sets
the gate of the sensor's current source, so that the sensor's process gain grows with temperature as the
ring needs. Every sg13_lv device is drawn in fingers of 10 um or less, the widths that the kit's model covers,
and every ratio resistor is a string of straight rppd unit strips of one width. The ring core (osc_core) and
the compensation core (ptat, tpc and replica_amp) are drawn, and the macro's rows simulate their extraction
(capacitance only). The bias, regulator, pd_ctrl, d2s and out_drv are still simulated from their schematics
with estimated wire loads.

## Block diagram

```
 VDD ──┬───────────────────────────────────────────────────────────────────┐
       │ pd_ctrl: PD ──> PD_HV (VDD level), PD_LV, POR_N, POR_HV            │
 PD ───┤                                                                   │
       │ bias: cascoded rppd beta multiplier ──> 2 uA sinks, BGOOD          │
 VBG ──┤ regulator: sg13_hv pass, Miller cap from VREG ──> VREG 1.2 V ─────┤
       │                                                                   │
       │ ptat: sg13_lv PMOS units, 3 against 30, Delta-VGS / tpc's Rp       │
       │       ──> IPTAT (into the tap), IGATE (4 copies), PTAT_GOOD        │
       │ tpc: source gate at a VREG + Rth IGATE ─ sensor in 10 um fingers   │
       │      OPA2 ─ Ru, Rl, Rg divider, IPTAT at the tap, Rp ─ NMOS        │
       │      ──> VCOMP, with Cf across Rl                                 │
       │ replica_amp: OPA1 sets VCS so that VREP = VCOMP                    │
       │ osc_core: 3 delay cells, start switch, 2 dummies, buffer,          │
       │           replicas, VCTRL copies ──> OUTP/OUTN                     │
       │ d2s: crossed comparators, mirrored output ──> CLK_OSC             │
       │ wake logic (SystemVerilog): 64-cycle count, gate latches          │
       │ out_drv: CLK_OSC delayed 2 ns AND CLK_EN ──> CLK, READY ──────────┼──> CLK, READY
 VSS ──┴───────────────────────────────────────────────────────────────────┘
```

The pins and the operating conditions are given in `doc/datasheet.md`.

## Results

The results table, the datasheet and the wake-up plot are written by `make datasheet` from one whole sign-off
run, for example `make datasheet RUN=build/signoff/lubtick NAME="the CI run of abc1234"`, with the drawn blocks'
runs beside it (`build/signoff/osc_core`, `ptat`, `tpc` and `replica_amp`). The limits are read from the configuration.

<!-- results: written by make datasheet (scripts/datasheet.py) -->
Figures of the CI run of cc5f671, which ended in SIGNOFF OPEN.
The drawn cells (osc_core, replica_amp, ptat and tpc) are simulated from their extraction, and every other block from its
schematic with estimated wire loads. Typical is tt, 3.3 V, 27 C, and the worst is taken
over the corners tt, slow, fast, slow_lowrc and sf_lowrc
at 3.0 and 3.6 V, -40 and 125 C.
The whole sign-off table, the pins and the figures at each corner are in `doc/datasheet.md`.

| Figure | Limit | Typical | Worst | Met |
|---|---|---|---|---|
| Frequency at tt, 3.3 V, 27 C | 7.68 to 8.32 MHz | 7.943 MHz | - | met |
| Untrimmed error over corners | at most 7% | - | 3.63% | met |
| Error at the worst interior point of the compensation table, sf_lowrc, -20 C (project goal) | at most 7% | - | 3.21% | met |
| Frequency sigma/mean under mismatch (30 samples at tt) | at most 1.5% | 0.99% | - | met |
| Duty cycle | 45 to 55% | 50.42% | 50.3 to 50.94% | met |
| PD falling to READY | at most 25 us | 17.97 us | 21.51 us (slow temp=-40 vdd=3.6) | met |
| Period error after READY | at most 2% | 0.2468% | 0.5983% (slow temp=125 vdd=3.0) | met |
| CLK and READY invariant breaches | 0 | 0 | 0 (tt temp=-40 vdd=3.0) | met |
| Regulator phase margin | at least 45 deg | - | 73.66 deg (slow temp=-40 vdd=3.0) | met |
| TPC loop phase margin | at least 45 deg | - | 58.31 deg (slow_lowrc temp=-40 vdd=3.6) | met |
| Replica loop phase margin | at least 45 deg | - | 68.58 deg (fast temp=-40 vdd=3.6) | met |
| Frequency change per change of VBG at tt, 3.3 V, 27 C (project row) | at most 0.5 %/% | - | 0.00713 %/% (tt) | met |
| i_ptat against 1/Rp between the rppd corners at ss (project row) | at most 0.3% | - | 0.2486% (slow rp_check=1 temp=-40) | met |
| Period deviation while VDD steps and ripples (project row) | at most 2% | - | 0.8576% (slow) | met |
| CLK and READY invariant breaches while VDD steps and ripples (project row) | 0 | - | 0 (tt) | met |
| Active VDD current at tt, 3.3 V, 27 C | at most 0.45 mA | 0.200 mA | - | met |
| Power-down VDD current at ff, 3.6 V, 125 C | at most 2 uA | - | 0.0197 uA | met |
| Real-number model against transistors, frequency | at most 1% | 0.0776% | 0.0986% (sf_lowrc) | met |
| Wake logic: bench failures around the model, unknowns after reset | 0, 0 | - | 0, 0 | met, met |
| Wake logic flow: routing violations, setup and hold slack at slow and fast (5% derate) | 0, at least 0 ns | - | 0, setup 1.827 and 1.816 ns, hold 0.375 and 0.129 ns | met |

Frequencies and the period error after READY are read about 2 us after READY, before the clock has settled. At the hot
corners the settled frequency is higher, and the period error against it is larger. The stretch goal of 4% is missed.
<!-- end of results -->

A sign-off that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`, and `.ci/run` passes on it.
The project's own row on i_ptat's settling was missed after four attempts (see `doc/failures.md`) and is listed
there. Every part of the specification is built. The datasheet gives the items that did not pass, the stretch margin of the untrimmed
error and what the sign-off saw of each planted fault (see Planted faults below). The frequency sigma is
estimated from 30 samples, so it carries a sampling error of about 13% of itself. A device added to the netlist
draws a new set of samples, and the figure moved from 1.48% to 1.34% when the vtp reset device was added, and to
1.10% with the trimmed cmim plates and the extracted core, before the compensation was refitted (sensor in
fingers, new divider and ptat pair). The specification takes this figure from the schematic, and
`signoff/schematic.toml` runs the same 30 samples with every block from its schematic: 0.85% in the CI run of
cc5f671, against 0.99% on the four extractions in the same run.

![Wake-up and PD rising in a high phase at typical](doc/clock_tt.png)

Frequency against temperature at tt, ss and ff from the real-number model's sweep in 1 K steps, each corner at
its own fit (`make model-sweep` at commit a33609b; the check points against the transistors are in
`doc/model_sweep.md`, within 0.51%, the largest at slow, 60 C, where no block was fitted):

![Frequency against temperature from the model](doc/model_sweep.png)

### Planted faults

Each is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug; the sign-off
applies it to a copy of the project and requires the named check to fail there.

| Fault | Slip | Caught by |
|---|---|---|
| `tpc_miller_cap.patch` | OPA2's Miller capacitor drawn at a tenth of its area | row `tpc_margin` (bench `loops`) |
| `ptat_mirror.patch` | ptat's output mirror drawn 12 um wide for 10 um, about 20% more i_ptat | row `model_freq_typ` (bench `model`) |
| `gate_window.patch` | the gate latches' window taken from clk_osc alone | row `logic_failures` (bench `logic`) |
| `track_pitch.patch` | osc_core's Metal3 track pitch typed as 0.4 um | DRC M3.b (`signoff/osc_core.toml`) |

## Real-number model

`rtl/lubtick_model.sv` models the whole macro in SystemVerilog with real numbers, for Icarus and Verilator
(no synthesis). It follows the compensation equations of the circuit, and its parameters are fitted at one
corner at a time from block simulations by the model bench. It instantiates `rtl/lubtick_wake.sv` as it is,
so the count, the gate latches and READY are the real logic.

| Port | Direction | Type | Function |
|---|---|---|---|
| vdd | input | real | Supply in volts. Below 2 V the regulator stays off |
| temp | input | real | Junction temperature in C |
| pd | input | logic | Power-down, active high, asynchronous |
| clk | output | logic | Gated clock, full high phases only |
| ready | output | logic | High while the clock is valid |

The model computes, at every half period of the ring and every 10 ns of the supply states:
- tpc: dV = k (s - v_os) + Rl i_ptat - (Rl/Rg) VREG, with k = 1 + Rl/Ru + Rl/Rg, s the sensor's Vsg in weak
  inversion (with its small VREG dependence through the sensor current), v_os the systematic input offset of
  OPA2 and i_ptat = g Ut / Rp;
- the replica loop: vcomp = VREG - dV, and the tail current I = beta (dV - Vt)^2 that both loads pass at the
  replica's low level, with VCS = Vtn + sqrt(I / K);
- the ring: f = I / (2 N C dV), with N = 3 and C the charge per volt of one output, linear in dV;
- the wake-up: the bias, the VREG soft start, ptat_good and the por_n delay, each timed from the sequence deck,
  then the 64-cycle count of the wake logic and the gate, with clk_osc delayed by 2 ns as in out_drv;
- power-down: pd_hv is set while PD is high and clk_en low and held until VREG falls below the detector,
  and VREG falls with the time constant fitted from the sequence deck.

s, v_os, g, beta, Vt, Vtn, K, C and its slope are each fitted as c0 + c1 dT + c2 dT^2 around the corner's
temperature from block runs at -40, 27 and 125 C (and the corner's own). The resistor ratios come from copies of
the netlist's own rppd devices. At each temperature the ring is taken 15 mV either side of the vcomp that the
fitted TPC equation gives there, held by its start switch at DC for beta, Vt, Vtn and K, and running for C.
The parameters reach the model as plusargs (`+name=value`), one a line in `model.plusargs` of each model bench
run. The model stops with a fatal error when one is missing. The logic bench passes the committed fits of
tt, slow and fast in `benches/model/fits/` (written by `make logic-fits`), so it runs without ngspice.

The model bench (`scripts/model_bench.py`, decks in `benches/model/`) runs at each corner, in order: the wake
sequence of bias, regulator, pd_ctrl, ptat and tpc; ptat and tpc at DC; the replica loop with the held ring at
DC and the running ring, each at the two vcomp values of each temperature; and the closed loop of ptat, tpc, the replica loop and the ring at
the sequence deck's VREG, which gives the transistors' frequency. It then runs the model in Icarus for one wake
and 64 CLK cycles and prints `freq_error_pct`, the model's frequency against the transistors'.

The transistors' and the model's frequency, their difference (`freq_error_pct`, held by the row
`model_agreement`) and the model's READY time at each corner of the sign-off run are in `doc/datasheet.md`.
The transistors' frequency there is the core's from a forced VREG, without d2s and the wake, so it is not the
clock bench's figure. The project's row `model_freq_typ` holds the model's own frequency at tt to the window of
the transistors' typical (row `freq_typ`), so that a circuit change that moves the frequency shows in the model
through its fits. Its planted fault draws ptat's output mirror 12 um wide for 10 um, and on that copy the model
still agreed with the transistors within 0.08% at tt (the faults check of the CI run of 0534263). The model's
temperature sweep (`doc/model_sweep.md`) stays within 0.51% of the
transistors at -40, 27, 60 and 125 C at tt, slow and fast, and its power cycling is in
`doc/model_power_cycling.md`.

## Layout

Four blocks are drawn, each by a short script of its own in `layout/` (`make layout`). Every device is one of
the kit's PCells, made by KLayout one at a time under a lock (`layout/draw.py`, which also places the PCells
with gdstk and draws vias and labels), and each script wires its block in plain coordinates. Every block is
closed by a substrate ring, every PMOS sits at least 3 um inside its n-well, because the kit models no well
proximity, and every port is labelled on metal in the top cell.

| Block | Matching as drawn | Row on the block alone |
|---|---|---|
| osc_core | One row of cells at a 36 um pitch: the dummy on stage 1, a replica cell, stages 1 to 3, a second replica cell, the buffer and the dummy on stage 2. The replica cells sit symmetrically about stage 2, each with its replica half-cell next to the ring and a VCTRL copy outside it. Every tail is two 16/8 um units, and the 20 units stand in one row under one thick-oxide region, mirrored about the row's centre with a dummy at each end, so every tail's centroid is the row's centre. VSS reaches the tails on a 2 um tie rail joined to both sides of the ring | `ring_freq`: the ring with VCS forced at the tt replica point |
| ptat | The 3 A and 30 B units of 40/1.5 um (10 um fingers) in a 7 by 9 array on one 16 by 18 um pitch: the A units in the middle of the inner 5 by 7 block, a ring of dummy units round it, and every unit and dummy in its own identical n-well island with 3 um of enclosure, tied to its group's source (A to VREG, B to RP). The NMOS mirror is eleven 4/60 um units in one row (dummy, g, n1, g, n2, n3, n2, n1, g, g, dummy), every group centred on n3. The output mirror pair is mirrored about its centre between two dummies | `iptat`: i_ptat into 0.7 V through tpc's Rp, after a VREG ramp |
| tpc | The sensor's eight 10 um fingers beside its current source in one VREG well, above their NMOS mirror in common centroid. OPA2's pair (two 15/15 um units each) in common centroid in its own n-well on ntail, and its mirror (two 4/35 um units each) in common centroid. The 62 straight 40 um rppd strips of Ru, Rl, Ra, Rp and Rg's last unit in one row, each resistor's strips spread evenly along it (Rp's four among the others), with a dummy strip at each end; the 32 strips of 320 um of Rg and Rb in a second array, Rb's one in every four, with dummy strips at both ends. The filter's far end (TAPF) and OPA2's input (INP) are separate ports, joined at the level above, so that the loops bench breaks the TPC loop there | `vcomp_tt`: vcomp with ptat's tt currents forced |
| replica_amp | OPA1's pair (two 15/10 um units each) and its mirror (two 6.8/30 um units each) in common centroid, each row between two dummies, the pair in its own n-well on ntail and the bias in a well on VDD | `opa1_vcs`: VCS at VCOMP = 0.433 V, the loop closed through a replica half-cell |

Each block's configuration (`signoff/osc_core.toml`, `signoff/ptat.toml`, `signoff/tpc.toml`,
`signoff/replica_amp.toml`) runs the kit's KLayout DRC, LVS through Magic and netgen, the capacitance extraction
and its row on the extracted netlist. `signoff/lubtick.toml` gives each of the four its layout, so every locked
row simulates the four extractions. Their items (DRC, LVS, the extracted wiring, the rows and the planted fault
on the core's track pitch) are in the drawn blocks and the planted faults of `doc/datasheet.md`. The layout
rules that the kit's deck leaves out are measured on every drawn block by `make layout-rules`:

| Check (`make layout-rules` in the CI run of cc5f671) | osc_core | ptat | tpc | replica_amp |
|---|---|---|---|---|
| LU.b, largest distance of N+ from a substrate tie | 17.0 um | 11.3 um | 5.5 um | 8.4 um |
| Nearest PMOS to its n-well's edge | 3.0 um | 3.0 um | 3.0 um | 3.1 um |
| Wide-metal spacing | no violation | no violation | no violation | no violation |

The drawn ring's nodes carry 27 to 34 fF of extracted wiring (the CI run of 83536a3). The first drawn core ran 5.4% below its
schematic on the ring bench, and its cap_cmim plates were trimmed from 5.4 to 3.4 um, so that the wiring
takes the capacitance that they gave up (see `doc/failures.md`). With all four blocks drawn, the macro runs at
7.943 MHz at tt, 3.3 V, 27 C (row `freq_typ` in the CI run of cc5f671), against 7.926 MHz in the CI run of
8068efd with only the first core drawn. The drawn ptat, tpc and replica_amp do not move it: one clock run at
tt, 3.3 V, 27 C each gave 7.9427 to 7.9430 MHz with osc_core alone drawn, with all four, and with ptat or tpc
left out (`signoff sim` on copies of the configuration, at commit cc5f671). vcomp of tpc alone moves by less
than 0.1 mV between schematic and extraction (row `vcomp_tt`), so the compensation was not fitted again; the
compensation table was run again on the four extractions (`doc/compensation.md`).

![osc_core as drawn](doc/osc_core_layout.png)

![ptat as drawn](doc/ptat_layout.png)

![tpc as drawn](doc/tpc_layout.png)

![replica_amp as drawn](doc/replica_amp_layout.png)

## Wake logic flow

`scripts/flow.py` takes `rtl/lubtick_wake.sv` through the stock OpenROAD flow (OpenROAD-flow-scripts at
`$FLOW_HOME`) on the ihp-sg13g2 platform with sg13g2_stdcell, into `build/flow`. The settings are in
`flow/config.mk` and the constraints in `flow/lubtick_wake.sdc`. Yosys reads the RTL with read_slang, and the
flow repairs timing at both Liberty corners (CORNERS = slow fast). The script then times the routed block with
`flow/report.tcl`, one Liberty corner per OpenROAD session, on the flow's own OpenRCX extraction and with 5%
early and late derates. It prints the detailed router's violations (shorts and spacing, plus antenna nets) and
the worst setup and hold slack at each corner, and it exits non-zero on a failed step or a missing report.
The command bench `flow` in `signoff/lubtick.toml` runs it once, with no corners of the macro.

The constraints time clk_osc at 100 ns, which covers the fastest clock that the specification's 7% allows,
with clk_dly as the same clock 2 ns later. The gate latches get a generated clock that opens them at the
clk_dly fall and closes them at the clk_osc rise, as the window in the RTL does. clk_en and rdy must settle
before clk_dly rises and must not move until it has fallen. pd_lv and por_n are asynchronous, with a 5 ns bound
and no hold check.

The routing violations and the worst setup and hold slack at the slow Liberty corner (1.08 V, 125 C) and the
fast one (1.32 V, -40 C) are the rows `flow_violations` to `flow_hold_fast`, in the results table above. The
block has 32 cells after synthesis (684 um2) in a 70 by 70 um core, and the flow runs on two threads. The worst
setup paths are the bounded ones and the ready flop into the latches before the window opens, so the figures say little about the 100 ns period itself. Yosys folds the latches'
clear into their enable and data, so the flow's netlist uses sg13g2_dlhq_1 where the gate bench uses
sg13g2_dlhrq_1. The Liberty corners are the kit's, not the macro's slow and fast corners. The flow's GDS is not
checked against the kit's DRC deck, and no LVS is run, because the flow's `make lvs` fails as installed.

## Set-up and commands

The project needs the `signoff` command of this machine. It is the project's sign-off, and only a run whose
last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the list in
`signoff/pending`. The project also needs ngspice with XSPICE and d_cosim, Verilator and the IHP SG13G2 kit
under `PDK_ROOT`, which this kind of machine provides. Every other package is installed by the set-up.

| Command | What it does |
|---|---|
| `make macro` | Sets everything up, draws the four drawn blocks and runs the main job: one clock run of the whole macro at tt, 3.3 V, 27 C on their extractions, printing every clock figure and which blocks come from their extraction and which from their schematics (11.8 minutes for its clock run beside the check in the CI run of cc5f671). `.ci/run` runs it beside `make check` on its clean clone, and fails if it fails |
| `make datasheet` | Writes `doc/datasheet.md`, the results table and the run times in this file and `doc/clock_tt.png` from one whole sign-off run (`RUN`, default `build/signoff/lubtick`, named by `NAME`) and the drawn blocks' runs beside it (`DRAWN_RUNS`, by default the folders of osc_core, ptat, tpc and replica_amp beside `RUN`). It fails, and writes nothing, when a report item, figure, log or raw file is missing |
| `make check` | Sets everything up and runs the tests: pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` (this is what `.ci/run` calls) |
| `make compensation` | Runs the core bench at every MOS corner (tt, ss, ff, sf, fs) with typical, low and high R and C, from -40 to 125 C in steps of about 20 K (150 runs, 36 minutes with `-j 8` here on the four extractions), outside CI, and writes the needed against the delivered vcomp to `doc/compensation.md`. In the file there (the four drawn blocks from their extraction; its heading gives the signoff command that made it) the largest error over the map is +4.33% at fs_lowrc, 125 C, and the worst interior point of a locked corner is sf_lowrc at -20 C (+3.07%), which the project's row `freq_interior` runs on the clock bench |
| `make mismatch-shares` | Runs the spread bench with mismatch on one group of cells at a time, 8 samples each, outside CI, and writes the shares to `doc/mismatch_shares.md`. Every cell runs from its schematic there, osc_core too, because the other groups are held at their nominal values in the schematics |
| `make supply-paths` | Runs the supply bench at tt (or `SUPPLY_PATHS_CORNER`) on the whole macro and then with the VDD wave on one block at a time and the rest on a quiet 3.0 V, outside CI, and writes the period deviation and the VCOMP, VCS and VREG excursions of each to `doc/supply_paths_tt.md` |
| `make crossings` | Runs each block bench at slow, fast at 3.0 V, slow_lowrc and sf_lowrc, outside CI, and writes the figures and failures to `doc/crossings.md`. In the file there ptat_us misses its bar (16.19 to 16.72 us at fast at 3.0 V and at slow_lowrc), as in `signoff/pending`, and i_ptat's ratio to 1/Rp between the rppd corners reads 0.58% at fast, 125 C, against the 0.3% that the project's row holds at slow |
| `make model-sweep` | Runs the model bench at tt, slow and fast at -40, 27 and 125 C, outside CI, then the model's temperature sweep from -40 to 125 C in 1 K steps at each corner's own fit, into `doc/model_sweep.md` and `doc/model_sweep.csv` |
| `make model-cycling` | The same model bench runs, then the model through PD pulses of 2 ns to 20 us in a high and a low phase at tt, slow and fast, into `doc/model_power_cycling.md` |
| `make layout` | Makes each device PCell with KLayout and draws osc_core, ptat, tpc and replica_amp into `build/gds/`; the KLayout runs, one PCell at a time, take most of its time |
| `make layout-plot` | Renders each drawn block into `doc/BLOCK_layout.png` |
| `make pulse-sweep` | Runs the pulses bench with PD pulses of 2 ns to 3 us at slow and fast, outside CI, and writes the results to `doc/pulse_sweep.md`. In the file there (extracted osc_core, 702 s on six cores) every width passes at both corners, with READY 21.74 us at worst, after 100 ns at slow |
| `make logic` | Runs the wake logic's self-checking testbench and its reset test in Icarus, as the logic bench does |
| `make logic-fits` | Runs the model bench at tt, slow and fast at their own supply and temperature (about 6 CPU minutes) and writes each fit to `benches/model/fits/`, the model parameters that the logic bench uses; the files there are committed, so run it after a change to a circuit |
| `make layout-rules` | Measures LU.b (every part of an N+ area outside NWell within 20 um of a substrate tie), the distance of every P+ area in an n-well from the well's edge (at least 3 um) and the wide-metal spacing rules M1.e, M1.f, M2.e to M5.f and TM2.bR on each drawn block with `scripts/layout_rules.py`, which exits non-zero on a violation or on a missing file, cell or layer. `make check` runs it |

The set-up (`make setup`) installs the Debian packages it needs, makes a Python environment in
`build/venv` from `requirements.txt`, builds the co-simulated wake logic with Verilator (`make cosim`) and
builds the gm/ID sizing tables from ngspice sweeps (`make tables`). The ring's delay table (`make delay`)
takes about 10 minutes and is built only on request.

## Benches

| Bench | What it shows |
|---|---|
| clock | The whole macro: one wake-up, settled clock, PD rising 10 ns into a high phase. At 125 C and 3.6 V it also holds PD high for 13 us before the wake and runs 11 us after PD rises, for the settled power-down current |
| pulses | Three runs at each corner (case 1 to 3), each a power-up wake and then one case: a PD pulse of 10 ns or of 20 ns in a high phase, or a 1 us power-down of the running macro, each followed by a fresh count, and PD rising in a low phase at the end. Violations over each run, the counted cycles and READY time of each wake (case 0 runs every case in one run, and the pulse-width sweep runs case 2 at each width) |
| supply | The whole macro from its operating point at VDD = 3.0 V with PD low: after READY, VDD steps to 3.3, 3.6 and 3.3 V with 1 us edges, then carries 60 mV peak to peak at 200 kHz for one period and at 5 MHz for five. The largest CLK period deviation from the settled period and the invariant breaches (`make supply-paths` runs it with the VDD wave on one block at a time) |
| spread | The settled oscillator frequency of one mismatch sample: the macro starts from its operating point with stage 1 of the ring held at VREG, as the start switch holds it, and the last 16 of 24 periods are measured |
| loops | Regulator, TPC and replica loop gains, each loop broken where both sides keep their load (double injection), from a two-pass operating point with the ring balanced |
| startup | Bias start-up, VREG peak and device stress on VDD ramps of 1 and 100 us, and a restart |
| core | ptat, tpc, the replica loop and the ring from a 1.2 V rail: the closed-loop frequency and vcomp, then the vcomp that gives 8.000 MHz, searched in at most five steps, and the slope S there |
| replica | The slope of frequency against VCOMP |
| ring | osc_core alone, with VCS from a source at the tt operating point and VCTRL from the core's own copies: the frequency over 16 periods, on the extracted netlist in `signoff/osc_core.toml` |
| ptat_cell, vcomp, opa1 | ptat, tpc and replica_amp alone, on their extracted netlists in their own configurations: i_ptat after a VREG ramp, vcomp with ptat's tt currents forced, and VCS with VCOMP forced and the loop closed through a replica half-cell |
| ptat | i_ptat with the real bias, regulator and pd_ctrl, VDD moved from 3.0 to 3.6 V in one run |
| gate | The gate latch and READY flop built from the kit's cells, driving out_drv on a VREG behind 50 Ohm. VREG ramps from 0 with the latch preset towards 1, then pd_lv is stepped by 0.1 ns across 51 clk_osc edges. It gives the runt count, the narrowest CLK pulse, CLK pulses during the ramp and the least time from clk_en settling to clk_dly rising |
| model | The model's fit and its frequency against the closed-loop core (see Real-number model) |
| d2s, wake | The clock converter, and the output driver with the co-simulated logic |
| logic | The wake logic in Icarus at logic levels: a self-checking testbench over 41 wakes (power-up, PD in a high and a low phase, PD pulses of 2, 10 and 20 ns, PD stepped by 0.5 ns across both clk_osc edges, por_n falling while running), which prints its failures, and a reset test from an unknown state, which prints its unknown outputs. The testbench drives the logic inside the real-number model, once with each of its committed fits at tt, slow and fast (`benches/model/fits/`, written by `make logic-fits` from the model bench at each corner's own supply and temperature), and prints the sum of their failures |
| flow | The wake logic through the stock OpenROAD flow, with routing violations and slack at both Liberty corners |

Each bench runs alone with `signoff sim signoff/lubtick.toml BENCH`, at the corners of its rows or at those
given with `--corner`.

<!-- run times: written by make datasheet (scripts/datasheet.py) -->
Run times of the CI run of cc5f671, each from the run's command line to the last of its logs.

| Bench | Runs | Shortest (min) | Longest (min) | Total (min) |
|---|---|---|---|---|
| startup | 10 | 0.6 | 1.5 | 10.4 |
| ptat | 12 | 0.5 | 0.9 | 7.4 |
| bandgap | 1 | 3.2 | 3.2 | 3.2 |
| replica | 1 | 0.5 | 0.5 | 0.5 |
| loops | 20 | 0.1 | 0.2 | 2.9 |
| logic | 1 | 0.1 | 0.1 | 0.1 |
| gate | 2 | 1.8 | 1.8 | 3.6 |
| model | 5 | 2.4 | 3.0 | 13.7 |
| clock | 23 | 5.0 | 11.7 | 172.1 |
| pulses | 6 | 8.5 | 12.4 | 58.7 |
| supply | 3 | 10.7 | 11.1 | 32.8 |
| spread | 30 | 1.0 | 1.3 | 32.9 |
| flow | 1 | 1.0 | 1.0 | 1.0 |
| all benches | 115 | 0.1 | 12.4 | 339.4 |

| Check | Status | Wall time (min) |
|---|---|---|
| spec | open | 46.7 |
| goals | pass | 0.0 |
| faults | pass | 3.4 |
<!-- end of run times -->

CI aims at 30 minutes on 8 cores, and it now misses that aim. `.ci/run` on a clean clone of cc5f671 took 53.1
minutes with the main job beside the check, and the tables above are from that run, against 24.4 minutes for
8068efd with only the first core drawn. The runs add up to 339 CPU minutes, from 161. Most of the rise is ptat's
extraction: Magic gives every 10 um finger of its units and dummies a device of its own, 256 PMOS where the
schematic has 33 devices of four fingers, and 120 of them are the shorted dummies, which carry no current but
are evaluated at every time point. One clock run at tt took 349 s with all four blocks drawn, 216 s with ptat
from its schematic, 317 s with tpc from its schematic and 186 s with osc_core alone drawn (four runs side by
side, commit cc5f671). The clock, spread, supply and pulses benches integrate by trapezoid at trtol 7
with a 1 ns step limit, which took about 30% off each run (see `doc/failures.md`). The settled power-down windows
run only at 125 C and 3.6 V, where the power-down row reads them, and in the main job, and the supply bench
starts from the operating point. The sign-off hands out the benches in the order in which the
rows name them, the locked rows first, so the project's long rows (pulses, the compensation table's interior
point, the supply bench, ring_start and the gate bench) come first among the project's rows, and the pulses
and supply runs end the specification check.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written subcircuit a block, and the top level `lubtick.spice` |
| `rtl/` | The wake logic, its co-simulation wrapper and the real-number model of the macro |
| `benches/` | Plain ngspice decks, the SystemVerilog testbenches of the wake logic with their run script, and in `benches/model/` the model bench's block decks and the model's Icarus testbench |
| `flow/` | The wake logic's flow settings, constraints and timing report |
| `layout/` | One layout script a drawn block, the shared placing helpers and the KLayout PCell runner |
| `lubtick/` | The measurement and the model's fits (product code), and the kit runner for sizing tables |
| `scripts/` | Sizing tables, delay table, plots, set-up |
| `signoff/` | The sign-off configurations (the macro, and each drawn block's DRC, LVS, extraction and row), the locked limits and the pending list |
| `tests/` | pytest cases, with inputs in `tests/cases/` |
| `doc/` | Datasheet, design review, design failures |
