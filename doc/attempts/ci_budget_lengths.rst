CI budget: bench lengths
========================

The envelope-type benches now run 13 ns per level in place of 14 ns, and
the modulated bench sweeps VDD in 88 ns in place of 220 ns. The tester
bench keeps its 14 ns levels. Every run below is a single
``signoff sim`` at one corner with no mismatch samples, on the extracted
switch pair and gate control with the other blocks as schematics, and
with the driver decoupling of commit 4dd69e2. The "before" runs are of
commit 4dd69e2 and the "after" runs of commits b673203 (envelope),
1f97d3b (2.4 GHz benches) and 2d00352 (modulated).

Other simulations shared the machine, so wall and analysis times moved by
up to a third between like runs: the 13 ns envelope run at tt took longer
than the 14 ns one. The number of transient time points does not depend
on the load and is given beside them.

Note that the new decoupling costs more than these lengths save. Its ten
MOS instances in the kit's RF model made the envelope bench at tt take
344 s of analysis time against 246 s with the old decoupling, both with
13 ns levels and run side by side (scratch copies of commit b673203).
One plain instance behind a drawn resistor reads the same figures in
250 s.

Envelope levels
---------------

Each level compares its last ten carrier periods with the ten before.
With 12 ns levels the earlier window starts at 4.3 ns, and at ss_cold the
driver's start still moves the phase there (0.44 deg at every level,
taken from the 14 ns run), whatever the decoupling. At 13 ns the earlier
window starts at 5.3 ns. The same scan of the 14 ns runs gives 0.011 deg
at ff_cold and 0.007 deg at ss_hot for 13 ns levels.

======================= ====== ======== ======== ============= =============
Row                     Unit   tt 14 ns tt 13 ns ss_cold 14 ns ss_cold 13 ns
======================= ====== ======== ======== ============= =============
ampm                    deg    4.967    4.961    3.716         3.711
amam                    %      0.0954   0.0951   0.4855        0.4857
pout                    dBm    14.16    14.16    13.76         13.76
drain_eff               %      36.77    36.76    38.67         38.66
iaux                    mA     1.559    1.561    1.461         1.463
det_error               %      1.945    1.953    2.177         2.627
det_monotonic           mV     26.16    26.13    26.85         26.57
gate_ripple             mV     58.04    57.87    49.40         49.52
drain_peak              V      2.679    2.679    2.816         2.816
mid_peak                V      1.260    1.260    1.264         1.264
cascode_gate_drain_peak V      0.659    0.658    0.697         0.697
envelope_settled        deg    0.0251   0.0295   0.0293        0.0090
vdrv_ripple             mV     48.90    48.90    32.56         32.56
drain_turn_on_ratio            0.938    0.938    0.933         0.933
wall time               s      344      446      298           305
analysis time           s      336      436      291           296
time points                    68232    63417    67484         62723
======================= ====== ======== ======== ============= =============

The detector error at ss_cold rose by 0.45 points, because DET is still
rising at the end of a level there: the 14 ns run reads 2.4 mV less of it
at VDD 1.2 V over a window 1 ns earlier. It stays under the 10% limit.

2.4 GHz benches
---------------

envelope_2g4 takes twenty periods of 2.44 GHz (8.2 ns), so its earlier
window starts at 4.8 ns with 13 ns levels. It has no settle row, and its
printed ``phase_settle_deg`` would read 0.054 deg at ss_cold, taken from
the 14 ns run. channels_2g4 runs at tt only.

================== ====== ======== ======== =============
Row                Unit   tt 14 ns tt 13 ns ss_cold 14 ns
================== ====== ======== ======== =============
ampm_2g4           deg    4.994    4.990    3.401
amam_2g4           %      0.0800   0.0799   0.3575
pout_2g4           dBm    14.06    14.06    13.77
drain_eff_2g4      %      37.28    37.28    38.83
det_error_2g4      %      1.993    2.000    2.323
phase_settle_deg   deg    0.0294   0.0405   0.0210
wall time          s      254      213      217
analysis time      s      246      206      209
time points               37734    35056    37347
================== ====== ======== ======== =============

========== ====== ======== ========
Row        Unit   tt 14 ns tt 13 ns
========== ====== ======== ========
pout_2412  dBm    14.06    14.06
pout_2484  dBm    14.07    14.07
ampm_2412  deg    5.051    5.048
ampm_2484  deg    4.910    4.905
wall time  s      388      377
time points       75639    70287
========== ====== ======== ========

Modulated bench
---------------

The bench held VDD at 0.4 V for 20 ns and then swept it up and down in
100 ns each way (8 V/us). It now holds 8 ns, where the first envelope
level is within 0.02 deg of its final phase at every corner, and sweeps
40 ns each way (20 V/us). A full-scale 20 MHz envelope slews at up to
50 V/us, so the faster sweep is the harder test. It costs AM-PM at every
corner, most at ss_hot, where the gate loop is slowest and ``function``
keeps 0.48 deg of margin.

=============== ====== ============== =============
Corner          Unit   20 + 200 ns    8 + 80 ns
=============== ====== ============== =============
tt              deg    5.682          6.491
ss_hot          deg    5.439          7.520
ss_cold         deg                   7.103
ff_cold         deg    6.005          6.602
=============== ====== ============== =============

================ ====== ======== ======== ========
Time at          Unit   tt       ss_hot   ff_cold
================ ====== ======== ======== ========
220 ns, wall     s      492      502      610
88 ns, wall      s      245      239      295
220 ns, points          117998   116776   128095
88 ns, points           47240    46749    51293
================ ====== ======== ======== ========

The 88 ns run at ss_cold took 221 s and 46758 points. The ss_hot figure
of the 220 ns run comes from rerunning meas/modulated.tcl on its raw file
with the old window (20 to 220 ns), because that run's own post script
already held the new one.

Tester bench
------------

The tester's timing follows the detector, not the bond wire. At ss_hot
DET still rises by 6 mV between 10 ns and the mean of the last 3 ns at
VDD 1.2 V, and ``tester_reading`` reads 6.97% (limit 10%) with the relay
released at 10 ns. A level 1 ns shorter would release the relay at 9 ns,
where DET is another 4.6 mV lower, so the levels stay 14 ns. The 14 ns
runs read 2.10% at tt (244 s of wall time) and 6.97% at ss_hot (267 s).

Not run
-------

The 13 ns envelope bench at ss_hot and ff_cold, the six mismatch samples,
the 13 ns envelope_2g4 at ss_cold and ff_cold, and the 220 ns modulated
bench at ss_cold.
