Flutail comparator
==================

Flutail is a self-calibrating continuous-time comparator for the analog
comparator peripheral of a low-power microcontroller, on IHP SG13G2. An nMOS
input pair sits on a single-transistor tail. A replica of the tail and of one
input device, whose gate sees the input common mode, is compared with a
reference current by a pMOS common-gate stage that drives the shared tail
gate, so the tail current stays constant while the tail drops into triode at
low common mode. The pair's gm/I, and with it the input-referred step of the
7-bit trim DAC in the first-stage loads, therefore stays fixed over the input
range. At every enable the logic shorts the inputs to VCM and sets the trim
code by a successive-approximation search, and OUT follows the comparator
once RDY rises.

The IP uses sg13_lv MOS, rppd resistors and cap_cmim only. It contains
the analog blocks, the calibration logic flutail_ctrl in the kit's standard
cells behind a supply header, and an always-on clock gate, reset
synchroniser and isolation.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V
   * - INP, INN
     - analog in
     - Inputs, any level from VSS to VDD. The figures hold for a common
       mode of 0.65 V to 0.9 V, and OUT recovers within 50 ns when the
       inputs return to that range. Open while EN is low.
   * - VCM
     - analog in
     - Calibration common mode, 0.8 V. Draws only switch charge. May turn
       on at the same edge as EN.
   * - IBIAS
     - analog in
     - Bias current, 1 uA plus or minus 20 % into the pin, through a line
       of up to 2 pF. May turn on at the same edge as EN. Clamped to VSS
       while EN is low.
   * - EN
     - in
     - Enable. Low resets the logic, removes its supply, powers the analog
       down and forces OUT, RDY and TRIM low.
   * - CLK
     - in
     - 10 MHz clock. May keep running while EN is low.
   * - OUT
     - out
     - Comparator output, high when INP is above INN. Low until RDY.
   * - RDY
     - out
     - Calibration done.
   * - TRIM[6:0]
     - out
     - Calibrated code.

Pin rules
~~~~~~~~~

The following rules must hold at the pins. The benches apply them, and a
part that breaks them is not simulated.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Rule
     - Reason
   * - EN low for at least two CLK cycles after VDD is valid.
     - The flops power up at random. With EN high during the supply ramp the
       clock gate can stay shut with RDY high.
   * - IBIAS and VCM on from the rising edge of EN until EN falls. IBIAS
       between 0.8 uA and 1.2 uA, through a line of up to 2 pF. From the
       rising edge of EN the pin's current must at every instant be at
       least its final value times t / 0.2 us, so a linear ramp from zero
       over 0.2 us is the slowest allowed.
     - The start-up wait is a fixed 12 cycles. The bias block precharges
       the IBIAS line and the DAC's gate line at enable, and the start-up
       bench holds its 1 us at 0.8 uA, 2 pF and a 0.2 us ramp. A bias that
       rises more slowly, is turned on later, or is off before EN falls
       leaves a wrong code with RDY high.
   * - OUT is read only while RDY is high.
     - OUT is held low until the calibration ends.

The function bench run with the bias at the rule's slowest (0.8 uA rising
from zero over 0.2 us from the edge of EN, 2 pF on IBIAS) and VCM switched
on at the same edge (func_bias_at_en, ``make datasheet-runs`` on commit
2e867e3, extracted) found codes 64 and 63 at ss_cold and ff_hot, the codes
found with both applied from time zero, with no wrong decision of 12 and RDY
5.33 us after EN. That commit's function deck drove its clock and enable
buffers from 100 ps ramps, where today's has 1 ns ramps.

Operation
---------

EN high turns on the logic's supply header, the bias and the replica loop at
once. The bias block precharges the IBIAS line to just below its working
voltage, after which the pin's current alone holds it, and it precharges the
DAC's gate line the same way: a follower drives the line until a copy of a
short replica diode on it carries the replica's current density, which stops
it 0 to 40 mV short of its working level, and the DAC reference does the
rest. The clock gate passes CLK, and the reset synchroniser releases
flutail_ctrl two cycles later with cal high, so the pair's gates sit at VCM.
After a start-up wait of 12 cycles the search runs seven trials of five
cycles each from the most significant bit, starting at code 64. In the first
cycle of each trial the DAC takes the new code and eq shorts d1 to d2, so
each trial starts from balance. The comparator output passes a two-flop
synchroniser, which samples it three cycles after the code changes, so
each decision has two cycles (200 ns) to resolve after eq releases d1 and
d2. A
higher code moves the trip point up, and a trial keeps its bit when the
comparator still reads high. After the last trial cal falls, eq is high for
one cycle, and RDY rises four cycles later.

