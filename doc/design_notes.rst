Design notes
============

Each entry is a failure found in simulation or in the layout checks, with its
cause and the change that removed it. Figures name the deck that made them,
and are from the schematic unless they say the extracted core.

Trim cells in triode on d2
--------------------------

The planned DAC steered pMOS cells from a 15 pF gate line into d1 or d2. With
the input held 20 mV on the side that drives d2 high, d2 sits within 0.1 V of
VDD and the cells on it fall into triode, so a step back across the trip point
must first return their channel charge through d2. The delay budget did not
contain it.

The DAC now sinks current with nMOS cells (flutail_trim). d2 can rise to VDD
without touching them, and when d2 falls towards the common source (about
0.25 V at ss_cold and 0.65 V) each bit's cascode holds its unit's drain. The
delay bench steps the input about the trip points of codes 0, 64 and 127 at
each common mode, and the worst of them is the figure (25.7 ns at tt, from
benches/delay.cir).

Unit current followed the drain voltage
---------------------------------------

The first nMOS DAC had no cascodes. In weak inversion the 0.5u/2u unit
changes its current by about 10 % for 0.17 V of drain voltage at ss_cold, and
the bit switches were all one width, so the heavily loaded MSB switch dropped
more than the others. The MSB transition measured 0.74 mV against a mean step
of 0.46 mV at ss_cold. Longer units (8 um) still changed by 6 % for 0.1 V.

Each bit now has a cascode (vcas, about 0.46 V at tt) and its steering
switches are 0.15 um wide for each unit, so every unit sees the same drop. The
MSB transition then equals the mean step within 1 %.

Trim step against corner
------------------------

The plan expected gm/I of the pair to fall by 1.5 from ss_cold to ff_hot. The
prototype shows a factor of 2.0 in the input-referred step (0.33 mV at ss_cold,
0.66 mV at ff_hot), because both the temperature and the process move the
pair's inversion level. The unit current is set to 1/31 of the 3 uA DAC
reference, which leaves a range of 21.0 mV at ss_cold against 20 and a step of
0.66 mV at ff_hot against 0.7. The window is narrow; a unit current that tracks
gm (a PTAT share of the reference) is the way to widen it.

Boost leg disturbed the gate lines
----------------------------------

The planned boost leg, a diode 5 times the DAC diode switched in for the first
6 cycles, was drawn first with 2.5 um fingers against the 0.5 um fingers of the
DAC diode. The narrow-width shift of threshold put the line 16 mV low, and the
trim current was 44 % short during the boost. With matched fingers the line was
right, but switching the leg off coupled the feed device's channel charge into
vbd and vbt and moved the tail by 16 % and the trim current by 35 % for
about 150 ns.

The DAC gate line is 1.6 pF (127 units of 1 um2 and the diode), not the 15 pF
of the plan, so the leg is not needed. The DAC diode runs at 3 uA all the time
and the start-up bench measures tail and trim currents within 2 % 0.18 us after
EN at tt. The logic's boost output, which nothing used, was removed later.

Drain room at 0.9 V
-------------------

At ss_cold and 0.9 V the first loads (16u/0.5u) put d1 at 0.567 V against a
common source of 0.458 V, 0.11 V for the pair. The loads are now 32u/0.5u,
which raises d1 to 0.598 V.

IBIAS with no path in power-down
--------------------------------

A pass device between IBIAS and the nMOS gate line, off in power-down, left the
pin with no path for a bias current that is still on, and the pin rose to
4.3 V in simulation. The pin is now the diode node itself and is clamped to
VSS in power-down, so a bias current that stays on flows to VSS.

Level of x
----------

The common-gate stage needs x high enough for the replica input's drain at
0.9 V common mode and low enough to keep Iref in saturation. vba comes from a
pMOS diode (1u/3u at 1 uA) from VDD, so x sits about 0.18 V below VDD at every
corner (0.905 V at ss_cold, 0.98 V at tt, 1.06 V at ff_hot), and the tail
needs y of at most 0.36 V, far below x.

Whole-circuit runs stop at logic events
---------------------------------------

The decks that simulate the logic on transistors (func, cal, cmshift and pd)
stop with "timestep too small" between 0.35 us and 3.7 us after the start,
at a CLK edge or at a cmp transition, with the time step cut to 1.25e-21 s.
The analog alone, with the same bench buffers, runs through. Runs cut down
to the logic alone show what the stop needs:

.. list-table::
   :header-rows: 1

   * - Logic as run
     - Result
   * - flutail_ctrl on an ideal rail (header shorted)
     - runs through 4 us
   * - flutail_ctrl behind 1 Ohm
     - runs through 3 us
   * - flutail_ctrl behind 10, 30 or 100 Ohm, or the header
     - stops at 0.35 to 1.25 us
   * - 20 toggling flops in place of flutail_ctrl, header
     - runs through 3 us
   * - flutail_ctrl behind 100 Ohm, clocked from its own source
     - runs through 3 us
   * - flutail_ctrl behind 100 Ohm, maximum step 200 ps
     - runs through 3 us, at twice the CPU time

The stop therefore needs the synthesised logic, clocked through the clock
gate, on a rail with any real impedance. The solver's tolerances (reltol 1e-5
to 5e-3, vntol, abstol, chgtol), rshunt from 1e10 to 1e12, gmin, KLU, Gear
of order 1 or 2, trapezoidal integration, itl4 of 50, a header 8 or 16 times
wider, a 50 pF rail capacitor, a buffered gated clock and a CLK drawn point by
point across its edges each moved the stop but did not remove it. The stop
was not traced to a device, and the logic on its rail is a plain static CMOS
netlist of kit cells.

The whole-circuit decks now limit the time step to 200 ps (``tran 1n T 0
200p``). The function deck then runs through at tt (8.4 us, 1085 s of CPU,
run by hand with ngspice on the deck that ``signoff sim`` wrote): the search
ends at code 63, RDY rises 5.33 us after EN, and the 12 decisions are right.
At ss_cold the operating point at time zero was not found (gmin and source
stepping failed): with EN low the logic's rail floated, and every node of the
logic with it. A weak clamp (M5 in flutail_power, 0.5u/0.5u) now holds vddl
at VSS while EN is low, so the logic's nodes are defined in power-down, and
the operating point is found at every corner. The function deck then runs
through at ff_hot as well (1030 s of CPU), but at ss_cold it had not ended
after 2455 s of CPU, when its 45-minute limit stopped it. The step limit
makes the stops rare but does not remove them: in the same runs two of the
eight calibration decks at ss_cold stopped after a minute, and one pd deck at
ff_hot stopped at 5.25 us. The cause is still open.

With KLU (next section) the stops remain. The pd deck at ff_hot stops at
5.2527 us with Sparse 1.3 and with KLU alike, so the stop follows the state
of the circuit, not the solver. The same deck run by hand to 5.2527 us with
every node saved shows that instant: CLK rose 2 ns before, gclk has risen
and eq has fallen, vddl has dropped from 1.319 V to 1.263 V, and the +20 mV
input is resolving, with the restorer's first inverters in mid-swing. The
node that ngspice names, the inner node of the bench's CLK buffer, sits
settled at 0 V, so it does not point at the cause. Without the step limit,
with KLU, the function deck stops at every corner and the pd deck at ff_hot,
between 0.58 and 2.05 us: at tt, at ff_hot and in pd 0.32 to 0.39 ns into a
rising edge of the bench's CLK source, while the first stage of the bench's
CLK buffer switches, and at ss_cold 27 ns after one.

The pd deck now holds the input at +3 mV and -3 mV through the two
hand-overs and moves it to +20 mV and -20 mV 150 ns after RDY, so that the
comparator resolves the large input after the logic has settled. The deck
then runs through at ff_hot (1629 s of CPU, run by hand on the deck that
``signoff sim`` wrote, and the same figure in CI). No bench now simulates a
hand-over with a 20 mV input; func hands over at -3 mV.

Five more runs of the function deck at tt without the step limit, with
KLU, run by hand with ngspice on the deck and models that ``signoff sim``
wrote, looked for the cause once more:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - CPU time
   * - as it stands, to 2.5 us
     - stops at 1.6504 us, 0.39 ns into a rising CLK edge, after 886 of
       4415 time points were rejected
     - 106.9 s
   * - every node saved
     - no node is out of range at the last accepted point, but floating
       nodes in the logic's stacks are kicked by the clock edges to -0.42 V
       and 1.42 V
     - 125 s
   * - trtol 1000
     - stops earlier, at 0.7007 us, after 16 rejections
     - 26.8 s
   * - header replaced by a 0 V source
     - the operating point at time zero fails, so the run says nothing
     - 52 s
   * - step limit of 200 ps, to 1.6503 us
     - runs through
     - 180.5 s

A single kit nMOS swept through a drain-source voltage of zero draws a
smooth current, so the model's source and drain swap is not the cause. The
node that ngspice names is the first in netlist order that fails its test,
which is why the bench's CLK buffer is named every time. A looser truncation
error removed nearly every rejection and brought the stop earlier, so the
stop is a Newton failure at a time point, not a cascade of rejected steps.
One explanation, not tested here, is that the compiled PSP models start a
retried time point from the last failed iterate rather than from a
prediction, so that one divergent attempt spoils every retry. The step limit
stays, and costs 1.7 times the CPU of the logic decks (180.5 s against
106.9 s to the same time).

