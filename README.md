# Flutail

Flutail is a self-calibrating continuous-time comparator for the analog
comparator peripheral of a low-power microcontroller, on IHP SG13G2. An nMOS
pair sits on a single-transistor tail that a replica loop holds at constant
current, so the pair's gm/I, and with it the input-referred trim step, stays
fixed while the tail drops into triode at low common mode. At every enable a
successive-approximation search sets a 7-bit current DAC in the first-stage
loads with the inputs shorted to the calibration common mode (VCM), and OUT
follows the comparator once RDY rises.

It runs from 1.08 V to 1.32 V and from -40 C to 85 C, with sg13_lv MOS, rppd
resistors and cap_cmim only. The core (input pair with dummies in a
cross-coupled quad, tail, replica and common-gate stage) is drawn, and the
other blocks are schematics.

```
            VCM
             |
 INP --[cal_switch]-- inp_g --+                 +-- trim (7-bit, nMOS sinks) <-- TRIM[6:0]
 INN --[cal_switch]-- inn_g --+                 |   d1, d2 (eq switch between them)
                              v                 v
                 core: pair on tail M0 ----> load (pMOS mirror) --d2--> stage2 --s2--> restore --+--> OUT
                       replica M0R/M1R, CG stage MA                                             |
                              ^ y (shared tail gate)                               cmp <--------+
 IBIAS --> bias --vbd, vba, vbt, vcas--> loop (Iref into x, sink at y, Cc at y)     |
 EN, CLK --> clock gate, reset synchroniser, isolation --> flutail_ctrl (on vddl) <-+
                                       cal, eq, TRIM[6:0], RDY <--
```

## Results