.. list-table:: Calibration timing
   :header-rows: 1

   * - Step
     - Cycles
     - Time at 10 MHz
   * - Reset synchroniser
     - 2
     - 0.2 us
   * - Start-up wait
     - 12
     - 1.2 us
   * - Search, 7 trials of 5 cycles
     - 35
     - 3.5 us
   * - Hand-over, equalise and wait
     - 4
     - 0.4 us
   * - Ready register
     - 1
     - 0.1 us

RDY rises on the 54th rising edge of CLK after EN, 5.3 us to 5.4 us after
EN depending on the clock phase. A CLK that stops while EN is high holds the
search, which resumes with the clock. EN falling at any time ends the
calibration: it clamps the bias, opens the input switches and grounds the
pair's gates, pulls d1 and d2 to VDD, opens every steering switch of the DAC,
isolates the logic's outputs, and removes the logic's supply. The next rise
of EN starts a fresh calibration.

The search ends at the highest code whose trip point lies below zero, so the
calibrated trip point lies up to one trim step below zero, on one side only,
and not within half a step of zero.

After calibration the inputs may go anywhere from VSS to VDD. With both
inputs below about 0.4 V to 0.5 V the replica's inputs turn off, and a third
replica input on a floor voltage (vfl, 0.41 V to 0.50 V over the corners)
takes over, so the tail gate departs from its working value by at most
60 mV over the overload bench's cases (row overload_windup, figures below),
against 0.7 V to 1.1 V of windup without the floor (design notes, overload
rows blind to a lost floor). OUT settles within 50 ns once the inputs return
to the common-mode range, whether to 0.65 V, 0.8 V or 0.9 V.

.. figure:: datasheet_calibration.png

   Calibration on transistors at tt: the trim code and cmp from EN to RDY
   (func bench, input -3 mV before and through the hand-over).

Electrical characteristics
--------------------------

Conditions unless noted: IBIAS 1 uA, VCM 0.8 V, CLK 10 MHz, input common
mode 0.8 V, OUT loaded by one sg13g2_inv_1 input and 20 fF, inputs through
10 kOhm. The corners are those of the specification.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - res, cap
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typ
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