Power-down current through the first stage
------------------------------------------

The first power-down run at ff_hot (``signoff sim signoff/flutail.toml pd
--corner ff_hot``) measured 937 nA against 500. Decks run by hand at ff_hot
with EN low and each block's supply brought out split it up:

.. list-table::
   :header-rows: 1

   * - Path
     - Current
   * - logic, always-on cells and header
     - 133 nA
   * - d1 and d2 pull-ups, through the pair into the tail
     - 355 nA
   * - d1 and d2 pull-ups, through the trim DAC
     - 229 nA
   * - the rest of the analog
     - 75 nA

With EN low the series gates of flutail_cal_switch stayed closed, so the pair
sat at the input common mode and the 40 um of tail leaked at a gate voltage
of 0. With every bit low the d1 steering switches were on, and the unit and
its cascode, both off, leaked from d1.

flutail_cal_switch now opens its series gates and pulls inp_g and inn_g to
VSS while EN is low, which turns the pair off above the tail (108 nA left in
that path). In flutail_trim the seven local inverters run from their own
supply, switched off by pd, so every steering switch opens in power-down.
The pd bench then measured 530 nA, and a split of the supplies showed the
logic drawing 273 nA with CLK running against 133 nA with CLK stopped. CLK
toggled the clock-gate latch and the AND gate on every cycle (about 19 fJ).

An AND gate with EN now stops CLK at the input of the clock gate, so no cell
toggles in power-down (145 nA for the logic, 397 nA in all, in a 1 us deck run
by hand at ff_hot; 401.8 nA in the pd deck, the worst of both entries). The
gate lets a shortened first or last high phase
through when EN changes while CLK is high. At EN rise it can advance the
reset synchroniser by one cycle at most, and the logic is held in reset while
it passes. At EN fall the reset is already asserted.
cmp also enters the switched logic through an AND gate with EN, so that no
input of the unpowered logic is driven high.

Whole-circuit decks too slow for CI
-----------------------------------

A whole ``.ci/run`` took 9942 s of wall time on 8 cores, and CI stops at
7200 s. 27 of its 32 whole-circuit runs were cal and cmshift decks, at about
1130 s of CPU each at tt, and the decks at ss_cold ran into their time limits.
Decks cut to 300 ns with EN low, run by hand on one thread from the deck that
``signoff sim`` wrote for func, show where the time went:

.. list-table::
   :header-rows: 1

   * - Corner and solver
     - Newton iterations
     - CPU time
   * - tt, Sparse 1.3
     - 3686
     - 31.7 s
   * - ss_cold, Sparse 1.3
     - 3644
     - 112.8 s
   * - tt, KLU
     - 3686
     - 24.8 s
   * - ss_cold, KLU
     - 3644
     - 23.5 s

At ss_cold the iterations were as many as at tt, but a profile put most of
the time in the factorisation of Sparse 1.3: the pivot order it takes from the
cold operating point, where many conductances are far below 1e-12 S, fills
the matrix in. KLU orders by structure alone. Given to every deck, KLU made
the operating points of the delay deck's DC sweeps fail gmin and source
stepping at ff_hot (492 times in one run, which had not ended after 11
minutes of CPU against 95 s with Sparse), so only the func and pd decks,
which carry the logic, ask for ``klu``. reltol 1e-3 with KLU took a further
third off at tt, but the function deck at ss_cold then stopped with
"timestep too small" at 1.15 us, so reltol stays at 1e-4.

The cal and cmshift benches now share one deck (benches/trip.cir) on
flutail_analog, whose control section plays the search of flutail_ctrl at its
10 MHz timing: seven trials from code 64, each starting from the state of the
code before it with eq low, taking its code and eq at one edge with cal high,
and reading cmp three cycles later, where the synchroniser samples it; a 1
keeps the bit. The hand-over follows (cal low and eq for one cycle, rdy five
cycles later), then the ramps at the three common modes; cal reads the one at
0.8 V. A run takes about 21 s of CPU at tt. The logic's own search stays on
transistors in func, at every corner, and in pd. Without mismatch at tt the
played search ends at code 63, the code that the logic's search reaches in
func. The two samples of cal at tt read 0.04 and 0.38 mV, where the old
whole-circuit deck read 0.04 and 0.46 mV with the same seeds
(``signoff sim signoff/flutail.toml cal cmshift --corner tt --samples 2``).
The played search leaves out what the logic adds: each trial starts from an
operating point rather than from the end of the trial before, and the logic's
supply noise and the synchroniser's kickback onto cmp are absent.

Trip ramp refused at ff_hot
---------------------------

With the played search, two of the eight cal samples at ff_hot gave no
figure: benches/trip.tcl found the input turning back at the start of the
ramp window. The deck held the input before the window at -6 mV, but at
ff_hot the pins' leakage drops 2 uV across the 10 kOhm input resistors, so
the window opened with a step down. The deck now holds the input outside
each window at the lowest input of the run, and all 24 samples give a
figure.

Dummies kept by LVS
-------------------

The first drawing of flutail_core tied the dummy gates to VSS and shared
their diffusion with d1, d2 and csr. LVS drops only a device whose gate,
drain and source are one net, so it found 9 nMOS against 6 (``signoff run
signoff/core.toml --only drc,lvs``). Each dummy's gate is now joined to its
outer diffusion, which puts the whole device on one net.

Dummies on the first-stage outputs
----------------------------------

With two fingers for each pair device, every row of the cross-coupled quad
ended on a drain, so two dummies loaded each of d1 and d2. The extracted d1
carried about 11 um2 of junction and 7.3 fF of wiring, and the delay rose to
29.06 ns at tt and 31.49 ns at ff_hot, against 25.7 ns and 27.7 ns on the
schematic. M1 and M2 are now four fingers of 2.5 um each, in rows A A B B and
B B A A that start and end on cs, where the dummies sit. d1 keeps 1.9 um2 and
2.8 fF, and the delay is 25.63 ns at tt, 24.29 ns at ss_cold and 27.42 ns at
ff_hot (benches/delay.cir on the extracted core).

Replica fingers moved the pair's centroid
-----------------------------------------

The layout rule script counts every gate finger that reaches inp_g or inn_g,
so the single-finger M1Ra and M1Rb, side by side, put the two centroids
0.476 um apart. Each is now two fingers of 1.25 um placed A B B A, and the
offset is 0.

Common-gate pMOS in the generator's guard ring
----------------------------------------------

MA drawn as 2u/1u with the generator's guard ring failed pSD.i and M1.a in
the kit's DRC deck. It is now drawn without the ring, in an n-well of its own
with a 1 um n-tap joined to its source (x).

Power-down bench shortened
--------------------------

The pd deck calibrated twice and ran 15.5 us, 1629 s of CPU at ff_hot. It
now enters power-down 370 ns after RDY with the input at -20 mV (d2 and OUT
low; the hand-over runs at -3 mV and the input moves 150 ns after RDY), and a
second time in the second trial (code 32) of the next enable, where cmp is
high at ff_hot without mismatch, which also covers EN falling in the middle of
a calibration. It ends at 10.72 us. ``signoff sim signoff/flutail.toml pd
--corner ff_hot`` read 389.6 nA and 394.3 nA for the two entries with the
extracted core (1251 s of CPU), and 400.3 nA and 404.9 nA with the core's
schematic. After the first entry the current still rises by about 0.6 nA in
every 100 ns at the end of its window, while a deck held in power-down from
time zero settles at 396.8 nA (schematic core), so the state that the
calibration leaves decays slowly. The worst entry is the figure.

Unit current did not follow the tail
------------------------------------

With a fixed 1 uA IBIAS the DAC carried 0.147, 0.168 and 0.191 of the tail
current at ss_cold, tt and ff_hot, so trim_range kept 4 % of margin at
ss_cold and trim_step 3 % at ff_hot. An operating point at code 64 showed
each unit carrying 0.85, 1.00 and 1.15 of the DAC diode's current for one
unit. vcas came from a fixed diode, so the units' drains sat at 0.128, 0.204
and 0.276 V while the diode's drain (vbt) sat at 0.306, 0.205 and 0.110 V,
and a unit in weak inversion follows its drain voltage. Iref and the DAC
reference, both mirrored from vbd, kept their ratio within 1.5 %, and the
subtraction of Is moved the tail's share by 2 %, so neither was the cause.

vcas now comes from 32 DAC cascodes stacked on 32 DAC units (node vbr) in
flutail_bias, fed with a sixth of the DAC reference, so the units' drains sit
at vbt at every corner. A unit then carries 0.99, 1.01 and 1.035 of its share
of the diode current, the rest at ff_hot being the drain-induced barrier
lowering of the 0.3 um cascodes. The DAC carries 0.165, 0.163 and 0.168 of the
tail, and the step changes by 0.67 between ss_cold and ff_hot, which is the
pair's own gm/I. The trim bench prints the tail and DAC currents, the unit
current and the first stage's transconductance at the trip point of code 64.
Range is 23.70 mV at ss_cold and the largest step 0.60 mV at ff_hot
(benches/trim.cir, extracted core).

