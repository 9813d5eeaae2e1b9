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
