CI budget: recorded attempts
============================

CI must finish within 150 CPU minutes, with no single bench run over
10 minutes at one thread. The clean-clone CI of commit 84f7293, with the
switch pair and gate control extracted, took 179 CPU minutes, and each
modulated run took 887 to 1112 s while the other cores were busy. Two later
runs with the same circuits took 199 and 184 CPU minutes, with 1254 to
1455 s and 834 to 1080 s for each modulated run (commits 0d2ff0b and
60a0d85). The
time goes into device evaluation: the top level has about 320 MOS
instances, every one evaluated at each Newton iteration of every time
point, and the envelope and modulated benches are about 85% of the total.

Attempt 1: shorter envelope levels
   The levels went from 20 ns to 12 ns once the 81 pF Cbyp made the gate
   loop's kick at the carrier's start settle in about 6 ns. AM-PM moved by
   0.04 deg at tt (scratch runs, schematic core) and ``envelope_settled``
   reads at most 0.073 deg in CI. Adopted: about 40% off each envelope run.

Attempt 2: a larger maximum time step
   The envelope bench at tt on the extracted core at 3 ps, 2 ps and 1.5 ps
   read AM-PM 4.7164, 4.7124 and 4.7124 deg, but took 401, 428 and 536 s.
   A 3 ps step cut the time points by 22% and the run by only 6%, because
   each point needs more Newton iterations. Not adopted.

Attempt 3: a cheaper operating point
   Each envelope level's operating point takes about 5 s of a 46 s level.
   Skipping the first direct Newton attempt (``.options noopiter``) saved
   about 1 s of it, and the KLU solver made the operating point fail.
   Not adopted.

Outcome
   The decoder from the flow has 92 MOS devices in place of 110, and it
   left each testpath run at about the same time. What moved the CPU time
   was the load on the machine. The envelope bench at tt took 248 s alone
   and 573 s in the CI run of commit 60a0d85, the modulated bench 494 s
   alone and 838 s, and the start-up bench 185 s alone and 336 s, while
   eight copies of a one-level envelope deck run side by side took only
   15% longer than one alone (scratch runs). The earlier CI runs were
   most likely slowed by other simulations on the machine at the time.

   The CI run of commit 30735ff on a clean clone, with the model, the flow
   and all four planted faults, and with nothing else running, took
   8324 s of CPU time (139 minutes) and 1366 s of wall time on 8 cores.
   The envelope runs took 301 to 390 s each, the modulated runs 629 to
   763 s, the start-up runs 191 to 297 s, the testpath runs 110 to 122 s
   and the model runs 101 to 120 s. The next clean-clone run, of commit
   06446a6 with the same circuits and benches, took 9048 s (150.8 minutes)
   and 1461 s, so the figure moves by about 9% between runs and sits at the
   budget. It stays on the pending list.
   The modulated runs are still over 10 minutes each and stay on the
   pending list. CI has not been run on 2 cores; by its CPU time it would
   need about 75 minutes there.

Later additions
   The clean-clone CI of commit 4001d16 took 10853 s of CPU time (180.9
   minutes) and 1841 s of wall time, with nothing else running. Three
   things were added against the 9048 s of commit 06446a6: envelope levels
   of 14 ns in place of 12 ns, which the VDRV bond wire's ringing at the
   carrier's start needs at ss_cold (about a sixth more per envelope run,
   334 to 442 s each), the tester bench (213 to 259 s at each corner) and
   the split-rail runs of the testpath and start-up benches (54 to 81 s at
   each of six). No new attempt to cut the time was made in that work, so
   the budget stays on the pending list with these figures.

Second band
   The clean-clone CI of commit 53e61d4 took 11602 s of CPU time (193.4
   minutes) and 2107 s of wall time, with nothing else running. Against
   commit 4001d16 it adds the 2.4 GHz envelope bench at four corners (168
   to 209 s each), its edge-channel bench at tt (346 s) and the
   band-change bench at tt and ff_cold (603 and 733 s), about 2350 s in
   all, while the modulated and tester runs were shorter than before. The
   next clean-clone run, of commit 72bde3b with the same circuits, took
   12803 s (213.4 minutes) and 2283 s.