Unit mismatch
-------------

The 1 um2 units mismatched by about 11 %, and the largest step of the trim
bench with mismatch reached 1.04 mV at tt. Units of 2.4u/9.6u (23 um2) give
0.50 to 0.70 mV over the 8 samples (``signoff sim signoff/flutail.toml trim
--corner tt --samples 8``). A first try at 16 um2 gave 0.50 to 0.74 mV. The
larger gate line slowed the start-up: with the old diode of 93 units, 16 um2
units already took 0.75 us at ss_cold. The diode is now 194 units on a 6 uA
reference, and the start-up bench reads 0.73 us at ss_cold with 23 um2 units.


Model delay read at the pins
----------------------------

The model bench first took the first stage's transconductance lag and the
input step at the pins. Each pin follows its 10 kOhm source with about
2.9 ns through its own capacitance, while the model saw an ideal step, so at
tt the model gave 15.85 ns rising and 10.45 ns falling against 17.22 ns and
13.20 ns on transistors, an error of 20.8 %. The lag (gm_lag, 3.06 ns at tt)
and the step are now both taken at the source, and the error is 5.3 % at tt
(benches/model.tcl). gm_lag therefore holds the benches' 10 kOhm source
impedance, and a chip simulation with another source impedance should
change it.

d2 capacitance either side of balance
-------------------------------------

The small-signal capacitance of d2 is 155 fF to 230 fF below balance, where
stage 2's pMOS conducts, 75 fF to 95 fF above it, and about 230 fF at balance.
One value could not time both edges within 10 %. The model carries cd2_low
and cd2_high, each the mean of the capacitance at 1/6, 1/2 and 5/6 of its
20 mV level (benches/model_blocks.cir).

String choices in Icarus
------------------------

Icarus 13 compiles a case statement on a string wrongly. Every value of the
model's parameter file landed in gm, an unknown name was not fatal, and vvp
printed an operand error and still exited 0. The reader compares the names
with an if chain, and the logic bench does the same. The bench runners treat
any "error" line in a vvp log as a failure, whatever the exit status.

Planted Iref fault too weak
---------------------------

The planned slip for the model's fault drew the loop's reference device at a
quarter of its width (2.75u over 11 fingers). The tail then fell to 5.5 uA at
tt, 4.0 uA at ss_cold and 7.2 uA at ff_hot, but the pair went deeper into weak
inversion and its current at 20 mV fell only about 2.8 times, so the model's
delay reached 36.3 ns, 30.2 ns and 41.4 ns, all under the 50 ns of
model_delay_limit, and no row failed. The fault weak_iref now draws the
reference device as one finger of 1 um instead of eleven, a slip of the
finger count. The tail falls to 1.3 uA at ff_hot and the model's delay
reaches 145.3 ns, 146.4 ns and 111.6 ns at tt, ss_cold and ff_hot (the
transistor step agrees within 0.4 % at ff_hot), so the row catches it at
every corner.

Search ends below zero
----------------------

A trial keeps its bit while the comparator still reads high, so the search
ends at the highest code whose trip point lies below zero. The calibrated
trip point therefore lies up to one trim step below zero, never above, and
the worst residual is about one step (0.48 mV at tt, 0.60 mV at ff_hot)
rather than half a step. The records on the model show it (doc/records.rst),
and the logic bench accepts a code within one step of the ideal one. It
leaves the offset rows with margin, so the search was not changed.

Flow setup
----------

The platform takes synthesis's clock period from an SDC line that sets
clk_period or gives -period, so a period held in a variable of another name
gave ABC a period of zero. The SDC names it clk_period.

check_setup reported cmp as an input with no input delay while it had only a
max delay. cmp now has an input delay of 0 on clk, a max delay of 5 ns from
the port that bounds its wire and buffer delay to the first synchroniser
flop, and no hold check. The 5 ns bound sets the setup figure (4.70 ns at the
slow corner).

The clock tree adds about 0.17 ns of latency at the flops, while rst_n
arrives at about 0.01 ns, so the removal check failed at the fast corner
until the flow inserted hold buffers on rst_n. It now has 0.124 ns of slack.

The flow's run target pipes OpenROAD through tee, which hides its exit
status. The timing session writes its report last, and scripts/flow.tcl
fails when the report is missing.

Calibration timing table one cycle long
---------------------------------------

The table of calibration steps counted five cycles of hand-over and one of
the ready register, 55 cycles in all, while RDY rises on the 54th rising
edge of CLK after EN (logic bench, and 5.33 us on transistors with EN 30 ns
before an edge). The hand-over is four cycles and the ready register the
fifth, and the table now says so.

Tail gate wound up by a common-mode overload
--------------------------------------------

With both inputs below the common-mode range the replica inputs turn off,
Iref flows through MA into y, and y winds up to within a few tens of mV of
VDD (1.178 V at tt, 1.292 V at ff_hot in the overload bench). Only Is, 0.5
uA, pulls it back once the inputs return, and the tail meanwhile carries
many times its current, so the load mirror cannot hold d1 and d2. In the
overload bench (20 mV about the trip point after 1 us at VSS, 0.2 V or VDD,
extracted core) the worst delay was 27.9 ns at tt and 46.8 ns at ss_cold,
but 192.8 ns at ff_hot, where OUT dropped briefly at the return from 0.2 V
and settled on the right side only 191 ns later. With 3 mV the first
decision takes hundreds of ns at every corner, so 20 mV shows the fault at
one corner only.

flutail_loop now holds the replica's common mode at a floor. A third
replica input M1Rc, as wide as M1Ra and M1Rb together, sits between x and
csr with its gate at vfl, which a 0.5 uA unit on vbd sets across a 0.3u/5u
diode: 0.453 V at tt, 0.503 V at ss_cold and 0.405 V at ff_hot. Inside the
common-mode range M1Rc carries 0.08 to 0.17 uA at 0.65 V and moves the tail
current by at most 0.15 %. Below vfl it takes the replica current, and y
stays within 15 mV of its working value (scratch DC decks with the extracted
core). The overload bench now reads at most 32.2 ns.

A first floor, M1Rc of 1.25u on a 0.3u/8u diode, left y 50 mV high at
ff_hot, because the narrow floor input pulled csr low enough to push M0R
towards triode. M1Rc's capacitance on x and csr and the wire on csr cost
2.3 to 2.5 deg of loop phase margin (56.6 deg at ff_hot and 0.9 V).

Values lost between the trip deck's runs
----------------------------------------

The trip deck runs the 0.8 V ramp a second time at the far end of the
temperature range. Values made with ``let`` during the first run were gone
after the second ``tran``, because a vector belongs to the plot of the run
that made it. The values that the second run compares with the first are
kept as control variables (``set``). A ``meas`` that timed rdy printed
``name = value``, which signoff read as a figure and then reported as found
nothing, so the rdy time is now worked out from the vectors.

Drain wiring heavier on d2
--------------------------

In the drawn core d2 carried 0.77 fF more wiring than d1 (2.81 fF against
3.58 fF, extracted), because the crossing tracks of the quad lay at
different heights. d2 now lies above d1 on both the upper and the lower
tracks, so both risers are 10.5 um long, and a common-source shield track
between the lower row and the drain tracks gives each lower drain track cs
on one side and the other drain on the other. The extraction reads 3.634 fF
on d1 and 3.609 fF on d2. The core grew from 808.5 um2 to 832.9 um2.

Bias line charged from 0 V at every enable
------------------------------------------

IBIAS is clamped to VSS while EN is low, so each enable charged the pin's
line from 0 V at 1 uA, about 0.5 us per pF. With 2 pF on the pin the
start-up bench read 1.46 us at ss_cold against its 1 us limit. Holding the
pin at its working voltage instead keeps every mirror on it conducting
(about 4 uA at ff_hot), so the clamp stays and flutail_bias precharges the
line at enable.

The precharge is an nMOS source follower (Mfo) from VDD into IBIAS. Its gate
node, follow, is fed by a stack of three long pMOS with their gates at VSS
(0.38, 0.48 and 0.59 uA at ss_cold, tt and ff_hot) and sits on a replica of
the follower over half of the IBIAS diode, so the follower drives the line
towards a level just below its working voltage, and its current falls as
the line comes close, whatever the line's capacitance. Msn, a copy of the
IBIAS diode on follow, takes the stack current once the diode's current
passes 0.31 to 0.60 of its working value, follow drops to 21 to 46 mV, and
the follower is off. The pin's own current does the rest. At the end of the
start-up bench the follower carries 0.3 nA at ff_hot. The stack current
flows from VDD through Msn while EN is high and adds 0.48 uA at tt. The
start-up bench with 2 pF and the current switched on with EN reads 0.648,
0.820 and 0.425 us at tt, ss_cold and ff_hot, and 0.585, 0.719 and 0.440 us
with no line (startup_no_line, extracted core).

