Design review
=============

The plan was reviewed by reading, before any circuit was drawn, and again
after the first blocks were simulated, and its second edition (the drawn core,
the model, the logic's bench and flow, the CI time) once more. Each finding
below is a case that breaks the plan as it stood, with its severity, what
changed, and the bench or test that now covers it. Findings 12 to 16 come from
the reading of the second edition, and 17 and 18 from the second reading of
the first.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 28 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - EN falls with d2 low (input 20 mV one way). s2 is clamped low but d1
       and d2 float near the common source, so the stage-2 pMOS drives
       microamps into the clamp at ff_hot.
     - blocks powerdown_current
     - flutail_load pulls d1 and d2 to VDD while EN is low.
     - pd bench, which enters power-down once with OUT high and once with
       OUT low
   * - 2
     - Logic in kit cells leaks about 450 nA at ff_hot, and a clock gate
       with CLK running adds about 140 nA, against 500 nA in all.
     - blocks powerdown_current
     - The logic core runs from vddl behind a stacked pMOS header
       (flutail_power). A latch clock gate, the two-flop reset synchroniser
       and the isolation gates stay on VDD.
     - pd bench with CLK running
   * - 3
     - A 15 pF DAC gate line cannot fall from VDD in time on a 1 to 2.5 uA
       diode, so the first trials run with no tail or trim current.
     - blocks startup and every row after it
     - The DAC is made of cascoded nMOS sinks on a gate line fed by a 6 uA
       reference at all times (about 20 pF at tt, 19.5 pF by an AC run at
       the operating point, for 7,400 um2 of unit and diode gate), and Iref
       has its own line. The boost leg was tried and removed (design notes,
       boost leg).
     - startup bench, with the full DAC and a supply ramp
   * - 4
     - A trial starts from the rail left by the last decision, and a small
       residual of the other sign does not cross back in 300 ns, so the
       search ends several units off.
     - costs the stretch row, can block offset_cal
     - eq shorts d1 to d2 in the first cycle of every trial.
     - cal bench; the offsets of -19 and -14 units as cases of the logic
       bench
   * - 5
     - cal falls and RDY rises on one edge, so with the input 3 mV low and
       d2 high from the last trial OUT is high for up to 300 ns.
     - can block function
     - eq is high for one cycle after cal falls, and RDY rises four cycles
       later.
     - func bench, first decision 50 ns after RDY
   * - 6
     - With a 10 uA tail, gm at ff_hot is near 84 uS and the delay reaches
       48 to 54 ns.
     - blocks delay
     - Tail 20 uA, unit current from the simulated gm at ss_cold.
     - delay bench at 0.65 V, 0.8 V and 0.9 V, worst reported
   * - 7
     - One slow ramp reads the trip point late by the first stage's lag, 0.4
       to 1.4 mV, always one way.
     - can pass a failing part
     - The trip point is the mean of the crossings of an up and a down
       ramp.
     - cal and cmshift benches; tests/test_trip.tcl
   * - 8
     - VDD ramps with EN high, the flops wake at random and the clock gate
       can stay shut with RDY high.
     - minor
     - Pin rule: EN low for two CLK cycles after VDD is valid. A ramp with
       EN high is outside the rule and is not simulated.
     - startup bench (supply ramp with EN low); pin table in README.md
   * - 9
     - Whole-circuit runs of 8 to 21 us put CI near or past 30 minutes.
     - costs margin
     - The cal and cmshift decks simulate flutail_analog and play the
       search of flutail_ctrl at its timing (design notes, whole-circuit
       decks too slow for CI). func and pd keep the logic on transistors and
       factor with KLU, pd enters power-down once after calibration and once
       during the search (10.72 us), and the fault trim_polarity reruns the
       trim bench instead of func. A whole CI run took 1447 s of wall time
       and 7291 s of CPU on 8 cores.
     - README.md, simulation time
   * - 10
     - At ss_cold and 0.65 V the tail gate y needed more than its ceiling.
     - costs margin
     - Pair and replica input 2 um long, tail 32u/1u, so y needs about
       0.36 V against x near 0.9 V (design notes, level of x).
     - loop and startup benches at ss_cold
   * - 11
     - cm_shift and delay must run on the extracted core, and no
       configuration was named for it.
     - blocks cm_shift and delay at release
     - The drawn core gets its layout key in signoff/flutail.toml and its
       own configuration of kind analog.
     - signoff/core.toml (DRC, LVS and the loop on the extracted core);
       every bench of signoff/flutail.toml that holds the core
   * - 12
     - A stage-2 sink drawn at a quarter width, the planned fault of the
       model, adds only about 12 ns at ff_hot, so the model's delay stays
       near 40 ns and no row fails.
     - blocks the faults check
     - The model's fault is weak_iref instead, Iref in flutail_loop. At a
       quarter width it cut the tail 4.4 times at tt but the model's delay
       reached only 30 to 41 ns, so it is drawn as one finger of eleven,
       which gives 112 to 146 ns (design notes, planted Iref fault too
       weak).
     - row model_delay_limit on the model bench, fault weak_iref
   * - 13
     - A first stage modelled as gm into a capacitance with only a current
       limit integrates through the whole hold before a step, so the model
       reads 300 to 600 ns of delay against 27.7 ns.
     - blocks model_delay
     - The model carries the first stage's output conductance and the
       levels of d2 at plus and minus 20 mV, from the same block decks,
       and the capacitance of d2 either side of balance.
     - model bench (row model_delay)
   * - 14
     - The trim step changes by 0.496 between ss_cold and ff_hot, where
       the pair's gm/I accounts for 0.65. The DAC carries 0.147, 0.168 and
       0.191 of the tail current at ss_cold, tt and ff_hot, so trim_range
       keeps 4 % of margin and trim_step 3 %.
     - costs margin, can block trim_range or trim_step at a crossing
     - The DAC cascodes are biased from a stack of DAC cells, so every unit
       copies its diode at every corner and the DAC carries 0.165 to 0.168
       of the tail. trim_range and trim_step keep 18 % and 14 % of margin
       (design notes, unit current did not follow the tail).
     - trim bench at every corner, crossings (doc/crossings.rst)
   * - 15
     - With the trim steering swapped, the routine that reads the trim
       bench takes the direction from the data, so trim_range and trim_step
       still pass, and on the cal bench a runaway search either stops the
       trip routine or reads the window's edges as crossings.
     - blocks the faults check
     - The trim routine prints the signed slope, trip point at code 127 less
       that at code 0, and the row trim_slope holds it above zero. The trip
       routine reads an output that stays on one side of the window as a
       trip point 1 V out on that side.
     - trim bench (row trim_slope, fault trim_polarity); tests/test_trip.tcl
       and tests/test_trimfit.tcl
   * - 16
     - A power-down bench whose second entry falls mid-search, where eq
       balances d1 and d2, no longer enters power-down with d2 held low.
     - minor
     - The pd bench enters power-down first after calibration with the
       input at -20 mV (d2 and OUT low), then in the second trial of the
       next enable, where cmp is high, which also covers EN falling during
       a calibration.
     - pd bench
   * - 17
     - Trim cells steered to d2 fall into triode when d2 rises near VDD
       (input held 20 mV, code 64, ff_hot), and their channel charge on the
       15 pF line adds 40 to 70 ns to the delay.
     - blocks delay
     - The DAC sinks current through cascoded nMOS cells, which stay in
       saturation for any d2 above the common source (design notes, trim
       cells in triode).
     - delay bench at codes 0, 64 and 127
   * - 18
     - IBIAS and VCM switched on with EN. The fixed 12-cycle wait ends
       before the bias has settled, the search runs with no tail current,
       and RDY rises over a wrong code.
     - blocks offset_cal in use
     - Pin rule: IBIAS and VCM settled before EN rises and valid while EN
       is high; IBIAS may turn off only after EN falls. Every bench applies
       IBIAS and VCM from time zero, and the pd bench turns IBIAS off only
       after EN falls.
     - pin table in README.md; func, cal, cmshift and pd benches
   * - 20
     - The trim's input-referred weight goes as I/gm and rises with absolute
       temperature, while the pair's threshold mismatch does not. A code
       found at one end of the temperature range leaves a larger residual
       at the other: with the code found at -40 C the trip point at 85 C
       read up to 0.95 mV over 8 samples on the tt process.
     - holds 2 mV, can lose the 1 mV stretch in use
     - The cal bench reads the trip point again at the far end of the
       temperature range (85 C for tt and ss_cold, -40 C for ff_hot) with
       the calibrated code and the sample's own mismatch, and the row
       offset_temperature holds it to the offset limit of the
       specification. The datasheet states it as a condition of use.
     - cal bench (row offset_temperature, 8 samples at every corner)
   * - 21
     - Both inputs below the common-mode range for 1 us turn the replica
       off, Iref winds y up to near VDD, and only Is pulls it back: the
       first decision after the inputs return to 3 mV about the trip point
       took 695 to 820 ns, and with 20 mV OUT was wrong for 191 ns at
       ff_hot.
     - a wrong output for most of a microsecond after a common-mode
       excursion
     - A third replica input on a floor voltage holds the replica's common
       mode at about 0.4 V to 0.5 V, so y stays within 15 mV of its
       working value while both inputs are low (design notes, tail gate
       wound up by a common-mode overload). The pin table allows any input
       level from VSS to VDD.
     - overload bench (rows overload_delay and overload_function at every
       corner); loop, startup and cmshift benches at ss_cold
   * - 22
     - IBIAS is clamped to VSS while EN is low, so each enable charges the
       pin's line from 0 V at 1 uA. With 2 pF on the pin the start-up took
       1.46 us at ss_cold against 1 us, and the pin rule that asked for a
       settled bias before EN could not be kept with the clamp.
     - blocks startup with any realistic bias line
     - The clamp stays (finding 27). flutail_bias precharges the line at
       enable with a source follower that a copy of the IBIAS diode turns
       off once the diode's current passes about half its working value,
       so no current flows into the pin afterwards (design notes, bias line
       charged from 0 V at every enable). The pin rule now lets the current
       turn on at the same edge as EN.
     - startup bench with 2 pF on IBIAS and the current switched on with
       EN (row startup); the same bench with no line (startup_no_line, a
       record)
   * - 27
     - Holding IBIAS at its working voltage in power-down, the other way to
       keep the line charged, keeps the mirrors on it conducting: about 4
       uA at ff_hot against 500 nA.
     - blocks powerdown_current
     - The clamp stays, and the line is precharged at enable only (finding
       22).
     - pd bench (row powerdown_current)
   * - 30
     - The overload rows judged only OUT after 20 mV returns, and without
       the common-mode floor those still read 27.9 and 46.8 ns at tt and
       ss_cold, inside 50 ns. y's windup, which the floor exists to limit,
       was judged by no row, and every return went to 0.8 V while the pin
       table promises recovery anywhere from 0.65 V to 0.9 V.
     - a lost floor could pass at two of three corners
     - The overload bench prints y's largest departure from its value
       before the first excursion, and the row overload_windup holds it to
       60 mV at every corner. Without the floor (a scratch copy) it read
       903.8, 703.6 and 1096.0 mV at tt, ss_cold and ff_hot, and with it
       28.1, 22.1 and 34.5 mV. Returns from VSS to 0.65 V and from VDD to
       0.9 V join the cases, and all twelve returns are repeated at 3 mV as
       a reported figure.
     - overload bench (rows overload_windup, overload_delay,
       overload_function, and overload_delay_3mv reported); design notes,
       overload rows blind to a lost floor
   * - 31
     - The trim's input-referred weight rises with temperature and the
       pair's threshold mismatch does not, so a part keeps a share of its
       pre-trim offset after a temperature move. With a fixed offset in
       series with one gate, calibrated at ss_cold and read at 85 C, 4.8 mV
       (three sigma) left 2.31 mV, while the datasheet said that a part
       stays within 2 mV, from 8 samples.
     - a datasheet claim that about one part in a hundred breaks
     - The records on the model find the code at one end of the
       temperature range and read the trip point at the other, at ss, tt
       and ff, both ways, with parameters from block decks at both
       temperatures. The datasheet states the drift as a share of the
       pre-trim offset and a recalibration rule (a change of 90 C for
       2 mV, 30 C for 1 mV, for 99.9 % of parts). The only cure within
       this DAC is a smaller pre-trim offset, weighed with the drawn first
       stage.
     - ``make records`` (doc/records.rst, drift and rule); datasheet,
       offset after a temperature change; row offset_temperature unchanged
   * - 32
     - The start-up bench fed exactly 1 uA with a 1 ns edge. With 2 pF and
       the current 20 % low the start-up read 0.934 us at ss_cold, and a
       current rising over 0.3 us read 0.928 us, while the pin rule named
       no accuracy and no rise time.
     - the locked startup row held 2 to 7 % of margin under an ordinary
       reference
     - The pin rule allows 0.8 uA to 1.2 uA, rising from the edge of EN no
       slower than a linear ramp over 0.2 us, and the start-up bench runs
       at that worst with 2 pF. With a 0.3 us ramp the old circuit read
       1.039 us at ss_cold, so flutail_bias precharges the DAC gate line vbt at enable
       with a follower that a short replica diode stops near the line's
       working level (design notes, start-up at the bias pin rule's
       slowest current). A 0.3 us ramp missed at ss, 1.08 V, 85 C (1.033
       us), which set the rule's 0.2 us.
     - startup bench (row startup at every corner, and at the crossings by
       ``make crossings``); function deck with the bias and VCM switched
       on at EN (``make datasheet-runs``)
   * - 33
     - A clean-clone CI run took 1822 s of wall time and 9063 s of CPU on 8
       cores, past both aims before more rows come. The whole-circuit decks
       (func at three corners, pd at ff_hot) were half the CPU and carried a
       200 ps step limit, the logic's netlist held cells only with no wire
       load, and pd ran only with a load on the precharge's gate chosen
       because it converged.
     - blocks the next rows, and a CI that any change can stop
     - Every net of flutail_ctrl and of the always-on cells carries 1 fF
       for each cell input on it, the mean of the routed flow's extraction,
       and gclk is driven by a buf_4 (the one AND drove 21 clock pins). C5
       on follow is 4 fF by the same rule, and pd also runs with 2 fF. The
       bench buffers' inputs switch in 100 ps, which cured the stops at the
       clock's edges. The step limit and reltol 1e-4 stay, because ngspice
       retries a failed time point of the compiled models from the diverged
       iterate, and every longer step or looser tolerance that was run
       stopped at some corner (design notes, whole-circuit runs stop at
       logic events). The time comes from elsewhere: func's twelve
       decisions are 160 ns apart from just after RDY (7.6 us in place of
       8.4 us), pd ends 0.2 us sooner, and the trim bench searches each
       code about the trip point that the last two predict (84 s in place
       of 186 s at tt), which also shortens the planted faults' phase. A
       clean-clone CI run still took 2253 s of wall time and 10488 s of CPU
       on this machine, past the aims, so the CI time stays on the pending
       list.
     - CI log, recorded in the README; pending list (ci_time)
   * - 34
     - With both inputs below the floor the transistors' decision rests on
       the trim code, while the model decided on the differential with
       its normal delay.
     - a chip simulation trusts a decision that the circuit does not make
     - The model takes the floor's level (vfl) from the block decks and
       drives cmp to x while both pair gates lie below it, so OUT is x
       while RDY is high. Its delay restarts when the inputs return.
     - logic bench, case floor (both inputs at VSS twice, OUT x throughout
       and right 150 ns after each return; one input at VSS stays known)
   * - 35
     - Away from 0.8 V and code 64 the model's delay missed the
       transistors' by up to 40.4 %.
     - wrong delay in chip simulations
     - Operating-point parameters on a grid of common mode and code.
     - model bench, row model_delay_range

Finding 18's pin rule gave way to finding 22: IBIAS may now turn on at the
same edge as EN, and finding 32 gives the current its accuracy and rise
time. Findings 20 to 22 and 27 come from a reading of the design as built,
whose cases were then run on the project's own decks, and of its next plan.
The other findings of that reading (the trim step with mismatch, the centred
residual, the clock after RDY and the hysteresis pins) are not built yet.
Findings 30 to 34 come from a reading of the comparator in use as built,
whose cases were then run on the project's own decks and on a clean-clone CI
run. Finding 35 comes from the model compared with the transistors at every
common mode and code of the delay row.

One finding was rejected. It counted offset_pretrim as 24 runs, but a row
with samples and no corners runs at the typical corner alone, so it is 8
runs.