Attempt 4: a looser relative tolerance
   The envelope bench at tt on the retuned network ran once with
   ``reltol=1e-3`` in place of ``1e-4`` (scratch run, commit 78b38f3). Every
   figure agreed to within 0.002 deg and 0.001 dB, but the run took 394 s
   of wall time and 325 s of CPU time against 355 s of wall time for the
   bench as it is, both on a loaded machine, so no saving could be shown.
   Not adopted. The budget stays on the pending list.

Where the time goes
-------------------

Every run of a CI run is listed below with its wall and CPU seconds.
``.ci/run`` prints the table at its end (scripts/ci_times.tcl). The wall
time of a run is the time from the creation of its log, which signoff opens
once the run has a core, to the log's last change. The CPU time is what
ngspice reports for its analyses (``rusage time`` at the end of each deck,
and before each ``reset`` in the start-up and testpath benches, which
start the count anew). Runs of other tools (DRC, extraction, the flow, the
post scripts) print no CPU time.

The before run is a clean-clone CI of commit 336da09, which has the
circuits and benches of commit 7509075 plus the ``rusage`` lines and the
timing script, on 8 cores with an empty HOME. It took 2547 s of wall time
and 13680 s of CPU time (228 minutes). Its start-up and testpath CPU
figures count only the last circuit of each run, because their decks had no
``rusage`` before each ``reset`` yet, so the wall time stands for them. Its
table was rewritten from the same run's folders with the start column
added. The after run is the clean-clone CI of commit 5a4b205 (1707 s of wall
time and 9056 s of CPU time, 150.9 minutes). Other simulations shared
the machine during part of the after run, so its wall times are upper
bounds.

Benches with at least 20 s of wall time in either run (all of their
runs summed, the CPU of runs that report it):

================================ =========== =============== ============== ================== ========== ============== ============= =================
Bench                            Runs before Wall before (s) CPU before (s) Longest before (s) Runs after Wall after (s) CPU after (s) Longest after (s)
================================ =========== =============== ============== ================== ========== ============== ============= =================
priclasse/spec/envelope          10          4501            4494           550                10         3142           3133          393
priclasse/spec/modulated         4           2784            2778           816                4          1028           1025          294
priclasse/spec/loop              4           36              32             10                 4          49             45            16
priclasse/spec/startup           7           1173            88             290                7          1216           1176          290
priclasse/spec/model             4           564             551            170                4          606            593           178
priclasse/spec/flow              1           39              0              39                 1          48             0             48
priclasse/spec/testpath          7           786             58             146                7          766            700           143
priclasse/spec/tester            4           856             853            249                4          901            897           256
priclasse/spec/bandchange        2           1548            1547           837                2          440            438           248
priclasse/spec/envelope_2g4      4           809             806            228                4          599            597           179
priclasse/spec/channels_2g4      1           411             411            411                1          277            277           277
priclasse/faults/large_match_cap 4           550             536            157                4          593            579           183
priclasse/faults/half_miller_cap 4           34              30             10                 4          34             32            11
switch_pair/drc                  3           18              0              8                  3          26             0             12
switch_pair/faults               6           10              0              4                  6          31             0             13
================================ =========== =============== ============== ================== ========== ============== ============= =================

In the before run the specification's envelope runs start first, then the
modulated, loop, start-up and model runs, and the band-change run at
ff_cold started at 1257 s and ran alone until 2094 s. Then the faults
(303 s, most of it the model bench reruns of the match-capacitor fault)
and the switch pair's configuration followed.

.. ci-times: begin, generated by tclsh scripts/ci_times.tcl --compare (before and after CI logs)