Three earlier forms failed. A boost current cut by a fast comparator
stopped only once the comparator had swung, so the line overshot 59 mV at
tt and 119 mV at ff_hot with 2 pF, and 131 and 223 mV with no line, where
the pin has about 0.1 pF of its own. A boost mirrored from the difference
of a threshold and a copy of the diode's current, with a gain of 16, was
held on above the threshold by the mirror's subthreshold current: 0.3 uA
kept flowing into IBIAS at ff_hot, which sat 18 mV high. In the present
form a short switch between the stack and follow dumped the stack's channel
charge into the follower's gate (0.67 V against 0.28 V settled at ff_hot),
and the line overshot 41 mV with 2 pF and 109 mV with none. The switch Msw
is now 5 um long, which spreads the charge over about 10 ns (3 mV and 21.5
mV). In power-down the follower leaked 52 nA into the clamped pin at ff_hot
until Men, a pMOS off in power-down, was placed in series with it (0.7 nA).

The function deck at tt was run once by hand with 2 pF on IBIAS and with
the bias current and VCM both switched on at the edge of EN (a copy of the
deck that signoff writes, after the merge of the floor and the precharge,
extracted core). It found code 63, as with both applied from time zero,
made no wrong decision of 12, and RDY rose at 5.33 us. The pin rule now
lets both turn on with EN, and the model checks them only from 1 us after
EN rises.

The power-down bench at ff_hot reads 412.2 nA with the precharge alone
against 388.1 nA before, and 416.1 nA with the common-mode floor as well.
About 6.5 nA is the precharge's own steady leakage, 4.8 nA of it gate
leakage in the stack. The first entry draws about 22 nA more, which decays
from 425 nA to 410 nA between 0.4 us and 1.2 us after EN falls and is not
seen in the analog-only decks. Its cause was not traced.

