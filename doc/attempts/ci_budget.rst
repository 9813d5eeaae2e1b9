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

The budget stays on the pending list. The next attempt is the decoder's
netlist from the OpenROAD flow with fewer cells, since the level shifters
and the hand-placed decoder are 150 of the 320 MOS instances; a 10 ns
envelope level, a 10 ns settling time in the modulated bench and the
simulator's default relative tolerance each need their own check of the
figures first.