========================================================================= =========== ========== ========== =========
Run                                                                       Wall before CPU before Wall after CPU after
========================================================================= =========== ========== ========== =========
gate_control/drc/back.log                                                 6           n/r        5          n/r
gate_control/drc/extra.log                                                6           n/r        6          n/r
gate_control/drc/front.log                                                4           n/r        3          n/r
gate_control/cells/gate_control_core/extract.log                          1           n/r        1          n/r
gate_control/cells/gate_control_core/netgen.log                           0           n/r        0          n/r
gate_control/cells/gate_control_core/rc/extract.log                       2           n/r        3          n/r
gate_control/cells/gate_control_core/rc/netgen.log                        0           n/r        0          n/r
gate_control/spec/gate_dc/ff_cold/run.log                                 0           0          1          0
gate_control/spec/gate_dc/ss_cold/run.log                                 0           0          1          0
gate_control/spec/gate_dc/ss_hot/run.log                                  0           0          0          0
gate_control/spec/gate_dc/tt/run.log                                      0           0          1          0
priclasse/cells/switch_pair/extract.log                                   1           n/r        2          n/r
priclasse/cells/gate_control_core/extract.log                             2           n/r        2          n/r
priclasse/cells/switch_pair/netgen.log                                    0           n/r        0          n/r
priclasse/cells/gate_control_core/netgen.log                              0           n/r        0          n/r
priclasse/spec/envelope/ff_cold/run.log                                   550         549        393        392
priclasse/spec/envelope/ss_cold/run.log                                   441         441        292        291
priclasse/spec/envelope/ss_hot/run.log                                    431         430        289        288
priclasse/spec/envelope/tt/run.log                                        447         447        296        295
priclasse/spec/envelope/tt_sample_1/run.log                               445         444        307        306
priclasse/spec/envelope/tt_sample_2/run.log                               448         447        302        301
priclasse/spec/envelope/tt_sample_3/run.log                               452         450        308        308
priclasse/spec/envelope/tt_sample_4/run.log                               454         454        310        309
priclasse/spec/envelope/ss_hot/post.log                                   2           n/r        7          n/r
priclasse/spec/envelope/tt_sample_5/run.log                               425         425        322        321
priclasse/spec/envelope/ss_cold/post.log                                  4           n/r        5          n/r
priclasse/spec/envelope/tt_sample_1/post.log                              3           n/r        6          n/r
priclasse/spec/envelope/tt_sample_6/run.log                               408         407        323        322
priclasse/spec/envelope/tt/post.log                                       3           n/r        6          n/r
priclasse/spec/envelope/tt_sample_2/post.log                              3           n/r        4          n/r
priclasse/spec/modulated/tt/run.log                                       674         673        247        247
priclasse/spec/modulated/ss_hot/run.log                                   642         640        244        243
priclasse/spec/modulated/ss_cold/run.log                                  652         651        243        243
priclasse/spec/envelope/tt_sample_3/post.log                              2           n/r        5          n/r
priclasse/spec/envelope/tt_sample_4/post.log                              2           n/r        5          n/r
priclasse/spec/modulated/ff_cold/run.log                                  816         814        294        292
priclasse/spec/loop/tt/run.log                                            10          8          11         10
priclasse/spec/loop/ss_hot/run.log                                        9           8          9          8
priclasse/spec/loop/ss_cold/run.log                                       7           6          13         12
priclasse/spec/loop/ff_cold/run.log                                       10          10         16         15
priclasse/spec/startup/tt/run.log                                         290         12         290        282
priclasse/spec/envelope/ff_cold/post.log                                  4           n/r        3          n/r
priclasse/spec/startup/ss_hot/run.log                                     232         12         251        244
priclasse/spec/startup/ss_cold/run.log                                    216         14         235        229
priclasse/spec/startup/ff_cold/run.log                                    258         11         277        271
priclasse/spec/envelope/tt_sample_6/post.log                              2           n/r        4          n/r
priclasse/spec/model/tt/command.log                                       135         132        150        146
priclasse/spec/envelope/tt_sample_5/post.log                              2           n/r        4          n/r
priclasse/spec/flow/tt/command.log                                        39          n/r        48         n/r
priclasse/spec/logic/tt/command.log                                       0           n/r        0          n/r
priclasse/spec/model/ss_hot/command.log                                   134         130        139        136
priclasse/spec/model/ss_cold/command.log                                  125         122        139        136
priclasse/spec/model/ff_cold/command.log                                  170         167        178        175
priclasse/spec/coil/ff_cold/run.log                                       0           0          1          0
priclasse/spec/coil/ss_cold/run.log                                       0           0          0          0
priclasse/spec/coil/ss_hot/run.log                                        0           0          0          0
priclasse/spec/coil/tt/run.log                                            0           0          1          0
priclasse/spec/testpath/tt/run.log                                        133         11         139        129
priclasse/spec/testpath/ss_hot/run.log                                    133         9          143        131
priclasse/spec/modulated/ss_hot/post.log                                  1           n/r        0          n/r
priclasse/spec/testpath/ss_cold/run.log                                   146         7          140        129
priclasse/spec/modulated/ss_cold/post.log                                 0           n/r        1          n/r
priclasse/spec/testpath/ff_cold/run.log                                   142         8          137        125
priclasse/spec/testpath/ss_hot_vaux_3.63/run.log                          77          7          67         61
priclasse/spec/modulated/tt/post.log                                      1           n/r        1          n/r
priclasse/spec/testpath/ss_cold_vaux_3.63/run.log                         83          9          70         62
priclasse/spec/testpath/ff_cold_vaux_2.97/run.log                         72          7          70         63
priclasse/spec/startup/ss_hot_vaux_3.63/run.log                           57          13         58         52
priclasse/spec/startup/ss_cold_vaux_3.63/run.log                          62          14         54         50
priclasse/spec/startup/ff_cold_vaux_2.97/run.log                          58          12         51         48
priclasse/spec/tester/tt/run.log                                          207         206        215        214
priclasse/spec/tester/ss_hot/run.log                                      200         199        221        220
priclasse/spec/bandchange/tt/run.log                                      711         711        192        191
priclasse/spec/tester/ff_cold/run.log                                     249         248        256        255
priclasse/spec/tester/ss_cold/run.log                                     200         200        209        208
priclasse/spec/bandchange/ff_cold/run.log                                 837         836        248        247
priclasse/spec/envelope_2g4/tt/run.log                                    203         202        145        144
priclasse/spec/modulated/ff_cold/post.log                                 1           n/r        0          n/r
priclasse/spec/envelope_2g4/ss_hot/run.log                                195         195        137        137
priclasse/spec/tester/tt/post.log                                         1           n/r        0          n/r
priclasse/spec/envelope_2g4/ss_cold/run.log                               183         182        138        138
priclasse/spec/envelope_2g4/ff_cold/run.log                               228         227        179        178
priclasse/spec/tester/ss_hot/post.log                                     0           n/r        0          n/r
priclasse/spec/tester/ss_cold/post.log                                    1           n/r        1          n/r
priclasse/spec/channels_2g4/tt/run.log                                    411         411        277        277
priclasse/spec/envelope_2g4/tt/post.log                                   1           n/r        2          n/r
priclasse/spec/envelope_2g4/ss_hot/post.log                               1           n/r        2          n/r
priclasse/spec/tester/ff_cold/post.log                                    0           n/r        0          n/r
priclasse/spec/envelope_2g4/ss_cold/post.log                              1           n/r        2          n/r
priclasse/spec/envelope_2g4/ff_cold/post.log                              1           n/r        2          n/r
priclasse/spec/channels_2g4/tt/post.log                                   3           n/r        2          n/r
priclasse/spec/bandchange/tt/post.log                                     2           n/r        0          n/r
priclasse/spec/bandchange/ff_cold/post.log                                2           n/r        0          n/r
priclasse/faults/channel_ignores_ten/patch.log                            0           n/r        0          n/r
priclasse/faults/channel_ignores_ten/run.log                              1           n/r        1          n/r
priclasse/faults/half_miller_cap/build.log                                3           n/r        3          n/r
priclasse/faults/half_miller_cap/patch.log                                0           n/r        0          n/r
priclasse/faults/large_match_cap/patch.log                                0           n/r        0          n/r
priclasse/faults/large_match_cap/run.log                                  301         n/r        324        n/r
priclasse/faults/channel_ignores_ten/run/spec/logic/tt/command.log        1           n/r        0          n/r
priclasse/faults/large_match_cap/run/cells/switch_pair/extract.log        2           n/r        2          n/r
priclasse/faults/half_miller_cap/run.log                                  24          n/r        22         n/r
priclasse/faults/large_match_cap/run/cells/gate_control_core/extract.log  2           n/r        1          n/r
priclasse/faults/large_match_cap/run/cells/switch_pair/netgen.log         0           n/r        0          n/r
priclasse/faults/half_miller_cap/run/cells/gate_control_core/extract.log  1           n/r        2          n/r
priclasse/faults/half_miller_cap/run/cells/gate_control_core/netgen.log   1           n/r        0          n/r
priclasse/faults/large_match_cap/run/cells/gate_control_core/netgen.log   0           n/r        0          n/r
priclasse/faults/large_match_cap/run/spec/model/ss_hot/command.log        129         125        136        133
priclasse/faults/large_match_cap/run/spec/model/tt/command.log            139         136        133        130
priclasse/faults/half_miller_cap/run/cells/switch_pair/extract.log        2           n/r        2          n/r
priclasse/faults/half_miller_cap/run/cells/switch_pair/netgen.log         0           n/r        0          n/r
priclasse/faults/half_miller_cap/run/spec/loop/ss_hot/run.log             7           6          6          6
priclasse/faults/half_miller_cap/run/spec/loop/tt/run.log                 9           8          8          7
priclasse/faults/half_miller_cap/run/spec/loop/ss_cold/run.log            8           7          11         10
priclasse/faults/half_miller_cap/run/spec/loop/ff_cold/run.log            10          9          9          9
priclasse/faults/large_match_cap/run/spec/model/ss_cold/command.log       125         122        141        137
priclasse/faults/large_match_cap/run/spec/model/ff_cold/command.log       157         153        183        179
switch_pair/drc/back.log                                                  7           n/r        9          n/r
switch_pair/drc/extra.log                                                 8           n/r        12         n/r
switch_pair/drc/front.log                                                 3           n/r        5          n/r
switch_pair/cells/switch_pair/extract.log                                 2           n/r        2          n/r
switch_pair/cells/switch_pair/netgen.log                                  0           n/r        0          n/r
switch_pair/cells/switch_pair/rc/extract.log                              6           n/r        15         n/r
switch_pair/cells/switch_pair/rc/netgen.log                               0           n/r        0          n/r
switch_pair/spec/switch_bypass/ff_cold/run.log                            1           0          0          0
switch_pair/spec/switch_bypass/ss_cold/run.log                            1           0          0          0
switch_pair/spec/switch_bypass/ss_hot/run.log                             1           0          0          0
switch_pair/spec/switch_bypass/tt/run.log                                 0           0          0          0
switch_pair/spec/switch_on/ff_cold/run.log                                0           0          0          0
switch_pair/spec/switch_on/ss_cold/run.log                                0           0          0          0
switch_pair/spec/switch_on/ss_hot/run.log                                 1           0          0          0
switch_pair/spec/switch_on/tt/run.log                                     0           0          0          0
switch_pair/faults/open_bypass_via/build.log                              2           n/r        2          n/r
switch_pair/faults/open_bypass_via/patch.log                              0           n/r        0          n/r
switch_pair/faults/short_vg_spine/build.log                               2           n/r        2          n/r
switch_pair/faults/short_vg_spine/patch.log                               0           n/r        0          n/r
switch_pair/faults/open_bypass_via/run.log                                8           n/r        19         n/r
switch_pair/faults/short_vg_spine/run.log                                 8           n/r        19         n/r
switch_pair/faults/open_bypass_via/run/cells/switch_pair/extract.log      1           n/r        2          n/r
switch_pair/faults/short_vg_spine/run/cells/switch_pair/extract.log       1           n/r        3          n/r
switch_pair/faults/open_bypass_via/run/cells/switch_pair/rc/extract.log   4           n/r        13         n/r
switch_pair/faults/short_vg_spine/run/cells/switch_pair/rc/extract.log    4           n/r        13         n/r
switch_pair/faults/open_bypass_via/run/cells/switch_pair/rc/netgen.log    0           n/r        0          n/r
switch_pair/faults/open_bypass_via/run/spec/switch_bypass/ff_cold/run.log 0           0          1          0
switch_pair/faults/open_bypass_via/run/spec/switch_bypass/ss_cold/run.log 0           0          1          0
switch_pair/faults/open_bypass_via/run/spec/switch_bypass/ss_hot/run.log  0           0          1          0
switch_pair/faults/open_bypass_via/run/spec/switch_bypass/tt/run.log      0           0          1          0
switch_pair/faults/short_vg_spine/run/cells/switch_pair/rc/netgen.log     0           n/r        0          n/r
switch_pair/faults/short_vg_spine/run/spec/switch_on/ff_cold/run.log      0           0          1          0
switch_pair/faults/short_vg_spine/run/spec/switch_on/ss_cold/run.log      0           0          1          0
switch_pair/faults/short_vg_spine/run/spec/switch_on/ss_hot/run.log       0           0          1          0
switch_pair/faults/short_vg_spine/run/spec/switch_on/tt/run.log           0           0          1          0
all runs                                                                  14554       12184      10269      9492
========================================================================= =========== ========== ========== =========