The power-down deck at ff_hot stopped with "timestep too small" at 9.294 us
(node xclk_buffer.net1, the bench's clock buffer) with 2 fF of wire load on
follow. It runs through with 2.5 fF, and also with 2 fF and a 150 ps step
limit (412.1 nA, 18 % more CPU). 2.5 fF is as much an estimate as 2 fF, and
the stop is of the kind described under whole-circuit runs stop at logic
events, so a later change to any block can bring it back.

Start-up with no line not run in CI
-----------------------------------

The start-up bench with no line on IBIAS was first added to the sign-off
configuration as a bench that no row reads. signoff runs only the benches
that a row uses, so the CI run of 4aaf908 listed it as not run, and no
figure came of it. It moved to the datasheet's configuration, and ``make
datasheet-runs`` runs it at the three corners (0.59, 0.72 and 0.44 us at tt,
ss_cold and ff_hot).

Wire loads on the logic
-----------------------

Every CPU time in the next four entries is user plus system time of one
``signoff sim ... --samples 0`` run, measured with /usr/bin/time, on one
thread, while the machine's eight cores carried up to eight such runs. Runs
marked *cut* are copies of the function deck ending at 1.2 us (EN rises at
0.32 us), with the active-current window moved to 0.5 to 1.2 us and the code
read at 1.1 us. All runs use the extracted core.

The netlist of flutail_ctrl held cells only, and the always-on cells in
spice/flutail_digital.spice had no wire on any net, while every schematic
block carries estimated wire loads. scripts/logic_spice.tcl now puts a kit
``cparasitic`` capacitor to VSS on every net of the generated netlist, 1 fF
for each cell input on the net, an output port counting as one input for its
route to the next cell. The rule comes from the kit's routed flow on
flutail_ctrl (``make flow``, build/flow/results/ihp-sg13g2/flutail_ctrl/base/6_final.spef,
wire capacitance only):

.. list-table::
   :header-rows: 1

   * - Cell inputs on the net
     - Nets
     - Mean wire (fF)
     - Range (fF)
   * - 1
     - 54
     - 0.75
     - 0.13 to 2.44
   * - 2
     - 6
     - 2.03
     - 1.62 to 2.53
   * - 3
     - 8
     - 3.73
     - 2.03 to 5.99
   * - 4
     - 5
     - 5.00
     - 2.50 to 7.87
   * - 5
     - 3
     - 5.98
     - 1.64 to 11.49
   * - 6 to 8
     - 11
     - 7.97
     - 5.43 to 11.08

Over the 87 nets that are neither ports nor clock the wire is 1.03 fF for
each input (a least-squares line gives 1.15 fF per input less 0.28 fF). The
other ports, routed to the block's edge, carry 1.6 to 2.4 fF. The routed
clock tree (five buf_4 and their nets) carries 40.5 fF of wire from the clk
port to the 19 flops, where the rule gives gclk 19 fF: the flow's tree spans
the whole block, while the transistor netlist has one net with no tree.

The always-on cells follow the same rule by hand (EN 17 fF for its 17 cell
inputs, CLK 1 fF, the clock gate's nets 1 to 3 fF, each output to the analog
1 fF). A net that enters flutail_ctrl is loaded once, by the generated
netlist. The writer's tests (tests/test_logic_spice.tcl, case fanout.v) check
the value on a net with three inputs, on an output port that is read inside,
on an output port alone and on a net with no input, and the ngspice case now
loads the kit's capacitor models.

Clock driver for gclk
---------------------

One sg13g2_and2_1, the clock gate's AND, drove gclk into the 19 flops of
flutail_ctrl and the two flops of the reset synchroniser: 21 clock pins
(2.8 fF each, 59 fF) and, with the new loads, 21 fF of wire. That is 2.6
times the library's fanout limit of 8, and its Liberty tables give a rise of
about 0.4 ns at tt and 0.65 ns at the slow corner for that load, where the
logic's own nets switch in 0.1 to 0.15 ns.

gclk now comes from an sg13g2_buf_4, the cell that the flow's clock tree
uses, placed on vddl so that it draws nothing in power-down (its input is
held low by the always-on AND while vddl is clamped). The reset synchroniser
stays on the AND's output (now clock_gated, 3 fF). rst_n still leaves the
synchroniser after its clock-to-Q and a slow edge (19 reset pins and 19 fF),
so it changes well after the buffered edge has reached the flops of
flutail_ctrl. In a cut run at tt gclk rose from 10 % to 90 % in about 0.2 ns,
and vddl dipped by 37 mV at each rising edge.

The power-down bench with the loads, the buffer and C5 of 4 fF (next
entry), and otherwise as before (200 ps step limit, reltol 1e-4, 1 ns
ramps, 10.72 us), read 416.03 nA at ff_hot (416.03 and
399.19 nA for the two entries, 1837.6 s of CPU) against 416.1 nA, so the
buffer added no leakage.

Wire load on follow
-------------------

C5 on follow in flutail_bias was 2.5 fF, a value chosen because the pd deck
ran with it (2 fF stopped at 9.29 us). follow joins five devices (Msw, Mrf,
Msn, Mcf and the gate of Mfo), and by the logic's rule of 1 fF for each
device beyond the first it carries 4 fF, about 20 um of Metal2 at the flow's
0.17 fF/um. C5 is now 4 fF, and the schematic says why.

Whole-circuit runs stop at logic events (continued)
---------------------------------------------------

ngspice's OSDI load routine (src/osdi/osdiload.c in the ngspice source)
hands the compiled PSP models the last Newton iterate as their operating
point (``prev_solve`` is ``CKTrhsOld``), and a rejected time point is retried
with a smaller step but without the prediction from the state history that
the built-in devices use (MODEINITPRED). A time point whose Newton iteration
diverges therefore starts every retry from the diverged iterate, and the step
falls to 1e-21 s without converging. This was read in the source, not traced
in the installed ngspice-45, but it fits the runs: an iteration limit of 4 or
30 in place of 10 stopped at the same instant to five digits, and once a
time point had failed no smaller step converged. The node that ngspice names
appears to be the first internal node of the netlist
(xdut.xanalog.xswitch.cal_bar in func, which lists xdut first, and
xclk_buffer.net1 in pd, which lists the bench's buffers first), not the node
that failed.

A cut run at tt with reltol 1e-3, saving the clock path, showed the step
that goes wrong. The bench's clock source rose over 1 ns, and during the
first 0.4 ns of that ramp, where nothing but the ramp moved, the step grew
from 0.1 ns to 0.22 ns. The next step spanned the moment when the buffer's
first stage switched, CLK rose (from -0.007 V to 1.095 V within one 0.14 ns
step in the run that went through that edge), the clock gate, the buffer and
19 flops followed, and vddl dipped. Newton diverged on that step and every
retry failed. The 200 ps limit kept the step short enough in the runs of
CI, at 1.7 to 2 times the CPU.

The bench's clock and enable were then made to rise and fall in 100 ps at
the inputs of their kit buffers, as they would from a kit cell, while the
IP's pins still saw the buffers' own edges. The breakpoints at the ends of a
100 ps ramp restart the step at about 10 ps just as the buffer switches, so
the step is short when the logic's edge arrives. The decks went back to
1 ns ramps later (stop in the last trial at ff_hot, below).

.. list-table::
   :header-rows: 1

   * - Run (tt unless named)
     - Result
     - CPU time
   * - cut, before these changes, reltol 1e-4, step up to 1 ns
     - runs through
     - 103.2 s
   * - cut, before these changes, reltol 1e-3, 1 ns
     - stops at 0.4505 us, 0.5 ns into a rising CLK ramp
     - 38.1 s
   * - cut, loads and buffer, reltol 1e-4, 1 ns
     - stops at 1.0504 us, at a rising CLK ramp
     - 111.6 s
   * - cut, loads and buffer, reltol 1e-3, 1 ns
     - stops at 0.5505 us, at a rising CLK ramp
     - 47.5 s
   * - same, gclk driven by the AND as before
     - stops at 0.6005 us, at a falling CLK ramp
     - 51.1 s
   * - same, buffer on VDD
     - stops at 0.5505 us
     - 53.4 s
   * - same, trtol 1
     - stops at 0.5503 us
     - 71.2 s
   * - same, itl4 4 or 30 (10 by default)
     - both stop at 0.55052 us, as with 10
     - 47.8 s, 52.4 s
   * - same, 20 fF on CLK
     - stops at 0.6003 us
     - 59.9 s
   * - cut, loads and buffer, reltol 1e-4, 400 ps limit
     - stops at 0.8504 us
     - 131.8 s
   * - cut, loads and buffer, reltol 1e-4, 300 ps limit
     - stops at 0.6504 us
     - 98.3 s
   * - cut, loads and buffer, reltol 1e-4, 200 ps limit
     - runs through
     - 221.9 s
   * - cut, loads and buffer, reltol 1e-3, 200 ps limit
     - runs through
     - 172.7 s
   * - cut, 100 ps ramps, reltol 1e-4, 1 ns
     - runs through
     - 113.3 s
   * - cut, 100 ps ramps, reltol 1e-3, 1 ns
     - runs through
     - 68.5 s
   * - cut at ss_cold, 100 ps ramps, reltol 1e-3, 300 ps limit
     - runs through
     - 126.7 s
   * - cut at ss_cold, 100 ps ramps, reltol 1e-3, 400 ps limit
     - runs through
     - 103.2 s

Whole decks with the 100 ps ramps and no limit below ngspice's default (the
print step, 1 ns):

.. list-table::
   :header-rows: 1

   * - Deck, corner, reltol
     - Result
     - CPU time
   * - func, tt, 1e-3
     - runs through: 0 errors of 12, code 63, RDY 5.3307 us after EN,
       58.57 uA
     - 480.2 s
   * - func, ff_hot, 1e-3
     - runs through: 0 errors, code 63, 5.3305 us
     - 472.2 s
   * - func, ss_cold, 1e-3
     - stops at 0.3419 us, 22 ns after EN rises, while the logic's rail
       comes up
     - 28.4 s
   * - func, ss_cold, 1e-4
     - stops at 0.5469 us, where s2 falls through the restorer's threshold
       during the start-up (CLK low, 3 ns before a rising edge)
     - 71.3 s
   * - pd, ff_hot, 1e-3
     - stops at 9.3206 us, 0.57 ns after EN falls in the second enable
     - 472.9 s

So the ramps cure the stops at the clock's edges, but a transition inside
the IP that the step grows across (the restorer at ss_cold during start-up,
EN's fall into power-down) still stops the solver when the step may reach 0.5
to 1 ns. Shorter limits and the looser tolerance were then run on the whole
decks with the ramps:

.. list-table::
   :header-rows: 1

   * - Deck, corner, reltol, limit
     - Result
     - CPU time
   * - func, ss_cold, 1e-3, 500 ps
     - stops at 0.5477 us, at the restorer transition of the run above
     - 41.1 s
   * - func, tt, 1e-3, 400 ps
     - stops at 2.1569 us, 7 ns after a rising CLK edge, in the first trial
     - 198.5 s
   * - func, ss_cold, 1e-3, 400 ps
     - stops at 4.2594 us, 9 ns after a rising CLK edge
     - 388.6 s
   * - func, ss_cold, 1e-3, 200 ps
     - stops at 3.0523 us, 2 ns after a rising CLK edge
     - 427.7 s
   * - func, ff_hot, 1e-3, 200 ps
     - stops at 2.1938 us, 44 ns after a rising CLK edge
     - 290.1 s
   * - pd, ff_hot, 1e-3, 200 ps
     - stops at 2.1938 us, as func at ff_hot (the decks are alike up to
       RDY)
     - 273.3 s

With reltol 1e-3 a stop comes at some corner whatever the limit, as it did
before the loads (func at ss_cold stopped at 1.15 us with reltol 1e-3 and
the 200 ps limit). The stops have no single site: the clock's edges, the
logic's rail coming up, the restorer and the trials' events each caused one,
and a change anywhere moves them. Their common cause is the retry from a
diverged iterate, which no circuit change removes, and only a short step
keeps rare. The decks therefore keep reltol 1e-4 and the 200 ps limit, and
took the 100 ps ramps and the loads.

The final decks (the loads, the gclk buffer, C5 of 4 fF, 100 ps ramps,
reltol 1e-4, the 200 ps limit, and pd ending at 10.52 us) ran through at
every corner they run at:

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - Figures
     - CPU time
   * - func, tt
     - 0 wrong decisions of 12, code 63, RDY 5.3307 us after EN,
       58.49 uA
     - 1640.4 s
   * - func, ss_cold
     - 0 of 12, code 64, 5.3312 us, 51.62 uA
     - 1715.7 s
   * - func, ff_hot
     - 0 of 12, code 63, 5.3305 us, 66.02 uA
     - 1654.0 s
   * - pd, ff_hot
     - 416.42 nA (416.42 nA and 399.59 nA for the two entries), code 32
       and cmp high before the second entry
     - 1898.1 s

Against the last CI run (0 errors, 5.33 us, 58.0 uA, codes 63, 64 and 63,
416.1 nA) the codes and times are unchanged and the active current at tt is
0.49 uA higher, which the clock's new wire and buffer account for (about 32
fF more switched at 10 MHz, 0.4 uA).

The decks of commit 26679b2 (no wire loads on the logic, the AND driving
gclk, C5 of 2.5 fF, 1 ns ramps, pd ending at 10.72 us) were run on the same
machine in the same hour, from a copy of that commit built under build/, to
compare the CPU under the same load:

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - 26679b2
     - Final decks
   * - func, tt
     - 1545.2 s (0 errors, code 63, 5.3307 us, 57.97 uA)
     - 1640.4 s
   * - func, ss_cold
     - not run
     - 1715.7 s
   * - func, ff_hot
     - 1462.1 s (0 errors, code 63, 5.3305 us, 66.53 uA)
     - 1654.0 s
   * - pd, ff_hot
     - 1720.0 s (416.14 nA)
     - 1898.1 s

The final pd deck with C5 at 2 fF, the value that stopped the old deck, ran
through in 1671.8 s and read 416.42 nA, as with 4 fF, so the deck no longer
hangs on that capacitor. That pair also shows the spread of CPU on the shared
machine: the two runs differ by 2 fF on one node and by 13 % in CPU. The
final decks took 6 to 13 % more CPU than those of 26679b2, within that
spread, so these runs show no change of CPU either way. The CI log (about
1150 s for func and 1251 s for pd, with nothing else running) remains the
figure to compare with, and the wall time and CPU aims of CI are not met by
this work.

The same decks with the new ramps and without the limit below 1 ns ran
through at tt and ff_hot with reltol 1e-3 in 480 s and 472 s, a third of the
CPU, so the limit and the tolerance, not the circuit, set most of the cost. A
retry that starts from the last accepted solution, as the built-in devices'
prediction does, is the change that could let the decks drop the limit, and
it lies in ngspice, not in the project.

Power-down bench shortened again
--------------------------------

The second enable of the pd deck now starts as the first window closes
(7.22 us, with the bias current switched on at the same edge, as the pin
rule allows), 0.2 us earlier than before, two clock periods so that EN keeps
its phase to CLK. The second entry, its state check and its window move with
it, and the deck ends at 10.52 us. The windows stay 0.8 us to 1.2 us after
each entry, because the first entry's current still falls by about 0.6 nA in
each 100 ns at the end of its window, so a shorter or earlier window would
read a different figure. With the same loads the figure moved from 416.03 nA
(10.72 us) to 416.42 nA (10.52 us, with the ramps). The 2 % of simulated time
saved is below the spread of CPU on the shared machine (1898.1 s for the
final deck against 1837.6 s for the longer one).

Stop in the last trial at ff_hot
--------------------------------

After the merge of the loads, the 100 ps ramps, the DAC line precharge and
the closer decisions, func and pd at ff_hot both stopped with "timestep too
small" at 4.78817 us, 38 ns after the clock edge that released eq in the
seventh trial, as s2 fell through the restorer's threshold and cmp rose
through 0.6 V. func at tt and ss_cold ran through. A copy of the function
deck cut at 4.85 us and saving the bias and first-stage nodes showed the DAC
line precharge at rest throughout the trial (kick at 18 mV, vbt at 94.1 mV
within 0.1 mV, ksup at VDD), so the precharge takes no part. Each of four
single changes ran through that instant (the same cut deck at ff_hot,
/usr/bin/time, user plus system, with five other runs on the machine):

.. list-table::
   :header-rows: 1

   * - Change
     - Result to 4.85 us
     - CPU time
   * - none
     - stops at 4.78817 us
     - 942 s
   * - the DAC line follower Mkf deleted
     - runs through
     - 895 s
   * - 100 fF in place of 10 fF on kick
     - runs through
     - 918 s
   * - the bias block as before the DAC line precharge
     - runs through
     - 917 s
   * - 1 ns ramps at the bench buffers' inputs, as before
     - runs through
     - 950 s

The stop is therefore of the kind under whole-circuit runs stop at logic
events: a fast edge inside the IP within one 200 ps step, and a change
anywhere in the netlist moves it. The 100 ps ramps were only needed for
runs without the step limit, which the decks keep, so the decks went back to
the 1 ns ramps with which they had run in CI before. Every figure depends
on the deck running through, and a circuit change can bring such a stop
back at some corner until the solver retries a failed time point from its
last accepted solution.

Overload rows blind to a lost floor
-----------------------------------

The overload bench returned every case to 20 mV about 0 V at 0.8 V, and
OUT's delay and state were its only figures. Without the common-mode floor
those returns read 27.9 ns at tt and 46.8 ns at ss_cold, inside the 50 ns of
overload_delay, so only ff_hot caught a lost floor, and the tail gate's
windup, the quantity that the floor limits, was judged by no row.

The deck (benches/overload.cir) now only drives the inputs and writes the
input sources, OUT and y to overload.txt, and benches/overload.tcl judges
it. The routine finds each excursion from the input sources themselves (both
inputs outside 0.6 V to 1.0 V), times each return from the midpoint of its
input edge to OUT's last crossing of VDD/2 in the new direction within
0.49 us, counts a wrong output at 0.49 us, and requires at least one timed
decision for every excursion, as the deck's own measurements did. It also
prints y's largest departure from its value just before the first
excursion, over the rest of the run (y_excursion_mv). The routine has its
own tests (tests/test_overload.tcl) on tables written by
tests/cases/make_cases.tcl: known delays and windups, the worst case first
and last, a glitch at the return, a stuck, a swapped and an untimed output,
and truncated, short, uneven, flat, empty, garbled and incomplete tables.

Two excursions joined the twelve returns: both inputs to VSS and back to
0.65 V, and both to VDD and back to 0.9 V, each returned once to either side
of the common mode. The twelve returns are then repeated at 3 mV, which the
routine prints as tpd_3mv_ns and errors_3mv. overload_delay and
overload_function judge the 20 mV set, overload_delay_3mv reports the 3 mV
set with no limit, and overload_windup holds y_excursion_mv to 60 mV at
every corner.

With the floor, y ends every excursion within 15 mV of its working value at
tt, and the largest departure is a kick of the return edge through the
pair's gates (28 mV at tt, just after the return). The returns to 0.65 V
leave y 5.4 mV from its value at 0.8 V, so the common mode itself adds little
to the figure. To record the circuit without the floor, the deck that
``signoff sim`` wrote at each corner was copied to build/scratch, M1Rc and
its bias (Mfp, Mfd, Mfc) were deleted from flutail_loop in the copy, and the
copy was run by hand with ngspice and judged with the same routine. Nothing
of it was committed.

.. list-table:: Overload bench, extracted core, other blocks schematic
   :header-rows: 1

   * - Figure
     - Floor
     - tt
     - ss_cold
     - ff_hot
   * - y_excursion_mv
     - with
     - 28.1
     - 22.1
     - 34.5
   * - y_excursion_mv
     - removed
     - 903.8
     - 703.6
     - 1096.0
   * - tpd_ns (20 mV)
     - with
     - 27.7
     - 24.9
     - 32.0
   * - tpd_ns (20 mV)
     - removed
     - 27.7
     - 46.7
     - 191.6
   * - errors_3mv
     - removed
     - 3
     - 3
     - 3

The runs with the floor are ``signoff sim signoff/flutail.toml overload
--corner C`` on commit a099beb's circuit (errors 0 and errors_3mv 0 at every
corner, tpd_3mv_ns 58.5, 50.6 and 70.1 ns). Without the floor the windup is
about 32 times the figure with it at every corner, so the 60 mV limit fails a
lost floor at every corner and leaves 43 % of margin at ff_hot. It also
fails the first floor of the design notes, which left y 50 mV high at ff_hot.
Without the floor the 20 mV returns still pass overload_delay at tt and
ss_cold, and three of the 3 mV returns end on the wrong side at every corner
(the copies ran 72.0 s, 71.9 s and 82.3 s of CPU at tt, ss_cold and ff_hot).