The figures below come from the CI job (``.ci/run``) on a clean clone of
commit 21fd0c1 on 2026-12-27. Every figure but those of the model's rows is
the same as in the runs of fec99b0 and 62ebba3 on 2026-12-26.
Each figure names its source: *extracted* is
every block on transistors with flutail_core from its extracted layout
(Magic, capacitance only) and the other blocks from their schematics with
junction areas and estimated wire loads, and *model* is flutail_model with
the parameters that its bench measured at that corner. A range is the least
and the largest of a mismatch set (8 samples).

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 26 18 12 11 11 11 11

   * - Parameter
     - Condition
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Offset after calibration
     - 8 mismatch samples
     - 2 mV max
     - 0.05 to 0.52 mV
     - 0.01 to 0.33 mV
     - 0.26 to 0.54 mV
     - extracted
   * - Offset after calibration, at the far end of the temperature range
     - 8 mismatch samples, code found at the corner's temperature, read at
       85 C (tt, ss_cold) or -40 C (ff_hot)
     - 2 mV max
     - 0.01 to 0.48 mV
     - 0.03 to 0.70 mV
     - 0.09 to 0.85 mV
     - extracted
   * - Offset before trim
     - 8 mismatch samples
     - none
     - 0.41 to 3.39 mV
     -
     -
     - extracted
   * - Offset after calibration
     - 1000 offsets, sigma 1.48 mV, worst
     - 2 mV max
     - 0.477 mV
     - 0.378 mV
     - 0.592 mV
     - model
   * - Offset shift after calibration
     - common mode 0.65 V to 0.9 V against 0.8 V
     - 2 mV max
     - 0.009 mV
     - 0.046 mV
     - 0.011 mV
     - extracted
   * - Trim range, input-referred
     - least of both directions
     - 20 mV min
     - 29.8 mV
     - 23.7 mV
     - 37.1 mV
     - extracted
   * - Trim step, input-referred
     - largest
     - 0.7 mV max
     - 0.49 mV
     - 0.39 mV
     - 0.61 mV
     - extracted
   * - Trip point, code 127 less code 0
     -
     - above 0
     - 60.1 mV
     - 47.8 mV
     - 74.8 mV
     - extracted
   * - Propagation delay
     - 20 mV below to 20 mV above the trip point, worst of 0.65 V, 0.8 V,
       0.9 V and codes 0, 64, 127
     - 50 ns max
     - 25.7 ns
     - 24.3 ns
     - 27.6 ns
     - extracted
   * - Propagation delay
     - inputs 250 mV apart, 0.65 V and 0.9 V
     - 50 ns max
     - 7.4 ns
     - 7.0 ns
     - 8.1 ns
     - extracted
   * - Propagation delay after overload
     - 1 us at VSS, 0.2 V or VDD (one input or both), then 20 mV about the
       trip point at 0.8 V, or from VSS to 0.65 V and from VDD to 0.9 V,
       worst of twelve returns
     - 50 ns max
     - 27.7 ns
     - 24.9 ns
     - 32.0 ns
     - extracted
   * - Propagation delay after overload, 3 mV
     - the same excursions, then 3 mV about 0 V, worst of twelve returns
       (reported)
     -
     - 58.5 ns
     - 50.6 ns
     - 70.1 ns
     - extracted
   * - Wrong outputs after overload
     - the twelve returns at 20 mV, 0.49 us after the return
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Tail gate departure after overload
     - largest over the 24 returns, from its value before the first
       excursion
     - 60 mV max
     - 28.1 mV
     - 22.1 mV
     - 34.5 mV
     - extracted
   * - Wrong decisions after calibration
     - 12 decisions of 3 mV and 20 mV at 0.65 V, 0.8 V and 0.9 V
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Enable to calibrated output
     - EN to RDY
     - 8 us max
     - 5.33 us
     - 5.33 us
     - 5.33 us
     - extracted
   * - Active supply current
     - after calibration
     - 80 uA max
     - 59.8 uA
     -
     -
     - extracted
   * - Power-down current
     - EN low, CLK running, IBIAS off, worst of two entries
     - 500 nA max at ff_hot
     -
     -
     - 415.2 nA
     - extracted
   * - Replica loop phase margin
     - worst of 0.65 V, 0.8 V and 0.9 V
     - 45 deg min
     - 59.2 deg
     - 62.7 deg
     - 55.1 deg
     - extracted
   * - Start-up
     - EN to tail and trim currents within 2 %, 2 pF on IBIAS, 0.8 uA
       rising from zero over 0.2 us from the edge of EN
     - 1 us max
     - 0.74 us
     - 0.74 us
     - 0.64 us
     - extracted
   * - Start-up
     - same, no line on IBIAS (``make datasheet-runs`` on commit 2e867e3)
     - 1 us max
     - 0.59 us
     - 0.60 us
     - 0.54 us
     - extracted
   * - Model delay
     - 20 mV step about the model's own trip point at 0.8 V, code 64,
       worse edge
     - 50 ns max
     - 18.75 ns
     - 15.45 ns
     - 22.05 ns
     - model
   * - Model delay against transistors
     - 20 mV step about each one's own trip point at 0.8 V, code 64,
       larger error of both edges
     - 10 % max
     - 2.3 %
     - 4.0 %
     - 2.8 %
     - model, extracted
   * - Model delay against transistors
     - the same, worst of 0.65 V, 0.8 V and 0.9 V and codes 0, 64 and 127
     - 10 % max
     - 4.5 %
     - 7.4 %
     - 4.6 %
     - model, extracted

The stretch row, an offset after calibration of at most 1 mV, holds at every
corner on transistors and on the model at the temperature at which the part
was calibrated. The offset rows on transistors are judged on the 8 samples
of a fixed seed, and the model's records on 1000 offsets drawn from the sigma
of those samples (the root mean square of their magnitudes). The crossings
of process, supply, temperature and passives that the corners leave out are
in the crossings document, where every row that their benches carry holds.

