Calibration records
===================

The calibration is recorded on the real-number model, because a thousand
searches on transistors are far too long for CI. ``make records`` runs three
steps:

1. The trim bench with 8 mismatch samples at tt (``signoff sim
   signoff/flutail.toml trim --corner tt --samples 8 -j 3 --out
   build/records/trim``). Its pre-trim offsets give the sigma of the drawn
   offsets.
2. The model bench at tt, ss_cold and ff_hot (``signoff sim
   signoff/flutail.toml model --corner tt,ss_cold,ff_hot -j 3 --out
   build/records/model``), which writes the model's parameter file of each
   corner from its block runs.
3. ``tclsh scripts/records.tcl build/records``, which draws 1000 offsets from
   a normal distribution with seed 7 and runs one calibration for each offset
   at each corner. Each calibration is flutail (the always-on logic,
   flutail_ctrl and flutail_model) in Icarus (benches/records_tb.sv), from EN
   to RDY with a 10 MHz clock.

The residual offset of a case is the model's trip point at the code that the
search ends on. The raw data go to build/records/calibration.csv (corner,
offset_mv, code, residual_mv) for the datasheet's plots, and the summary to
build/records/summary.txt. Neither is committed.

The results below are from the three steps run on 2026-12-26 on the circuits,
decks and model of commit 1a97f87, after the common-mode floor and the bias
line's precharge were added. Their devices changed the mismatch draws of the
trim bench, so the drawn offsets and their sigma differ from the earlier
records. Every calibration reached RDY, and no case is left out.

Drawn offsets
-------------

The eight pre-trim offsets of the trim bench read 0.93, 3.17, 0.21, 2.67,
1.33, 0.07, 0.39 and 0.85 mV. They are magnitudes, so their root mean square,
1.610 mV, is taken as the sigma.

Model parameters
----------------

===============  ======  =======  ======
Parameter        tt      ss_cold  ff_hot
===============  ======  =======  ======
gm (uS)          161.60  180.08   146.97
go (uS)          8.133   9.070    7.700
itail (uA)       23.99   20.98    26.43
cd2_low (fF)     172.2   183.7    168.7
cd2_high (fF)    85.3    87.9     80.4
vlow (mV)        -273.0  -175.1   -356.8
vhigh (mV)       302.7   359.7    222.6
iu (nA)          38.50   34.09    43.62
offset (mV)      -0.068  -0.279   0.133
gm_lag (ns)      3.06    3.10     3.06
delay_rise (ns)  4.35    4.35     4.56
delay_fall (ns)  4.12    4.01     4.42
===============  ======  =======  ======

Residual offset
---------------

=======  ==============  =========  =========  =========  ========
Corner   Worst residual  Mean       Over 1 mV  Over 2 mV  Codes
=======  ==============  =========  =========  =========  ========
tt       -0.476 mV       -0.235 mV  0          0          55 to 72
ss_cold  -0.378 mV       -0.190 mV  0          0          53 to 75
ff_hot   -0.594 mV       -0.289 mV  0          0          57 to 70
=======  ==============  =========  =========  =========  ========

The search keeps the highest code whose trip point lies below the shorted
input, so every residual lies between one trim step below zero and zero. The
worst residual is therefore close to one step (0.48 mV at tt, 0.60 mV at
ff_hot) and not half a step.

Counts of the residual in bins of 0.05 mV, by the lower edge of the bin:

========  ===  =======  ======
Bin (mV)  tt   ss_cold  ff_hot
========  ===  =======  ======
-0.60     0    0        79
-0.55     0    0        70
-0.50     48   0        95
-0.45     98   0        77
-0.40     111  68       85
-0.35     107  138      58
-0.30     115  124      80
-0.25     95   148      88
-0.20     115  147      87
-0.15     93   125      91
-0.10     117  113      103
-0.05     101  137      87
========  ===  =======  ======

Counts of the final code:

====  ===  =======  ======
Code  tt   ss_cold  ff_hot
====  ===  =======  ======
53    0    7        0
54    0    6        0
55    7    19       0
56    11   24       0
57    27   32       13
58    33   50       27
59    63   52       48
60    72   66       76
61    96   79       106
62    119  104      137
63    115  96       151
64    99   79       141
65    118  97       101
66    83   70       96
67    63   69       60
68    44   47       21
69    23   46       12
70    9    25       11
71    13   7        0
72    5    7        0
73    0    10       0
74    0    6        0
75    0    2        0
====  ===  =======  ======

Model step
----------

The model steps at 0.5 ns in these runs against 0.1 ns in the model bench.
The script runs the tt set at both steps, and all 1000 codes agree.

Run time
--------

CPU time of each step, by ``/usr/bin/time`` in the earlier records (not
measured in this run): the trim bench 1079 s (eight samples and the nominal
run), the model bench 52 s for the three corners, and the script 267 s, of
which the check at 0.1 ns takes about 160 s.
