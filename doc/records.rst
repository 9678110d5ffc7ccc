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
decks and model of commit 6ec42d9, with steps 2 and 3 run a second time,
after a change to the script's line reader alone, with the same results.
Every calibration reached RDY, and no case is left out.

Drawn offsets
-------------

The eight pre-trim offsets of the trim bench read 0.03, 0.89, 0.93, 0.95,
0.63, 1.51, 0.73 and 1.01 mV. They are magnitudes, so their root mean square,
0.921 mV, is taken as the sigma.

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
delay_rise (ns)  4.39    4.39     4.60
delay_fall (ns)  4.19    4.07     4.51
===============  ======  =======  ======

Residual offset
---------------

=======  ==============  =========  =========  =========  ========
Corner   Worst residual  Mean       Over 1 mV  Over 2 mV  Codes
=======  ==============  =========  =========  =========  ========
tt       -0.475 mV       -0.238 mV  0          0          58 to 68
ss_cold  -0.379 mV       -0.194 mV  0          0          57 to 70
ff_hot   -0.593 mV       -0.289 mV  0          0          59 to 67
=======  ==============  =========  =========  =========  ========

The search keeps the highest code whose trip point lies below the shorted
input, so every residual lies between one trim step below zero and zero. The
worst residual is therefore close to one step (0.48 mV at tt, 0.60 mV at
ff_hot) and not half a step.

Counts of the residual in bins of 0.05 mV, by the lower edge of the bin:

========  ===  =======  ======
Bin (mV)  tt   ss_cold  ff_hot
========  ===  =======  ======
-0.60     0    0        73
-0.55     0    0        77
-0.50     61   0        78
-0.45     97   0        71
-0.40     97   73       82
-0.35     104  154      88
-0.30     102  146      97
-0.25     131  115      81
-0.20     114  132      87
-0.15     80   128      91
-0.10     109  109      87
-0.05     105  143      88
========  ===  =======  ======

Counts of the final code:

====  ===  =======  ======
Code  tt   ss_cold  ff_hot
====  ===  =======  ======
57    0    3        0
58    2    23       0
59    25   40       5
60    61   77       40
61    116  103      112
62    170  155      191
63    214  162      261
64    183  161      207
65    126  118      134
66    72   87       33
67    18   44       17
68    13   10       0
69    0    14       0
70    0    3        0
====  ===  =======  ======

Model step
----------

The model steps at 0.5 ns in these runs against 0.1 ns in the model bench.
The script runs the tt set at both steps, and all 1000 codes agree.

Run time
--------

CPU time of each step, by ``/usr/bin/time``: the trim bench 1079 s (eight
samples and the nominal run), the model bench 52 s for the three corners, and
the script 267 s (282 s in a second run with the same results), of which the
check at 0.1 ns takes about 160 s.