Offset after a change of temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim's input-referred weight goes as I/gm, which rises with absolute
temperature, while the pair's threshold mismatch does not move. A part
calibrated at one temperature and used at another therefore keeps a share of
its pre-trim offset, and a part with a large pre-trim offset can leave the
2 mV limit. The row above at the far end of the temperature range is judged
on 8 samples whose largest pre-trim offset is 3.39 mV, and does not bound
the parts beyond them.

The shares below come from the model (``make records RECORDS_JOBS=4`` on
the circuits and model of commit d1b1bea, 2026-12-27, records document). The code is found at one end
of the temperature range and the trip point read at the other, with the
model's parameters from the block decks at both temperatures, for 10 000
offsets drawn with a sigma of 1.48 mV and taken as threshold mismatch. The
share is the offset after the move divided by the pre-trim offset (a
least-squares slope), negative where the trim overcorrects.

.. list-table:: Offset after a move across the temperature range (model)
   :header-rows: 1

   * - Process, VDD
     - Move
     - Share of the pre-trim offset
     - Parts over 1 mV
     - Parts over 2 mV
   * - ss, 1.08 V
     - -40 C to 85 C
     - -0.47
     - 16.9 %
     - 0.6 %
   * - ss, 1.08 V
     - 85 C to -40 C
     - +0.32
     - 6.9 %
     - 0
   * - tt, 1.2 V
     - -40 C to 85 C
     - -0.47
     - 17.9 %
     - 0.6 %
   * - tt, 1.2 V
     - 85 C to -40 C
     - +0.32
     - 6.5 %
     - 0.02 %
   * - ff, 1.32 V
     - -40 C to 85 C
     - -0.51
     - 22.4 %
     - 1.3 %
   * - ff, 1.32 V
     - 85 C to -40 C
     - +0.33
     - 6.9 %
     - 0.02 %

The offset must be recalibrated (EN low, then high) once the temperature
has moved from that of the last calibration by more than:

.. list-table:: Recalibration rule (model)
   :header-rows: 1

   * - Offset held for 99.9 % of parts
     - Largest change of temperature
   * - 2 mV
     - 90 C
   * - 1 mV
     - 30 C

The rule comes from the same run, with parameters from the block decks every
10 C from -40 C to 80 C and at 85 C for each process. Every move between two
of these temperatures, either way, is counted, and the rule is the largest
change up to which no move puts more than 0.1 % of the 10 000 parts over the
limit. At 30 C the ff process puts 0.04 % over 1 mV, and 35 C breaks the
rule with 0.26 %. The shares scale with the sigma of the pre-trim offset, which
rests on 8 samples.

Curves
------

The plots are drawn by doc/plot_datasheet.tcl (``make datasheet-plots``)
from the CI run of 4aaf908, except the tail current, which comes from
``make datasheet-runs`` on the circuits of commit 1a97f87 (the same as those
of 4aaf908), and the offsets, which come from the records on the model of
that commit.

.. figure:: datasheet_trim.png

   Trip point against trim code at the three corners (trim bench, extracted).

.. figure:: datasheet_tail.png

   Tail current against input common mode at ss_cold and ff_hot, with the
   replica loop and with the tail gate held at its value at 0.8 V
   (benches/tail_cm.cir, extracted, by ``make datasheet-runs``).

.. figure:: datasheet_loop.png

   Gain and phase of the replica loop at 0.8 V common mode (loop bench,
   extracted).

.. figure:: datasheet_offset.png

   Offset before calibration (the drawn offsets) and after it at the three
   corners, from the records on the model (``make records``).

Model
-----