.. ci-times: end

Attempt 5: the test decoder out of the RF benches
   The decoder's 92 transistors are static in every bench whose TEN and
   TSEL hold still. One 14 ns envelope level at VDD 1.2 V and tt took
   40.2 s of analysis time with priclasse and 27.9 s with priclasse_analog
   and the decoder's outputs held through 1 kohm (scratch runs side by
   side, commit 44213be), 31% less. Adopted in the envelope, envelope_2g4,
   channels_2g4, modulated and band-change benches.

Attempt 6: shorter runs
   The envelope-type levels went from 14 ns to 13 ns, the modulated sweep
   from 220 ns to 88 ns and the band-change run from 244.2 ns to 94.2 ns.
   The tester keeps 14 ns. Adopted, with the records below.

Attempt 7: the driver decoupling in the kit's RF model
   The VDRV decoupling's damping branch first ran as ten instances with
   ``rfmode=1``, which made the envelope bench at tt take 344 s of analysis
   time against 246 s with the old decoupling. One plain instance of the
   same 1 um fingers behind a drawn 4.5 ohm reads the same figures in
   250 s, and is what the driver now has (commit 9087557).

Run order
   signoff starts the runs in the order of the rows that first need them,
   the specification's rows first, and the order of the benches in the
   configuration does not change it. The project's rows that need the
   longest runs (band change, edge channels, 2.4 GHz envelope and tester)
   now lead the project's own rows, so those runs start right after the
   specification's runs are queued.