The new cases and the 3 mV set made the run 36.7 us long, against 12.7 us.
The deck's step was limited by its 1 ns print step, which set the CPU time.
A 2 ns limit was compared with it at tt on one deck (ngspice run by hand,
/usr/bin/time, user plus system):

.. list-table::
   :header-rows: 1

   * - Step limit
     - tpd_ns
     - tpd_3mv_ns
     - y_excursion_mv
     - CPU time
   * - 1 ns
     - 27.85
     - 59.02
     - 28.11
     - about 100 s
   * - 2 ns
     - 27.70
     - 58.45
     - 28.11
     - 67.9 s
   * - 5 ns
     - 27.71
     - 57.39
     - 28.11
     - 48.4 s

The deck keeps 2 ns (``tran 1n 36.7u 0 2n``). The 1 ns run was ``signoff
sim`` under /usr/bin/time (105.8 s with the core's extraction, before the
DAC line precharge), so its CPU time is approximate. One run of the final
deck takes 66.2 s at tt, 76.9 s at ss_cold and 69.5 s at ff_hot
(/usr/bin/time on ``signoff sim``, user plus system, extraction included),
against 39.1 s at tt before.

At the crossings (``signoff sim signoff/crossings/flutail_crossings.toml
overload --corner ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 1``,
318 s of CPU for the four) the floor holds y to 27.9, 28.2, 23.7 and
32.3 mV, the 20 mV returns read 26.9, 23.4, 24.8 and 32.2 ns and the 3 mV
returns 54.7, 45.7, 50.5 and 70.0 ns, with no wrong output.

Start-up at the bias pin rule's slowest current
-----------------------------------------------

The bias pin rule now allows 0.8 uA to 1.2 uA, and a current that rises from
zero at the edge of EN, no slower than a linear ramp to its final value. The
start-up bench runs at the slowest case: 0.8 uA, 2 pF on the pin and a linear
ramp from the EN edge. With the circuit as it was, a 0.5 us ramp read
1.133 us at ss_cold and 1.023 us at tt, and a 0.3 us ramp 1.039 us at ss_cold
and 0.878 us at tt. The DAC gate line vbt was the last to settle (the tail
0.85 us at ss_cold with 0.5 us): it rises 0.24 V at ss_cold from the DAC
reference alone, about 12 pF of gate at 4.8 uA.

flutail_bias now precharges vbt at enable, with the same scheme as the IBIAS
line. A follower Mkf (4u/0.5u) drives vbt from VDD through Mbe, which is off
in power-down. Its gate node kick sits on a replica follower Mkr over a
replica diode Mkd, both fed with 1 uA from vbd (Mkp, two fingers of the vbd
diode), and Mks, a copy of Mkd on vbt, pulls kick to VSS once vbt carries the
replica's current density, which turns the follower off. The replica and
the copy are 32 fingers of 2.4u/2.4u, the DAC unit's width at a quarter of
its length, at a quarter of the unit's current density. Mkc clamps kick in
power-down. Kick and krep carry 10 fF of wire along their arrays. At ss_cold
the follower peaks at 11.8 uA and delivers 1.73 pC of the line's charge in
the first microsecond (a scratch copy of the start-up deck with a 0 V source
in its drain).

The first replica was 32 DAC units (2.4u/9.6u) at half the unit's density.
It gave nothing (1.213 us at ss_cold with a 0.5 us ramp, against 1.133 us),
because a replica at the unit's length charges exactly as slowly as the line
for the same current density. A shorter replica is faster by the square of
the length ratio, but sits higher. An operating point of single diodes at
the unit's density put 2.4u/2.4u above 2.4u/9.6u by 27 mV at tt, 35 mV at
ss_cold, 19 mV at ff_hot, 36 mV at ss, 1.08 V, 85 C and 20 mV at ff, 1.08 V,
-40 C, so the replica's density sets how far short of its working level the
follower stops, and that distance grows with temperature. Runs with a 0.3 us
ramp (scratch copies of the start-up deck, extracted core):