The datasheet (doc/datasheet.rst) describes the IP for its users, with every
figure, its plots and the model's parameters. The figures below come from the
CI job (`.ci/run`) on a clean clone of commit 21fd0c1 on 2026-12-27. Every
figure but those of the model's rows is the same as in the runs of fec99b0
and 62ebba3 on 2026-12-26, whose circuits and other benches are the same.
flutail_core is simulated from its extracted layout (Magic, capacitance only)
in every bench, every other block from its schematic (leaf cells netlisted
by xschem, with junction areas and estimated wire loads), and the logic from
its synthesised netlist of kit cells with a wire load of 1 fF for each cell
input on a net (the mean of the routed flow's extraction, design notes).
Figures from the model say so.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typ, function (wrong decisions of 12) | 0 | 0 | 0 | 0 |
| enable_to_ready | at most 8 us | 5.33 us | 5.33 us | 5.33 us |
| active_current | at most 80 uA at tt | 59.8 uA | | |
| offset_cal, offset_cal_stretch (8 samples) | at most 2 mV, 1 mV | 0.05 to 0.52 mV | 0.01 to 0.33 mV | 0.26 to 0.54 mV |
| offset_pretrim (8 samples, reported) | none | 0.41 to 3.39 mV | | |
| cm_shift | at most 2 mV | 0.009 mV | 0.046 mV | 0.011 mV |
| trim_range | at least 20 mV | 29.8 mV | 23.7 mV | 37.1 mV |
| trim_step | at most 0.7 mV | 0.49 mV | 0.39 mV | 0.61 mV |
| delay (worst of 0.65, 0.8 and 0.9 V, codes 0, 64, 127) | at most 50 ns | 25.7 ns | 24.3 ns | 27.6 ns |
| powerdown_current (worst of both entries) | at most 500 nA at ff_hot | | | 415.2 nA |
| loop_stability (worst of 0.65, 0.8 and 0.9 V) | at least 45 deg | 59.2 deg | 62.7 deg | 55.1 deg |
| startup (2 pF on IBIAS, 0.8 uA rising from zero over 0.2 us from EN) | at most 1 us | 0.74 us | 0.74 us | 0.64 us |
| model_delay (model against transistors, 0.8 V, code 64, larger error of both edges) | within 10 % | 2.3 % | 4.0 % | 2.8 % |
| logic_bench, logic_reset (Icarus, RTL and netlist, around the model) | 0 | 0, 0 | | |
| flow_setup, flow_hold (routed, slow and fast Liberty, 5 % derate) | slack 0 or more | 4.70 ns, 0.124 ns | | |
| flow_route (routing, antenna, slew, capacitance, fanout) | 0 violations | 0 | | |

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim_slope (trip point at code 127 less that at code 0) | above 0 | 60.1 mV | 47.8 mV | 74.8 mV |
| handover_function (wrong outputs after a hand-over with 250 mV, either sign) | 0 | 0 | 0 | 0 |
| handover_delay (inputs 250 mV apart, 0.65 V and 0.9 V) | at most 50 ns | 7.4 ns | 7.0 ns | 8.1 ns |
| offset_temperature (8 samples, trip point at the far end of the temperature range with the code found at the corner) | at most 2 mV | 0.01 to 0.48 mV | 0.03 to 0.70 mV | 0.09 to 0.85 mV |
| overload_delay (1 us at VSS, 0.2 V or VDD, one input or both, back to 20 mV about the trip point at 0.8 V, and from VSS to 0.65 V and VDD to 0.9 V) | at most 50 ns | 27.7 ns | 24.9 ns | 32.0 ns |
| overload_function (wrong outputs after the twelve 20 mV returns) | 0 | 0 | 0 | 0 |
| overload_windup (largest departure of the tail gate from its working value over the overload cases) | at most 60 mV | 28.1 mV | 22.1 mV | 34.5 mV |
| overload_delay_3mv (the same returns at 3 mV about 0 V, reported) | none | 58.5 ns | 50.6 ns | 70.1 ns |
| model_delay_range (model against transistors, larger error of both edges, worst of 0.65, 0.8 and 0.9 V and codes 0, 64, 127) | within 10 % | 4.5 % | 7.4 % | 4.6 % |
| model_delay_limit (the model's delay, 0.8 V, code 64, worse edge, model) | at most 50 ns | 18.75 ns | 15.45 ns | 22.05 ns |

The drawn core passes its own configuration (signoff/core.toml) in the same
run with SIGNOFF PASS: no error in the kit's DRC deck, an LVS match, an area
of 832.9 um2, and the loop phase margin on the extracted core. The project's
layout rules read 9.85 um for the farthest N+ area from a substrate tie
(LU.b, at most 20 um), no wide-metal spacing violation, no offset between the
centroids of the pair's halves, and a wiring capacitance of 3.634 fF on d1
and 3.609 fF on d2 (at most 0.1 fF apart) in the extraction.

The start-up bench runs at the bias pin rule's slowest current (0.8 uA, a
linear ramp from zero over 0.2 us from the edge of EN, 2 pF on the pin), for
which flutail_bias precharges the DAC's gate line as well as the IBIAS line
at enable. With no line on IBIAS (`make datasheet-runs`, outside CI, on
commit 2e867e3, the same circuits) the start-up reads 0.59, 0.60 and 0.54 us
at tt, ss_cold and ff_hot. The function deck with the same bias current and
line and with VCM switched on at the edge of EN (func_bias_at_en, `make
datasheet-runs` on commit 2e867e3, whose function deck drove its clock and
enable buffers from 100 ps ramps where today's has 1 ns) found codes 64 and
63 at ss_cold and ff_hot, as with the bias applied from time zero, with no
wrong decision of 12 and RDY 5.33 us after EN.

| Planted fault | Slip | Caught by |
|---|---|---|
| trim_polarity | trim steering swapped between d1 and d2, in the generator and the schematic | trim_slope reads -47.8 to -74.8 mV |
| pair_centroid | pair fingers placed A A B B | the project's layout rules (pair centroid offset) |
| weak_iref | Iref device in flutail_loop drawn as one finger of eleven | model_delay_limit reads 111.95 to 148.15 ns |
| sar_keep_bit | the search keeps every trial bit whatever cmp says | logic_bench reads 64 failures |

The model's calibration over 1000 offsets at each corner (`make records`,
outside CI, doc/records.rst, on the circuits and model of commit d1b1bea)
leaves at most 0.477, 0.378 and 0.592 mV at tt, ss_cold and ff_hot, none
over 1 mV. Calibrated at one end of the temperature range and read at the
other, a part keeps 0.47 to 0.51 of its pre-trim offset after warming and
0.32 to 0.33 after cooling (model, 10 000 offsets), so the datasheet asks
for a new calibration after a temperature change of more than 90 C to hold
2 mV, and of more than 30 C to hold 1 mV, for 99.9 % of parts.

![flutail_core](doc/flutail_core.png)

The cal and cmshift benches share one deck (benches/trip.cir), which plays
the search of flutail_ctrl on flutail_analog (benches/search.inc; design
notes, whole-circuit decks too slow for CI). The logic's own search runs on
transistors in func, where it ends at code 63 at tt and ff_hot and 64 at
ss_cold, the codes that the played search reaches without mismatch. With
three mismatch samples at tt the two searches end at the same codes (59, 65
and 67, doc/search_codes.txt, by `make search-codes` on commit 1a97f87).

With mismatch (8 samples at tt, in a run before the floor and the precharge
added devices and so changed the mismatch draws) the largest trim step is
0.50 to 0.70 mV, against 0.48 mV without it. The row trim_step is judged without mismatch, and
the calibrated offsets above include the larger steps. The crossings of
process, supply, temperature and passives that the three corners leave out
are in doc/crossings.rst (`make crossings`), where every row that their
benches carry holds.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | analog in | Inputs, any level from VSS to VDD. The figures hold for a common mode of 0.65 V to 0.9 V, and OUT recovers within 50 ns when the inputs return to that range. Open while EN is low. |
| VCM | analog in | Calibration common mode, 0.8 V. Draws only switch charge. May turn on at the same edge as EN. |
| IBIAS | analog in | Bias current, 1 uA plus or minus 20 % into the pin, through a line of up to 2 pF. May turn on at the same edge as EN, and may be off while EN is low. Clamped to VSS while EN is low. |
| EN | in | Enable. Low resets the logic, removes its supply, powers the analog down and forces OUT and RDY low. |
| CLK | in | 10 MHz clock. May keep running while EN is low. |
| OUT | out | Comparator output, low until RDY |
| RDY | out | Calibration done |
| TRIM[6:0] | out | Calibrated code |

The following rules hold at the pins. The benches apply them and do not
simulate a part that breaks them.

| Rule | Reason |
|---|---|
| EN low for at least two CLK cycles after VDD is valid | The flops power up at random. With EN high during the supply ramp the clock gate can stay shut with RDY high. |
| IBIAS and VCM on from the rising edge of EN until EN falls. IBIAS between 0.8 uA and 1.2 uA through a line of up to 2 pF, and from the rising edge of EN at least its final value times t / 0.2 us (a linear ramp over 0.2 us is the slowest allowed) | The start-up wait is a fixed 12 cycles. The bias block precharges the IBIAS line and the DAC's gate line at enable, and the start-up bench holds its 1 us at 0.8 uA, 2 pF and a 0.2 us ramp. A bias that rises more slowly, is turned on later, or is off before EN falls leaves a wrong code with RDY high. |

## Operation

EN high turns on the logic's supply header, the bias and the replica loop at
once, and the bias block precharges the IBIAS line to just below its working
voltage, after which the pin's current alone holds it, and the DAC's gate
line to just below its own. The clock gate passes CLK, and the reset synchroniser releases
flutail_ctrl two cycles later with cal high, so the pair's gates sit at VCM.
After a start-up wait of 12 cycles the search runs seven trials of five cycles
each from the most significant bit, starting at code 64. In the first cycle of
each trial the DAC takes the new code and eq shorts d1 to d2. The comparator
output passes a two-flop synchroniser, which samples it three cycles after
the code changes, so each decision has two cycles (200 ns) to resolve after
eq releases d1 and d2. After the last trial cal falls, eq is high for one cycle,
and RDY rises four cycles later. EN low at any time clamps the bias, opens the input
switches and grounds the pair's gates, pulls d1 and d2 to VDD, opens every
steering switch of the DAC, isolates the logic's outputs, and removes the
logic's supply and clamps its rail to VSS.

| Step | Cycles | Time at 10 MHz |
|---|---|---|
| Reset synchroniser | 2 | 0.2 us |
| Start-up wait | 12 | 1.2 us |
| Search, 7 trials of 5 cycles | 35 | 3.5 us |
| Hand-over, equalise and wait | 4 | 0.4 us |
| Ready register | 1 | 0.1 us |

## Use

The project needs these tools on the path: ngspice 45, xschem, Yosys with
read_slang, Magic, Icarus Verilog (iverilog and vvp), OpenROAD, make, tclsh,
patch, and `signoff`, the sign-off command, which judges every row of the
specification. Only a run whose last line is SIGNOFF PASS is signed off. The
IHP SG13G2 kit must be under `$PDK_ROOT` (default /opt/pdk), and
OpenROAD-flow-scripts' flow folder in `$FLOW_HOME`. The picture of the
layout needs a Python with the klayout module in `$PYTHON_EXE`, and the
datasheet's plots need gnuplot (Debian package gnuplot-nox). A missing tool, kit or file stops the build with a message
that names it.

| Command | Does |
|---|---|
| `make sim` | installs missing packages, builds the netlists, the logic and the core's layout, and runs the function bench at tt through `signoff sim` |
| `make layout` | draws flutail_core with Magic into build/layout/flutail_core.gds |
| `make rules` | measures LU.b, the wide-metal spacing and the pair's centroid on the core's GDS, and the wiring capacitance of d1 and d2 on its extraction |
| `make test` | installs missing packages and runs the project's own tests (tests/all.tcl) |
| `make crossings` | runs the short benches at the crossings (doc/crossings.rst), outside CI |
| `make search-codes` | runs the logic's search and the played one with three mismatch samples at tt and writes doc/search_codes.txt, outside CI |
| `make layout-png` | draws doc/flutail_core.png from the core's GDS |
| `make flow` | runs the kit's OpenROAD flow on flutail_ctrl into build/flow, as the flow bench does |
| `make records` | runs calibration on the model over 1000 offsets at each corner, and the offset after a move of temperature (doc/records.rst), outside CI |
| `make datasheet-runs` | runs the tail current against common mode for the datasheet, the start-up with no line on IBIAS, and the function bench with the bias and VCM switched on at EN, outside CI |
| `make datasheet-plots` | draws the datasheet's plots from the last `signoff run` of flutail.toml, the datasheet runs and the records |

`make check` runs `signoff run signoff/flutail.toml` whole, and `.ci/run` is
the CI job: it builds everything from a clean tree, runs `signoff run` on each
configuration in signoff/ (flutail.toml for every row, core.toml for the
drawn core), runs `make rules` and `make test`, and prints signoff/pending.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells (flutail_trim.sch is written by flutail_trim.tcl) |
| spice/ | flutail_analog, flutail_digital and flutail, hand-written |
| layout/ | flutail_core drawn by a Tcl script for Magic |
| rtl/ | flutail_ctrl in SystemVerilog |
| model/ | flutail_model, the real-number model of the analog blocks, and flutail, the IP's pins around the always-on logic, flutail_ctrl and the model |
| flow/ | the configuration, constraints and timing script of the OpenROAD flow |
| scripts/ | synthesis (synth.tcl), the writer of the logic's SPICE netlist with its wire loads (logic_spice.tcl), the layout rules (layout_rules.tcl), the reader of the drain capacitances (drain_caps.tcl), the table of search codes (search_codes.tcl), the flow's runner and report reader (flow.tcl, flow_figures.tcl) and the records with their corners (records.tcl, records_corners.tcl) |
| benches/ | ngspice decks, the model bench and the logic bench with their testbenches, the played search that the trip, hand-over and overload decks include, the start-up deck that the start-up benches with and without a line include, the two halves of the function deck that func and the datasheet's run with the bias switched at EN include, the split-ground blocks that the start-up, trim and model decks include, and the routines that read the decks' output (table.tcl holds their shared reader) |
| signoff/ | the configurations, the locked limits, the pending list, the crossings in signoff/crossings/, the datasheet's runs in signoff/datasheet/ and the records' corners in signoff/records/ (written by scripts/records_corners.tcl) |
| tests/ | tests of the routines, the scripts and the netlist writer, their cases, and the planted faults |
| doc/ | datasheet with its plots and their script (plot_datasheet.tcl), design notes, design review, crossings, records, the recorded search codes, the layout's picture and its script |

## Simulation time

CPU time of one run of each bench on one thread at tt (pd at ff_hot), measured
on 2026-12-26 with `/usr/bin/time signoff sim signoff/flutail.toml BENCH
--corner tt --samples 0` on the extracted core, user plus system time, while
four to seven other simulations ran on the same 8 cores. Such a load reads
up to about 35 % high against a quiet machine (func at tt took 1545 s under
it against about 1150 s in a quiet CI run, on the same commit). func and pd
were measured on commits 2e867e3 and 3abf786, whose decks drove the clock
and enable buffers from 100 ps ramps where today's have 1 ns.

| Bench | Simulated | CPU time |
|---|---|---|
| loop | AC at three common modes | 5.1 s |
| startup | 5 us, analog only, 2 pF on IBIAS, 0.8 uA rising over 0.2 us | 20.9 s |
| cal, cmshift (one deck) | 7 trials of 310 ns, 7.46 us, and 2.86 us at the far end of the temperature range, analog only | 33.1 s, 34.9 s (before the floor) |
| handover | 7 trials of 310 ns and twice 2 us, analog only | 20.5 s (before the floor) |
| overload | 7 trials of 310 ns and 36.7 us, analog only, step at most 2 ns | 66.2 s |
| delay | 3 us at each common mode, analog only | 142 s |
| trim | one DC sweep about each code's predicted trip point, then the currents and gm at code 64, analog only | 84.0 s |
| func | 7.6 us, logic on transistors with wire loads, step at most 200 ps | 1293 s |
| pd | 10.52 us, logic on transistors with wire loads, step at most 200 ps, at ff_hot | 1898 s |
| model | two block decks and a 300 ns transistor step at 0.8 V and code 64, step at most 0.2 ns, and the model in Icarus | 23.7 s (2026-12-27, one other run on the machine) |
| model_range | the same at each of nine operating points (three common modes by three codes) | 166.2 s (2026-12-27, nothing else running) |
| logic | 26 calibrations of the model with the logic in Icarus and two reset runs, no corner | 15.5 s |
| flow | the kit's OpenROAD flow on flutail_ctrl and two timing sessions, no corner | 117 s (before the wire loads) |

A whole `signoff run signoff/flutail.toml` makes 73 runs. The faults add
three trim runs (trim_polarity), three model runs (weak_iref) and one logic
run (sar_keep_bit). The function and power-down decks are about two thirds
of the CPU and set the wall time, and they keep their 200 ps step limit and
reltol 1e-4. ngspice retries a time point of the compiled transistor models
that failed to converge from its diverged iterate, so one failed step spoils
every retry. With the limit removed and reltol 1e-3 func ran through at tt
and ff_hot in 480 s and 472 s, a third of its CPU, but stopped at ss_cold,
and every longer step or looser tolerance that was run stopped at some
corner (design notes, whole-circuit runs stop at logic events). The time
that CI needed for the next rows was found elsewhere instead: the function
deck's decisions come closer together (7.6 us in place of 8.4 us), pd ends
0.2 us sooner, and the trim bench searches each code about its predicted
trip point (84 s in place of 186 s, on six runs).

A whole `.ci/run` on a clean clone of commit 21fd0c1, with an empty HOME
and nothing else running, took 2808 s of wall time and 14706 s of CPU (user
and system, by `/usr/bin/time`) on 8 cores on 2026-12-27, with exit status
0: SIGNOFF PASS for core.toml and for flutail.toml, with every row met, the
four planted faults caught (three in flutail.toml, pair_centroid in
core.toml), the layout rules clean, 310 of the project's 310 tests passed,
and only the CI time on the pending list. The rows of flutail.toml took
2521 s, which pd at ff_hot (started first, 2520 s) sets, and the planted
faults 255 s after them. The model benches add about 500 s of CPU to the
run of 62ebba3 (model_range 166 s at each corner, model 24 s at each corner
and for each of the three fault runs, against six runs of 23 s before).
The rest of the rise from 10488 s comes from decks that did not change:
func took about 2000 s at each corner and pd 2520 s in this run against
about 1150 s and 1998 s on 2026-12-26, and the run of 401b5f5 an hour
earlier, with the same decks, took 2928 s and 14338 s. That is past the
30 minutes and 2.5 CPU-hours that CI aims at. The step limit, which sets
the cost of the four whole-circuit runs, stays for the reason above, and
the CI time stays on the pending list. On a machine with 2 cores the same
work would take about 120 minutes, by the CPU time.
