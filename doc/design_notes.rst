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