.. list-table::
   :header-rows: 1

   * - Replica and copy
     - ss_cold
     - tt
     - ff_hot
   * - 48 fingers (a sixth of the density)
     - 0.853 us
     - 0.854 us
     - 0.801 us
   * - 40 fingers
     - 0.841 us
     -
     - 0.797 us
   * - 32 fingers (a quarter)
     - 0.803 us
     - 0.834 us
     - 0.793 us
   * - 24 fingers (a third)
     - 0.740 us
     - 0.824 us
     - 0.787 us

24 fingers sets the replica about 6 mV above the line's working level at
ss_cold, so 32 was kept. The follower first leaked 1.3 nA at ff_hot in
power-down through Mbe (4u/0.5u) and itself. Mbe is now 1u/2u, which carries
the follower's start-up current at ss_cold with no change in the start-up
time (0.806 us against 0.803 us), and the bias block's power-down current
rose by 0.46 nA in all (start-up deck held with EN low at ff_hot, analog
blocks only, 381.8 nA before and 382.3 nA after, scratch). With 1 uA into
IBIAS the analog supply after start-up at tt rose by 1.24 uA (56.69 uA to
57.93 uA, start-up deck at tt, code 64, scratch), the current of Mkp and
its drain's channel-length modulation.

At the crossings the 0.3 us ramp read 1.033 us at ss, 1.08 V, 85 C (tail
0.878 us), a miss. There the IBIAS line itself settles last: with 0.8 uA at
85 C it closes its last millivolts with a time constant of about 145 ns, the
DAC line follows it with about the same, and the precharge does not act once
vbt is within the replica's distance. 24 and 28 fingers gave 1.016 us and
1.025 us there. A 0.2 us ramp read 0.958 us and a 0.1 us ramp 0.887 us, so
the rule's rise time is 0.2 us, which a reference that is already running
and switched by EN can meet.

With the 0.2 us ramp two more replicas were tried at ss_hot and ss_cold
(scratch copies). 24 fingers of 2.4u/2.4u read 0.937 us and 0.664 us, which
gains 21 ns at ss_hot for a replica that sits above the line's working level
at ss_cold. 32 fingers of 2.4u/4.8u at half the unit's density, whose
distance from the working level varies less with temperature (operating
points put 2.4u/4.8u 8 to 17 mV above the unit), read 0.968 us and 0.787 us
(0.748 us at tt, 0.641 us at ff_hot), because the longer replica is only
about a third as fast as the short one. 32 fingers of 2.4u/2.4u stay.

.. list-table:: Start-up bench, 0.8 uA rising over 0.2 us, 2 pF, extracted core
   :header-rows: 1

   * - Corner
     - settle_us
     - tail
     - CPU time
   * - tt
     - 0.737
     - 0.597
     - 20.9 s
   * - ss_cold
     - 0.741
     - 0.609
     - 15.9 s
   * - ff_hot
     - 0.639
     - 0.514
     - 23.6 s
   * - ss_hot
     - 0.958
     - 0.793
     -
   * - ff_cold
     - 0.653
     - 0.534
     -
   * - ss_cold_bcs
     - 0.739
     - 0.606
     -
   * - ff_hot_wcs
     - 0.639
     - 0.514
     -

The three corners are ``signoff sim signoff/flutail.toml startup --corner
C``, and the crossings ``signoff sim signoff/crossings/flutail_crossings.toml
startup --corner ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 1``
(60.6 s of CPU for the four), all on commit a099beb. CPU times are
/usr/bin/time on ``signoff sim``, user plus system, with the core's
extraction. ss_hot holds 4 % of margin.

The replica loop's phase margin fell by about 0.4 deg at every corner (59.2,
62.7 and 55.1 deg at tt, ss_cold and ff_hot, loop bench).

The benches whose rows the precharge can move were run again on commit
a099beb's circuit, one corner at a time with ``signoff sim
signoff/flutail.toml BENCH --corner C`` (trim with ``--samples 0``, cal with
its 8 samples), two runs at once while other simulations shared the machine.
CPU times are /usr/bin/time on ``signoff sim``, user plus system, with the
core's extraction.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss_cold
     - ff_hot
   * - delay, tpd_ns
     - 25.67 ns (142 s)
     - 24.30 ns (136 s)
     - 27.58 ns (139 s)
   * - trim, range_mv and step_mv
     - 29.8 and 0.48 mV (180 s)
     - 23.7 and 0.40 mV (212 s)
     - 37.12 and 0.60 mV (162 s)
   * - trim, slope_mv
     - 60.08 mV
     - 47.76 mV
     - 74.82 mV
   * - cal, offset_mv (8 samples)
     - 0.045 to 0.523 mV (337 s)
     - 0.015 to 0.330 mV (318 s)
     - 0.256 to 0.539 mV (345 s)
   * - cal, temp_offset_mv (8 samples)
     - 0.012 to 0.477 mV
     - 0.030 to 0.700 mV
     - 0.094 to 0.852 mV
   * - loop, pm_deg (worst of three)
     - 59.23 deg
     - 62.69 deg
     - 55.07 deg
   * - handover, tpd_ns (errors 0)
     - 7.41 ns
     - 6.97 ns
     - 8.12 ns
   * - cmshift, shift_mv
     - 0.0094 mV
     - 0.0464 mV
     - 0.0106 mV
   * - model, delay_err_pct
     - 5.55 %
     - 7.99 %
     - 4.49 %

Without mismatch every figure is that of the circuit before, within its
last printed digit (the trip point at tt and 0.8 V reads -0.2897 mV against
-0.2900 mV with the new devices and their wire loads deleted from a
scratch copy of the same deck). The cal samples moved (the largest offset at
ff_hot from 0.50 to 0.54 mV, the largest temperature offset at ss_cold from
1.07 to 0.70 mV and at ff_hot from 0.70 to 0.85 mV). Since the circuit
without mismatch did not move, this points to the new devices shifting the
mismatch draws of the devices after them, so that each sample is a
different part. That was not checked further. func and pd were not run here. The analog supply rose by
1.24 uA at tt, so active_current should read about 59.2 uA, and the
precharge adds about 0.5 nA to powerdown_current at ff_hot.

Offset after a temperature move claimed from 8 samples
------------------------------------------------------

The datasheet said that a part calibrated at one end of the temperature
range "stays within the 2 mV limit" at the other, from the 8 samples of the
far-temperature row, whose largest pre-trim offset is 3.17 mV. The trim's
input-referred weight goes as I/gm and rises with absolute temperature,
while the pair's threshold mismatch does not move, so every part keeps a
share of its pre-trim offset after a move, and the parts beyond the 8
samples were not bounded.

``make records`` now records the drift on the model. Each process runs at
its supply of the specification's corners (ss 1.08 V, tt 1.2 V, ff 1.32 V)
from -40 C to 85 C every 10 C and at 85 C, in corners declared in
signoff/records/flutail_records.toml (typed out by
scripts/records_corners.tcl, which includes signoff/flutail.toml and reuses
ss_cold and ff_hot). For each drawn offset, taken as threshold mismatch and
added to the model's own offset at each temperature, the code is found at
one temperature and the trip point read with the parameters of every other.
At -40 C and 85 C the code comes from the logic on the model (records_tb),
in between from a search that decides each trial on the model's trip point;
the two agree on all 6000 codes at the six ends.

Calibrated at -40 C and read at 85 C a part keeps -0.46, -0.47 and -0.50 of
its pre-trim offset at ss, tt and ff, and calibrated at 85 C and read at
-40 C +0.32, +0.32 and +0.34 (least-squares slopes, 10 000 offsets, sigma
1.61 mV). The same warming move puts 1.0 %, 1.3 % and 2.1 % of parts over
2 mV, with a worst of -3.36 mV at ff.

The first rule came from the 1000 offsets of the records, where 99.9 % leaves
a single part: every move up to 115 C then held 2 mV. A second draw of
10 000 offsets (seed 11), with the search on the trip points at every
temperature, gives 90 C for 2 mV (first break at 95 C, ff, 22 parts) and
30 C for 1 mV (first break at 35 C, ff, 42 parts; at 30 C ff has exactly 10
parts, the bar). The datasheet states the rule from the wider draw, the
shares from the same run, and no longer claims 2 mV across the whole range.
The shares scale with the sigma, which rests on 8 samples.

A first run of the script wrote both drift tables to drift_ff.csv, because
the loop that prints the table by size of move reused the variable that held
the draw's name. The printed summary was not affected. The loop variable is
renamed, the test now checks the table's name and row count, and the
figures above are from a fresh ``make records RECORDS_JOBS=2`` on commit
5428327 (2026-12-26).

CPU of the first, step-by-step run on the same circuits and model: the trim
bench at tt with 8 samples 1606 s (859 s wall, two at once), the model
bench at 43 corners 1062 s (536 s wall, two at once), the script 728 s
(Icarus, one at a time), of which the draw of 10 000 offsets is about 30 s.

Model decided below the common-mode floor
-----------------------------------------

With both inputs below the floor the circuit's pair loses its current to the
floor input M1Rc, and the trim current alone moves d2, so the decision rests
on the trim code, while flutail_model still decided on the differential with
its normal delay.

