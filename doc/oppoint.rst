===============================
Posta Operating-Point Headroom
===============================

1. Method
=========

``make oppoint`` walks the cells from posta_core down to every kit transistor (177 devices) and
runs one operating point of the whole core in each range, with the sampling clock held high and
the resets open. It prints Vds, Vdsat, Id and the margin ``|Vds| - |Vdsat|`` of every device in
build/oppoint/report.md. The conditions are ss_cold, ss_hot, ff_hot and ff_hot at 1.62 V (ff,
1.62 V, 70 °C). A conducting device with ``|Vds|`` of 20 mV or more is held to a margin of 50 mV.
Logic gates of posta_clkgen and the lower devices of the band stage's self-cascode stacks, which
run in triode by design, are listed in the report but not held to the margin. Switches and
pseudo-resistors carry no drop and show as switch or off.

2. Summary
==========

The table lists the smallest margin of a held device in each block, from the schematic, in the run
``make oppoint`` of this revision. No held device is below 50 mV.

+----------------------+-------------------+-------------------+-------------------+-------------------+
| Condition            | posta_bias        | LNA               | Band stage        | Buffer            |
+======================+===================+===================+===================+===================+
| ss_cold              | 0.080 V (xm1a)    | 0.253 V (tail)    | 0.087 V (xs3)     | 0.441 V (tail)    |
+----------------------+-------------------+-------------------+-------------------+-------------------+
| ss_hot               | 0.092 V (xm1a)    | 0.315 V (mirror)  | 0.134 V (xs3)     | 0.328 V (mirror)  |
+----------------------+-------------------+-------------------+-------------------+-------------------+
| ff_hot               | 0.079 V (xm0a)    | 0.277 V (mirror)  | 0.325 V (xs3)     | 0.160 V (mirror)  |
+----------------------+-------------------+-------------------+-------------------+-------------------+
| ff, 1.62 V, 70 °C    | 0.077 V (xm0a)    | 0.277 V (mirror)  | 0.123 V (xs3)     | 0.157 V (mirror)  |
+----------------------+-------------------+-------------------+-------------------+-------------------+

The smallest margins in posta_bias are those of the wide-swing cascoded sinks, whose lower devices
are held near 0.18 V by the cascode gate. The band stage's smallest margin is the spike pair's
self-cascode device at ss_cold. These figures are for the channel at rest. Headroom under signal
swing is not in this report. It is shown by the field swing row (field_hot, 5 mVpp at 10 Hz), by the
500 µV tone records and by the buffer input-range record (doc/design_review.rst, R5 and R9).
