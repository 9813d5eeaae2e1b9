Drain turn-on ratio: recorded attempts
======================================

The row drain_turn_on_ratio asks that the drain be at most 0.25 of its
peak in that period when GSW rises through half of VDRV, at VDD 1.2 V and
tt. The network of commit 0dc19dc (Lck 3 nH, 0.45 pF linear shunt, C0
8 pF, 1.2 pF at RFOUT) reads 0.975, so the switch discharges the drain
near its peak every period.

Every figure below comes from a scratch copy of the envelope bench at tt
with three levels (VDD 0.4, 0.8 and 1.2 V, 14 ns each), run through
``signoff sim`` on the circuits of commit 0dc19dc with the network values
changed, the switch pair and gate control as extracted (capacitance only)
and no band switch. The phase range is taken over those three levels, which
read 4.53 deg on the old network against 4.71 deg over nine levels in CI.
Ratio, Pout and DE are at VDD 1.2 V.

Attempt 1: a smaller dc-feed coil
   Lck sets where the drain's shunt capacitance resonates. With Lck
   resonating the drain's 1.3 pF near 1.4 times the carrier, the classic
   finite-feed Class E point needs no excess reactance in the series
   branch, which the old network already had.

   ========== ===== ===== ===== ===== =====
   Lck (nH)   3     2.2   1.8   1.5   1.2
   ========== ===== ===== ===== ===== =====
   Ratio      0.975 0.855 0.714 0.540 0.314
   Phase (°)  4.53  5.87  7.16  8.78  11.00
   Pout (dBm) 13.72 14.18 14.43 14.61 14.76
   DE (%)     36.2  40.8  43.4  44.7  43.9
   ========== ===== ===== ===== ===== =====

   Power and efficiency rise as the ratio falls, and the phase range grows
   faster. Most of it is between 0.4 and 0.8 V, where the ratio is also
   much higher (0.57 at 0.4 V when 1.2 V reads 0.31), because the drain
   junctions' capacitance is larger at low VDD and the network sits
   further from its tuned point there.

Attempt 2: linear shunt capacitance against the junctions
   More linear shunt C dilutes the junctions' part, with Lck scaled down to
   keep the resonance. C0 8 pF and 1.2 pF at RFOUT as before.

   ============ ======== ===== ===== ===== =====
   Shunt (pF)   Lck (nH) Ratio Phase Pout  DE
   ============ ======== ===== ===== ===== =====
   0.9          1.2      0.536 8.18  14.58 43.8
   0.9          0.9      0.268 10.22 14.70 41.6
   1.35         1.0      0.527 7.66  14.52 42.6
   1.35         0.75     0.257 9.37  14.59 39.5
   1.94         0.8      0.485 7.19  14.43 40.7
   1.94         0.7      0.332 8.06  14.46 39.2
   2.65         0.65     0.451 6.54  14.27 38.2
   2.65 (1.63)  0.55     0.304 8.10  14.58 34.1
   ============ ======== ===== ===== ===== =====

   The last row has 1.63 pF at RFOUT. Each step of dilution bought under
   1 deg at the same ratio and cost efficiency in the coils' circulating
   current. No point reached 0.25 with a phase range under 9 deg.

Attempt 3: the series branch and the load
   With Lck 1.2 nH and 0.9 pF of shunt, C0 and the RFOUT capacitor move the
   load's angle and resistance instead.

   ================= ===== ===== ===== =====
   Change            Ratio Phase Pout  DE
   ================= ===== ===== ===== =====
   C0 3.75 pF        0.722 6.81  14.19 41.2
   C0 15 pF          0.453 8.63  14.60 44.1
   RFOUT 0.8 pF      0.523 7.66  13.96 43.1
   RFOUT 1.63 pF     0.495 9.06  14.98 42.1
   ================= ===== ===== ===== =====

   The phase range follows the ratio here too.

Outcome
   Over the 23 tunings tried, the phase range rises as the ratio falls,
   whichever part moves it, and the lowest ratio with a range under 8 deg
   at tt is 0.45. The corners and the mismatch samples add up to about
   0.5 deg to the tt figure, and the locked AM-PM row must hold at every
   one of them. The network was first set to Lck 1.5 nH, 0.9 pF of shunt,
   C0 of four 30 um units (5.4 pF) and 1.2 pF at RFOUT, which read 0.827,
   5.97 deg, 14.23 dBm and 40.4% in these runs. Its envelope bench was met
   at every corner and sample, but the modulated bench, where VDD sweeps
   up and down, read 7.97 deg at ss_hot against 8. The output phase on the
   way up lies about 2.5 deg above that on the way down, because VG lags
   VDD by the gate loop's time constant, and a network nearer zero-voltage
   switching turns that lag into more phase. With Lck 1.7 nH the same
   bench reads 6.64 deg at ss_hot (1.8 nH 6.11 deg), and the three-level
   runs at tt read 0.915, 5.30 deg, 14.00 dBm and 37.9% with the band
   switch in place and off. Lck is 1.7 nH, which keeps 0.3 dB of the
   output power gained over the old network and about 1.4 deg of margin
   on the modulated row. With the driver's self-bias pull then changed to
   15 kohm of rppd (design failures, GSW duty), the modulated bench reads
   5.63 deg at ss_hot. The row stays on the pending list with the figure
   of the CI run.