Bench lengths
-------------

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
~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~

The tester's timing follows the detector, not the bond wire. At ss_hot
DET still rises by 6 mV between 10 ns and the mean of the last 3 ns at
VDD 1.2 V, and ``tester_reading`` reads 6.97% (limit 10%) with the relay
released at 10 ns. A level 1 ns shorter would release the relay at 9 ns,
where DET is another 4.6 mV lower, so the levels stay 14 ns. The 14 ns
runs read 2.10% at tt (244 s of wall time) and 6.97% at ss_hot (267 s).

Not run
~~~~~~~

The 13 ns envelope bench at ss_hot and ff_cold, the six mismatch samples,
the 13 ns envelope_2g4 at ss_cold and ff_cold, and the 220 ns modulated
bench at ss_cold.

The band-change bench
---------------------

The band-change bench runs the whole analog macro with the 2.6 GHz carrier
on at VDD 0.8 V and toggles BAND up and then down. It runs at tt for its
settle rows and at ff_cold for the device stress, and it was one of the
longest runs in CI (958 s at tt and 1165 s at ff_cold in the CI run of
commit 72bde3b, under load). BAND rose at 14 ns and fell at 129 ns, and
the run ended at 244.2 ns, so each toggle was followed by 115 ns of
carrier. That length let a settle time up to the rows' 100 ns limit be
decided, but the output settled within 2.3 ns at tt and X within 30 ns.