flutail_model (model/flutail_model.sv) is a real-number SystemVerilog model
of the analog blocks for chip simulations in Icarus. flutail (model/flutail.sv)
has the pins of the IP and places the always-on logic, flutail_ctrl and the
model, so a chip simulation runs the logic of the silicon. The first stage is
a signal current itail tanh(gm vd / itail) that follows the input with the
lag gm_lag, less the trim current (2 code - 127) iu, into the output
conductance go and the charge capacitance of d2 (cd2_low below balance,
cd2_high above it), between the levels vlow and vhigh that d2 reaches at
-20 mV and +20 mV, and reset by eq. Stage 2 and the restorer are a threshold
at balance with the delays delay_rise and delay_fall, and OUT is gated by
RDY. While EN is high, cmp and OUT go unknown when IBIAS lies outside 0.5 uA
to 1.5 uA or VCM outside 0.75 V to 0.85 V from 1 us after EN rises. Both may
turn on with EN, and the bias block brings the bias up within that start-up
time.

gm, itail, iu, the offset and vfl belong to the part. The other eight
parameters belong to the operating point, the input common mode (VCM while
cal is high) and the trim code, and are given on a grid of 0.65 V, 0.8 V and
0.9 V by codes 0, 64 and 127. Between the points of the grid the model
interpolates linearly in both, and beyond its edges it holds the values of
the nearest edge. The low level of d2 follows the common mode, because the
pair's drain can fall only to about a threshold below its gate (at tt,
-373 mV at 0.65 V and -189 mV at 0.9 V, code 0), and the charge capacitance
below balance grows with the code as more DAC units are steered to d2 (at tt
and 0.65 V, 137 fF at code 0 and 206 fF at code 127).

While both inputs lie below the floor vfl (VCM during calibration), the
floor input takes the tail current from the pair and the trim current alone
moves d2, so the decision of the circuit rests on the trim code. The model
then drops its signal current, and cmp and OUT are unknown. Once either
input rises above vfl the signal current returns with its lag, and cmp
follows d2 again after the stage delay, counted from the return.

The parameters are read from a file given by +flutail_params=FILE, in SI
units with delays in ns. A line "name value" sets a parameter of the part,
or an operating point's parameter at every point of the grid, and a line
"name common_mode code value" sets one point of the grid. +flutail_offset=VOLTS
sets the input offset. The defaults are the tt values of the grid bench.

The model's grid bench (model_range) writes the file of each corner from
block decks at that corner, run at every point of the grid. The first deck finds the trip point
of the code and reads d2 at it and 20 mV either side, the currents, the
floor, and the first stage's transconductance and output conductance from
d2's responses to the input and to a current at 10 Hz, with gm_lag from
the phase at 1 MHz (benches/model_blocks.cir). The second holds the input at
the trip point and drives d2 with the signal current at 20 mV, one way and
then the other (benches/model_stage2.cir). cd2_low and cd2_high are the
capacitances that bring the model's d2 from its level before each step to
balance in the time that the transistors take, C = go t / ln(1 + |v| go /
I), and delay_rise and delay_fall are the times from d2 through balance to
OUT. The part's parameters are taken at 0.8 V and code 64, where the offset
puts the model's trip point on the measured one. The bench then steps the
transistors (benches/model_step.cir) and the model 20 mV either side of
their own trip points at every point of the grid. The model bench (model)
runs the same decks at 0.8 V and code 64 alone, with every parameter at that
point's value, which is also the grid's value there, for the rows at that
point.

.. list-table:: Model parameters at 0.8 V and code 64, with the least and largest over the grid (grid bench, extracted)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - gm
     - 161.6 uS
     - 180.1 uS
     - 147.0 uS
   * - itail
     - 24.0 uA
     - 21.0 uA
     - 26.4 uA
   * - iu
     - 38.5 nA
     - 34.1 nA
     - 43.6 nA
   * - vfl
     - 452.5 mV
     - 503.2 mV
     - 405.0 mV
   * - go
     - 8.13 uS (7.18 to 8.82)
     - 9.07 uS (7.84 to 10.98)
     - 7.70 uS (6.95 to 8.23)
   * - cd2_low
     - 164 fF (137 to 206)
     - 168 fF (145 to 219)
     - 163 fF (135 to 207)
   * - cd2_high
     - 94 fF (88 to 103)
     - 94 fF (90 to 105)
     - 95 fF (87 to 107)
   * - vlow
     - -273 mV (-385 to -189)
     - -175 mV (-299 to -89)
     - -357 mV (-421 to -285)
   * - vhigh
     - 303 mV (294 to 310)
     - 360 mV (339 to 378)
     - 223 mV (219 to 226)
   * - gm_lag
     - 3.06 ns (2.93 to 3.56)
     - 3.10 ns (2.92 to 4.90)
     - 3.06 ns (2.97 to 3.17)
   * - delay_rise
     - 4.34 ns (4.33 to 4.39)
     - 4.34 ns (4.33 to 4.47)
     - 4.55 ns (4.52 to 4.62)
   * - delay_fall
     - 4.11 ns (3.97 to 4.41)
     - 4.00 ns (3.93 to 4.41)
     - 4.42 ns (4.22 to 4.81)