The model bench now reads vfl from the block deck (benches/model_blocks.cir,
the loop's vfl at the operating point at the trip) into the parameter file:
452.5 mV at tt, 503.2 mV at ss_cold and 405.0 mV at ff_hot. The reader
refuses a floor outside 0 to 0.65 V, and the model one at or above 0.8 V.
While both gates lie below vfl (the inputs, or VCM during calibration) the
model drives its signal current to zero and cmp to x, so OUT is x while RDY
is high. The stage delay restarts at the return, so the first decision after
it is never earlier than the stage delay.

The logic bench gains the case floor: after RDY both inputs go to VSS for
1 us twice, and OUT must be x in all 100 samples of each and right 150 ns
after the return to +3 mV and to -3 mV; one input at VSS at a time must give
a known and right OUT. The previous model fails the two unknown checks
(known in 100 of 100 samples); the new one passes all 16 checks, in RTL and
in the netlist. The reset test still reads 0 unknown of 1513 samples.
``signoff sim signoff/flutail.toml logic``: 0 failures, 0 unknown, 15.5 s.

The model bench, rerun with the new model, reads a model_delay of 5.55 %,
7.99 % and 4.49 % at tt, ss_cold and ff_hot, the figures of the CI run, and
19.35, 16.05 and 22.45 ns for model_delay_limit. Over the 43 corners of the
records it reads 3.52 % to 9.23 %, the largest at ss, 1.08 V and 40 C, and
8.2 % to 9.2 % at every ss temperature above -40 C. That is inside the 10 %
limit but closer to it than any corner of the specification. The bench alone
takes 23.0 s at tt (``signoff sim signoff/flutail.toml model --corner tt``,
with signoff's own start-up).

The planted faults still fail, each run once by hand in a copy of commit
c8923f8 with its patch applied and rebuilt: weak_iref reads 145.15 ns for
model_delay_limit at tt (37.8 s), and sar_keep_bit reads 64 failures on the
logic bench (16.5 s), against 56 before, because the new case adds four
failures in each view (wrong code, and wrong decisions after it).

Trim bench's sweeps
-------------------

The trim bench found each of the 128 trip points with a coarse DC sweep over
plus and minus 60 mV in 2 mV steps and a fine one over plus and minus 1.2 mV
in 20 uV steps, 182 points for each code. It took 185.6 s of CPU at tt and
185.4 s at ff_hot, and six runs of it (three rows, three for the planted
fault trim_polarity) made it the third largest cost of CI. Fewer points
gained little: a coarse sweep of 25 points about the predicted trip point
and a fine one of 26 cut the points by 3.2 and the CPU only to 129.6 s,
because each DC sweep starts with a full operating point of about 0.4 s.

Each code now gets one sweep of plus and minus 1 mV in 20 uV steps about
the trip point that the last two codes predict (twice the last less the one
before), and the two-step search over the whole range only where that finds
no crossing, as at codes 0 and 1. The run takes 84.0 s at tt (``signoff sim
... trim --corner tt --samples 0``, /usr/bin/time, user plus system) and
95.6 s at ss_cold and ff_hot each with two runs at once. The trip points
agree with the old search within 0.01 mV at tt and ff_hot, the sweeps' grid
(the largest step at ff_hot reads 0.61 mV against 0.60 mV, the same step on
another grid). With the planted fault trim_polarity the slope reads -60.09
mV at tt, as before, in 88.1 s. A code whose search finds no trip point at
all stops the run.

Function bench's decisions
--------------------------

The step limit stays (whole-circuit runs stop at logic events), so the
function deck's simulated time was cut where it measured nothing. Its
twelve decisions were 200 ns apart from 0.55 us after RDY. They now come
160 ns apart from 0.15 us after RDY, each still read 150 ns after its input
changed, so the deck ends at 7.6 us in place of 8.4 us. The active current
is averaged over the same twelve decisions. At tt the deck took 1293 s of
CPU (commit 2e867e3, with 100 ps ramps, five other runs on the machine),
where the 8.4 us deck with the same logic but without the DAC line
precharge had taken 1640 s under a similar load. A clean-clone CI run
(62ebba3, the decks of fec99b0) still took 2253 s of wall time and 10488 s
of CPU, because pd at ff_hot, the longest run at about 33 minutes, sets the
time of the rows, and the CI time stays on the pending list.

Model delay away from 0.8 V
---------------------------

The model bench compared one 20 mV step at 0.8 V and code 64, the point at
which its block decks measured every first-stage parameter, while a chip
simulation drives the model at any common mode and code of the delay row.
Compared at 0.65 V, 0.8 V and 0.9 V and codes 0, 64 and 127, each about its
own trip point, the model missed the transistors by up to 33.2 %, 40.4 % and
27.9 % at tt, ss_cold and ff_hot, worst at 0.9 V and code 0 (model bench,
first cut of the row model_delay_range). At ss_cold and code 64 the
transistors' rising delay was 21.4 ns, 14.9 ns and 11.8 ns at the three
common modes against 16.05 ns on the model at all three. d2's low level
follows the common mode (at tt and code 0, -373 mV, -265 mV and -189 mV),
and the charge that d2 needs grows with the code, which the model's static
trim current does not carry.

Each fit below took the block decks of every point of the grid at tt from
the model bench's folder and reran only the model (scratch scripts, not
committed), worst of the nine points:

- vlow and vhigh of each point, the rest at 0.8 V and code 64: 16.0 %, at
  0.9 V and code 0.
- vlow, vhigh, go and gm_lag of each point: 16.3 %, at 0.65 V and code 0.
- every first-stage parameter of each point, with the capacitances from the
  admittance of d2 at 100 kHz held at a sixth, a half and five sixths of
  each level: 19.3 %, at 0.9 V and code 127. Above balance that capacitance
  fell with the code (104 fF at code 0 to 64 fF at code 127, 0.9 V), while
  the transistors' falling delay rose with it (13.4 ns to 14.7 ns). The
  admittance is a small signal about each held DC level, and a steering
  switch closed to d2 that saturates at a high d2 would hide its cascode
  node from it but not from a step; that cause was not traced.

The capacitances now come from a transient: the stage 2 deck drives d2 with
the signal current at 20 mV with the input held at the trip point, and
cd2_low and cd2_high are the capacitances that bring the model's d2 from its
level before the step to balance in the time that the transistors take,
with delay_rise and delay_fall from the same steps. With these at each
point the worst error read 4.5 % at tt. Taken from d2's level at the midpoint
of the drive's 1 ns ramp instead of before it, the capacitances read
1.4 % high, and with the stage 2 and step decks on a 0.2 ns step in place
of 0.1 ns the bench read 5.6 %, 9.0 % and 6.1 % at the three corners; from
the level before the ramp it reads 4.5 %, 7.4 % and 4.6 %, the last at
ss_cold, 0.9 V and code 127, where the transistors' d2 leaves its level
about 1 ns sooner than the model's single lag allows. The 0.2 ns step
moved the transistor step at tt, 0.8 V and code 64 by 0.01 ns and halved
its CPU. A grid built from the five points at 0.8 V or code 64 alone, each
parameter the sum of its two offsets from 0.8 V and code 64, read 6.2 %,
9.0 % and 4.6 %, so the bench measures all nine.

The eight operating-point parameters now sit on the grid in the model, which
interpolates them linearly in common mode and code and looks them up only
when either moves: the logic bench took 99.1 s with a lookup at every 0.1 ns
step and 17.2 s with it, against 15.5 s before the grid. model_delay at
0.8 V and code 64 reads 2.3 %, 4.0 % and 2.8 % (was 5.5 %, 8.0 % and 4.5 %).
The first clean-clone CI run with all nine points in the one model bench
failed the planted fault weak_iref: with the loop's reference at one finger
the tail carries less than the 127 units of the DAC, so at code 0 the pair
cannot balance the trim current, the block deck at 0.65 V and code 0 found
no trip point within 60 mV, and the bench stopped at every corner before
model_delay_limit had a value, which signoff counts as a crash and not a
catch. No trip point exists there for that circuit, so no search range
cures it. The main point and the grid are now two benches from the same
script: model runs the decks at 0.8 V and code 64 with every parameter at
that point's value (the grid's value there), for model_delay,
model_delay_limit and the fault (148.15 ns at tt with the fault, 24.4 s),
and model_range runs all nine points for model_delay_range and writes the
parameter file that the records use. At tt model takes 23.7 s of CPU and
model_range 166.2 s, against 23 s for the bench of three decks
(``signoff sim ... --corner tt``, /usr/bin/time, user plus system).

Over the 43 corners of the records (``make records`` on d1b1bea, the grid
in the one bench) model_delay reads 1.33 % to 4.31 % (was up to 9.23 %) and
the worst of the nine points 3.54 % to 9.68 %, the largest at ss, 1.08 V and 60 C, 0.9 V and code 0, where the
model's falling edge is 1.5 ns early (14.05 ns against 15.56 ns) with d2's
low level only 77 mV below balance. That is inside the 10 % limit but
closer to it than any corner of the specification. The logic on the new
model ends on the same code as the search on the trip points for all 1000
offsets at each end of the records' temperature range.
