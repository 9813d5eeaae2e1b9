CI budget: the band-change bench
================================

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
----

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