gm_lag contains the 10 kOhm source impedance of the benches at each input,
and a chip simulation with another source impedance should change it.

.. list-table:: Model delay against transistors at each point of the grid, larger error of both edges (grid bench, model against extracted)
   :header-rows: 1

   * - Common mode, code
     - tt
     - ss_cold
     - ff_hot
   * - 0.65 V, 0
     - 3.3 %
     - 2.0 %
     - 4.6 %
   * - 0.65 V, 64
     - 1.8 %
     - 1.4 %
     - 2.8 %
   * - 0.65 V, 127
     - 2.8 %
     - 3.7 %
     - 2.3 %
   * - 0.8 V, 0
     - 2.9 %
     - 2.4 %
     - 4.5 %
   * - 0.8 V, 64
     - 2.3 %
     - 4.0 %
     - 2.8 %
   * - 0.8 V, 127
     - 3.8 %
     - 6.2 %
     - 2.4 %
   * - 0.9 V, 0
     - 2.9 %
     - 2.0 %
     - 4.3 %
   * - 0.9 V, 64
     - 3.6 %
     - 4.3 %
     - 2.1 %
   * - 0.9 V, 127
     - 4.5 %
     - 7.4 %
     - 3.4 %

Logic
-----

flutail_ctrl is synthesised by Yosys into the kit's sg13g2 cells (79 cells in
the flow). Its own bench runs it in Icarus, as RTL and as the synthesised
netlist, around the model at its default parameters. It checks the final code
for offsets across the trim range (the ends, beyond both ends, and 19 and 14
units of either sign), RDY on the 54th clock edge after EN, OUT after RDY for
inputs of 3 mV and 250 mV of either sign, EN falling mid-search and rising
again, and CLK stopped twice during a calibration. After RDY it holds both
inputs at VSS for 1 us twice, and OUT must be unknown in every sample and
right 150 ns after each return to 3 mV of either sign. One input at VSS
while the other stays at 0.8 V must give a known and right OUT. The reset
test samples OUT, RDY, TRIM, cal and eq every 10 ns from the first clock
edge after reset, through three enables.

The CI run of 21fd0c1 runs every case above, the one with both inputs at
VSS among them.

.. list-table:: Logic results
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Failures of the logic bench (RTL and netlist)
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Setup slack, routed, slow and fast Liberty, 5 % derate, 10 MHz
     - 0 ns min
     - 4.70 ns (slow)
   * - Hold slack, same conditions
     - 0 ns min
     - 0.124 ns (fast, rst_n removal)
   * - Routing, antenna, slew, capacitance and fanout violations
     - 0
     - 0

Layout
------

flutail_core (input pair, tails, replica and common-gate stage) is drawn by
layout/flutail_core.tcl for Magic. The pair is a cross-coupled quad of four
2.5 um fingers per device with a dummy at each end of every row, the tails
are interdigitated, and the common-gate pMOS sits in its own n-well tied to
x. d1 and d2 are wired as mirror images, d2 above d1 on the tracks above and
below the quad, with a common-source track shielding the lower drain tracks
from the pair, so that their wiring capacitance reads 3.634 fF and 3.609 fF
in the extraction. The replica's common source is a port (csr), where the
floor input of flutail_loop joins the replica. The core measures 832.9 um2,
with no error in the kit's DRC deck and an LVS match. The project's own
scripts read 9.85 um for the farthest N+ area from a substrate tie (LU.b,
20 um max), no wide-metal spacing violation, no offset between the
centroids of the pair's halves, and 0.025 fF between the drains' wiring
capacitance (0.1 fF max). The other blocks are schematics.

.. figure:: flutail_core.png

   flutail_core.