Now BAND rises at 14 ns and falls at 44 ns, and the run ends at 94.2 ns,
so 30 ns follow the rise and 50 ns the fall. After each toggle a settle
figure needs the settle time, ten settled periods, and ten periods of
steady state that agree with the ten before them within a fifth of the
tolerance. The new windows therefore decide settle times up to about 22 ns
after the rise and 42 ns after the fall. That is stricter than the 100 ns
of ``band_settle`` and ``band_change_switch_settle``: a settling that
takes longer reads as undecided, and the measurement fails. The fall gets
the longer window because X returns to VDD through the bias resistor, and
that resistor went from 29 kohm to 10 kohm in the same change so that X
returns within about 30 ns.

Runs
~~~~

Every run below is ``signoff sim signoff/priclasse.toml bandchange
--corner C --samples 0`` at one thread, with the switch pair and gate
control extracted (capacitance only) and the band switch as a schematic.
The before runs are of commit 5e44b5d, with the 0.45 um band switch, and
ran side by side. The after runs are of commit 9de9906, again side by
side. Other simulations shared the machine's eight cores throughout, so
the wall times compare only roughly. The figures of the new rows (X's
settling, its two steady means and its lowest point) were taken from the
before runs' waveforms with the new measurement code.

=================================== ======== ======== ======== ========
Figure                              before   after    before   after
                                    tt       tt       ff_cold  ff_cold
=================================== ======== ======== ======== ========
run length (ns)                     244.2    94.2     244.2    94.2
wall time (s)                       494      228      598      257
ngspice analysis time (s)           487      221      590      251
band_settle_ns                      2.31     10.77    1.15     0.77
bsw_settle_ns                       29.6     28.5     23.5     23.8
bsw_on_mean_v                       0.0002   0.0009   0.0002   0.0006
bsw_off_mean_v                      0.780    0.778    0.778    0.778
drain_peak_v                        1.744    1.742    1.906    1.903
mid_peak_v                          0.872    0.873    0.902    0.901
bsw_peak_v                          1.509    1.424    1.584    1.508
bsw_dg_peak_v                       1.361    1.304    1.449    1.366
bsw_gd_peak_v                       2.581    2.473    2.924    2.847
bsw_low_v                           -0.385   -0.266   -0.407   -0.285
=================================== ======== ======== ======== ========

The band settle row is judged at tt, the stress rows and X's lowest point
at ff_cold, and X's settling and steady means at both. Every row is met
after the change. The output now takes 10.8 ns to settle at tt, against
2.3 ns, because the band switch's driver now reaches the switch through
two select stages and lets the switch go slowly. The tightest decision is
X's return after the fall at tt, 28.5 ns against the 42 ns that the window
can decide. X's steady mean with the switch off is VDD at the macro's pin,
which sits about 20 mV under the 0.8 V source because of the supply's
0.5 ohm. bsw_low_v at ff_cold has 15 mV of margin against its -0.3 V
limit.

The run is 61% shorter and took 54% and 57% less wall time at tt and
ff_cold. A whole CI run was not repeated for this change.

Outcome
-------

The clean-clone CI of commit 5a4b205 took 1707 s of wall time and 9056 s
of CPU time (150.9 minutes) against 2547 s and 13680 s before, inside the
30 minutes of wall time on 8 cores and 0.9 minutes over the CPU budget,
which therefore stays on the pending list. No single run took over
10 minutes, so modulated_run_time has left it. The band switch's
comments changed after that commit (no circuit line).
