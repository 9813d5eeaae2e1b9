Design failures
===============

Each failure met while the first cut was designed, with its cause and fix.
Figures are from schematic runs at the corner named.

RF path
-------

GSW edges of 85 ps and a duty cycle of 45 to 61%
   The front inverters were too small for the 0.6 V peak-to-peak input, so
   every stage was slew limited. The chain now has five stages with a wide
   first inverter and a stronger last stage.

GSW resting high with no drive, about 88 mA through Lck (tt)
   After resizing, the first inverter's resting output sat at the second
   inverter's trip point, which is the case of review finding 1 again. A
   40 kohm pull toward VDRV now holds the first output about 0.1 V low, and
   the second inverter has a strong pull-up that raises its trip point.
   GSW rests low with no drive at all four corners.

Pout near 10 dBm, half the DC power in the switch, MID peaking at 2 to 4 V
   The kit's thick-oxide model adds its gate resistance once per instance,
   whatever ng is, so one 600 um M2 of 64 fingers needed 60 to 90 ps to
   follow its gate. M2 is now split as m=100 instances of two fingers, which
   settle in about 10 ps, and MID peaks at 1.27 to 1.39 V. The instances
   are now written out one by one rather than with m=100.

14 dBm out of reach with a 0.5 mm and 0.6 mm switch into 50 ohm
   With coils of Q 10 even an ideal 1 ohm switch gave 13.5 dBm into the
   plain 50 ohm load, and the planned pair (about 5 ohm) gave about 11 dBm.
   The switch pair is now 0.8 mm (M1) and 2 mm (M2), about 2 ohm together,
   and 1.4 pF at RFOUT brings the load at the drain to about 30 ohm.

GSW duty 44% at ss_hot once the rest offset was added
   The offset shortens the first inverter's high time. The fourth inverter
   has a low trip point and the last stage a wider pull-up, which bring the
   duty back to 48.5% at ss_hot.

Envelope levels read before the driver had settled
   Each envelope level starts from an operating point with no drive, and
   the driver's self-bias (10 kohm and 40 kohm around 1 pF) then took about
   30 ns to find its level, so the window at 8 to 12 ns read the output
   phase about 1.5 deg short of its settled value, and the modulated bench,
   which starts after 20 ns, read its first windows on a still-moving
   drive (scratch run at tt with VDD held at 0.4 V for 80 ns). The
   resistors are now 2.5 kohm and 10 kohm, in the same ratio, so the bias
   settles within about 5 ns, and the envelope bench prints
   ``phase_settle_deg``, the phase change between the ten periods before
   each window and the window. The gate loop's recovery from the
   carrier's start still moved the phase by 0.34 deg at tt with 12 ns
   levels and 0.25 deg at ff_cold with 16 ns, so each level ran
   20 ns. Once Cbyp was 81 pF the kick at the carrier's start was an
   eighth of its size and the phase settled within about 6 ns, and 12 ns
   levels read AM-PM within 0.04 deg of 20 ns ones (envelope at tt,
   scratch copies, schematic core), so the levels are 12 ns again.

M2 as fewer instances, for simulation cost
   Each M2 instance costs about as much per time point as any other
   device, and 100 of them took about 40% of a single-level run at tt. With
   the kit's fixed gate resistance per instance, fewer instances give M2
   a slower gate: 50 instances of four fingers read AM-PM 7.18 deg and
   20 instances of ten fingers 7.49 deg, against 6.62 deg with 100
   (envelope at tt, scratch copies, MID's peak 4 and 7 mV higher). M2
   stays at 100 instances of two fingers.

VG ripple of 428 mV with Cbyp at twice M2's gate
   M2's channel charge enters and leaves VG every carrier period, so the
   ripple is about that charge over Cbyp, roughly 0.36 V per volt of VDD
   with the first cut's 2 mm M2 and 10 pF (428 mV at VDD 1.17 V, tt); 30 pF
   still read 176 mV (scratch envelope runs). With the 1.8 mm M2, 80 pF,
   about eighteen times its gate, reads 79.7 mV at ff_cold on the schematic
   (envelope at every corner, 20 ns levels).

A smaller M2 raising AM-PM
   With Cbyp sized for the ripple, M2 of 1.2, 0.9 and 0.6 mm read 9.0, 10.1
   and 11.4 deg of AM-PM at tt (scratch envelope runs). The output phase
   follows M2's on-resistance, so M2 takes the whole budget of 60 fingers,
   at 30 um each (1.8 mm).

Wide fingers that helped only while VG rippled
   2 mm as 60 fingers of 33 um read 5.69 deg against 6.59 for 100
   instances of two 10 um fingers, both with 10 pF of Cbyp. With a quiet
   gate, 24 fingers of 50 um read 9.75 deg against 9.04 for 40 of 30 um at
   1.2 mm (scratch envelope runs at tt), so the gain came from the ripple,
   and the fingers stay at 30 um.

Load capacitance costing AM-PM for little power
   At ss_hot, 1.4 pF at RFOUT read 7.35 deg and 12.80 dBm, 1.6 pF 8.30 deg
   and 12.88 dBm, and 1.2 pF 6.68 deg and 12.67 dBm (scratch runs with the
   final switch). RFOUT now carries 1.2 pF.

Gate control
------------

AM-PM of 8.07 and 8.25 deg during the modulated sweep at tt
   The stepped envelope read 6.7 to 7.1 deg, but the continuous sweep
   (0.8 V in 100 ns) adds hysteresis: on the way up VG lags VDD by about
   30 mV and on the way down leads it, and the output phase moves about
   20 deg per volt of VG. A scratch copy with an ideal VG = VDD + 0.71 V
   read 7.11 deg, and scratch envelope runs with ideal VG offsets read
   7.0, 6.7 and 5.1 deg at +0, +0.1 and +0.2 V, with MID's peak rising by
   about 0.09 V per 0.1 V. VREP now carries 0.09 V above the replica's
   VGS, the drop of its VGS-referenced bias current across an rppd, and
   the modulated bench reads 7.67 deg at tt. At ss_hot it reads 8.92 deg,
   still over the limit (pending).

MID peak of 1.54 V at ff_cold
   The first offset, 0.15 V, gave 6.58 deg in the modulated bench at tt
   but lifted MID's peak to 1.46 V at tt and 1.54 V at ff_cold, over the
   1.5 V rating of the thin-oxide switch. With 0.09 V MID peaks at 1.47 V
   at ff_cold (envelope at ff_cold).

Start-up pull too strong
   The start-up device held the bias line near 0.2 V while VAUX rose
   through 1 to 2 V, which drove VG to VAUX, and the ff_cold run stopped on
   a time step too small when the reference caught. The start-up pull-down
   is now 1 um by 10 um, which limits its kick to about 20 uA.

Tracking bandwidth of 27.7 MHz at ss_hot
   A 1.54 pF Miller capacitor placed the crossover too low for the Riso and
   Cbyp pole outside the loop. With 1.18 pF the loop tracks 32.7 MHz at
   ss_hot with 68 degrees of phase margin.

VG slew limited by the pull-up current
   The output stage pulled VG up only through its 0.79 mA current source.
   With the loop bench driving a full-scale 20 MHz sine (0.4 V amplitude)
   onto the VDD node, VG rose at 31.7 V/us with 15 pF of Cbyp and 19.6 V/us
   with 30 pF at ss_hot, and tracked -0.93 and -4.7 dB (loop at ss_hot,
   scratch copies). A 2 pF cmim now couples the first stage's output onto
   the pull-up's gate, which a 310 kohm rhigh holds at the bias line at
   rest, so the pull-up conducts more while VG slews up. The same runs read
   46 and 48 V/us and -0.41 and +0.32 dB, the rest current is unchanged and
   the phase margin rose by about 4 degrees.

Phase margin of 43 degrees with 81 pF of Cbyp
   Cbyp grew eightfold for the carrier ripple of the 1.8 mm M2 (RF path),
   and behind 16.5 ohm of Riso it put the output stage's pole near the
   crossover: the loop read 43 to 45 degrees of margin at every corner
   (loop, scratch copy with the RF path's switch pair). Twice the output
   stage's width and current gave 50 degrees at 0.7 mA more. A Miller zero
   resistor of 7.8 kohm in place of 430 ohm, with the output stage as it
   was, gives 59.6 to 63.7 degrees, 28 to 45 MHz of tracking and no more
   than 1.3 dB of loss at 20 MHz full scale over the four corners on the
   schematic core, and 57.5 to 61.8 degrees on the extracted core (CI run
   of commit 84f7293). Larger values moved the crossover up and the margin
   down again.

Loop bench's 20 MHz transient stopping at ss_cold
   On the extracted core at ss_cold, the transient stopped on a time step
   too small within its first nanoseconds, at a node of the broken-loop
   copy, whose 1 MH and 1 F exist only for the AC break. The copy is now
   closed (1 nH and 1 fF) for the transient, which reads only the closed
   copy (loop at every corner).

Loop bench away from its named levels
   The loop bench held M1 on with 2 ohm to VDD, so about 214 mA through the
   0.5 ohm source put its 1.2 V level at 1.093 V. The drain now draws about
   the RF path's average current through 20 ohm, each source is trimmed
   after a first operating point, and the bench prints the largest offset
   of the VDD node from its level (0.6 mV at every corner).

Loop bench losing its DC values
   Values taken at the operating point were gone once the AC analysis ran.
   Each level's DC figures are now printed straight after its operating
   point, and every measure starts from a value that marks it as failed.

Operating points failing at the cold corners
   The whole run of 2026-12-22 lost the modulated, start-up and test path
   figures at ss_cold (and the test path's at ff_cold) to operating points
   that failed after gmin and source stepping. The 1 Tohm shunt brought
   those benches through, but the clean-clone CI run then lost four of
   the test path's sixteen runs at tt. The test path bench now uses
   100 Gohm (33 pA at VAUX, against 330 nA into the tester), with which all
   sixteen runs converge at all four corners (testpath bench at each
   corner, scratch copy of the deck).

Operating points failing in two of six mismatch samples
   With mismatch, the operating point of one envelope level failed in
   samples 3 and 6 at tt, after gmin and source stepping. A 1 Tohm shunt
   from every node to ground (the rshunt option, 3 pA at VAUX) lets every
   level of every sample converge; more iterations or source steps did not.

Start-up bench reading a stopped run as valid
   An aborted transient gave an average of zero over an empty window. The
   bench now checks that the run reached its end before printing a figure.

Test path
---------

Decoder loop slowing every operating point and every time point
   The first decoder made each channel wait for the delayed outputs of
   the other three, so its DC state ran through a loop. In a single-level
   envelope run at tt, VDD 1.2 V, dynamic and true gmin stepping failed
   and source stepping took about 3 s, and the decoder's 178 transistors
   took about 45% of each time point's device evaluation. The decoder
   now delays TSEL instead of the channels, and each channel is on only
   while TSEL and its delayed copy both name it. The path has no
   feedback, the same run converges by dynamic gmin stepping, and the
   cell has 110 transistors. The envelope bench at ss_cold still reaches
   one operating point only by ngspice's transient fallback (clean-clone
   CI runs of 2026-12-23), so the decoder was not the only cause there. A scratch bench of the decoder, level shifters and
   mux walking through every channel change found the new channel
   starting 0.37 ns (ff_cold) to 0.94 ns (ss_cold) after the old one was
   off, where two delay cells instead of three overlapped at ss_hot. The
   testpath bench now prints that gap as ``break_gap_ns``.

Detector reading 30% low 5 ns after the drive started
   A 4 um follower charging a 1.5 pF hold capacitor through its peaks, with a
   0.6 Mohm gate bias resistor, took tens of nanoseconds to settle: the
   follower gate's mean drifted with a 90 ns time constant as its
   capacitance changed over the cycle. The gate resistor is now 30 kohm, the
   follower 32 um, the hold capacitor 1 pF and the sink 44 uA, and DET is
   within 3% of its final value 5 ns after the drive starts (scratch
   detector run at tt, a 2.6 GHz sine from 25 ohm).

Detector offset of 0.1 V
   The RF follower delivers its mean current only at its peaks, so it needs
   more gate-source voltage there than the reference follower at the same
   DC current, and the reading fell short by about 0.1 V at every level,
   which alone would leave 7% of full-scale error at the low end. The
   reference follower's sink is now three units, so its VGS matches the RF
   follower's at its peaks, and the remaining offset is under 0.04 V.

Operating point of the whole amplifier not converging
   With the detector enabled, the operating point failed at one or two of
   the nine envelope levels (a different one with a node set), and each
   took about 10 s. An inverter inside the detector, driven from the level
   shifter's latch, made the trouble; with the detector disabled it did not
   occur. The detector now takes the level shifter's complementary output
   ENB, and every level converges in about 4 s.

Tester relay switch stopping the transient's operating point
   The test path bench first used an ngspice voltage-controlled switch for
   the tester's precharge relay, and the transient's operating point failed
   on it. The relay is now a behavioural conductance of 100 ohm scaled by the
   relay's control voltage, part of the tester and outside the macro.

Comparisons read as redirections
   In ngspice control blocks, `<` and `>` redirect input and output, so a
   window written as `time < 19.9u` produced no vector and the crossing
   measure failed. Later the check that a run reached its end,
   ``let finished = ... > 17.99u``, was found to write a file named 17.99u
   and never to flag a stopped run. Every comparison in the benches' control
   blocks now uses `lt` and `gt`.

Tester pin on VREP held VG off for 2 us
   With VREP channel selected onto a pin precharged to VAUX, about 130 uA
   flowed into VREP through the 20 kohm channel resistor, and the replica
   diode (40 um at 64 uA, about 1.5 kohm) moved VREP, and with it VG, by
   70 mV. The current decays with the tester's 50 pF through the resistor,
   so VG took 2.02 us to return within 20 mV (testpath at tt, limit 2 us).
   The replica is now three times wider at three times the current, the
   same current density and so the same VREP: VG moves 29 mV and returns
   within 0.56 us.

Test path reading still settling at ss_cold
   At ss_cold the VG and VREP channels read 0.45 to 0.71% off at 12 us,
   low from a pin precharged to 0 V and high from one precharged to VAUX.
   The 20 kohm series resistors were rhigh, whose TC of -2300 ppm/K and
   wcs sheet resistance made them 34.1 kohm at ss_cold (24.6 kohm at tt),
   so the tester's 50 pF settled with a time constant of 1.7 us. They are
   now rppd, 20.3 to 25.2 kohm over the corners, and ss_cold reads 0.31%
   (testpath at each corner, before the core was extracted).

Operating points that needed the transient fallback
   The envelope bench at ss_cold reached one level's operating point only
   by ngspice's transient fallback. An operating-point copy of the bench
   showed levels 6 and 8 needing the fallback and level 7 source stepping,
   and every level converged by gmin stepping once the mux's DET and
   DETREF channels were removed. The level shifter's latch has two stable
   states whenever both pull-downs are off, which happens at the low
   fractions of source stepping and while VDRV is absent. A weak permanent
   pull-up on YB (0.3 by 10 um) now decides it: Y resolves low whenever A
   is not high. All 36 envelope operating points (nine levels, four
   corners) and the modulated bench's converge by gmin stepping.

Level shifter holding a channel on after VDRV was lost
   With A high and VDRV removed, the old latch kept Y at VAUX at every
   corner (scratch bench of the shifter alone), so a mux channel would
   have stayed on. The YB pull-up takes Y low about 60 ns after VDRV falls.

Unloaded shifter output riding up with a fast VAUX ramp
   With the YB pull-up alone, the detector enable followed a 100 ns VAUX
   ramp to 3.3 V (startup at tt), and the input edge kicked it 0.2 V above
   VAUX at ff_cold. 15 fF of cmim on Y and a weaker Y pull-up (0.3 by
   3 um) hold Y low during the ramp.

Break-before-make gap of 0.11 ns at ff_cold
   The YB pull-up's channel capacitance and the first 30 fF on Y slowed
   the old channel's PMOS switch off (testpath at ff_cold). A stronger YB
   pull-up (1.2 by 0.5 um), a shorter leaker and 15 fF restore 0.47 ns.

Envelope model
--------------

Drain capacitance fitted with a junction potential of 2.7 mV
   The first model wrote the drain capacitance as C0 / (1 + V / phi)^m, and
   the fit to the switch pair's AC runs took phi to 2.7 mV, which is a
   power law in VDD. The capacitance steps from about 2.9 pF to 0.9 pF once
   the drain rises above VG - VT and the cascode turns off, so over a
   carrier period it is an average and not a junction. The model now takes
   cd1 / VDD^mj, averaged over the drain's swing (model bench at tt).

A circuit slip that the agreement row cannot see
   The model's coefficients come from block runs of the same circuit, so a
   slip in the circuit moves the model with the transistors. With the
   match capacitor at 3.0 pF in place of 1.2 pF, ampm_error_deg read
   0.21 deg against 0.27 deg clean, while the model's own AM-PM rose from
   4.41 to 10.00 deg (scratch copy, model bench at tt). The project row
   model_ampm holds the model's AM-PM to the specification's 8 degrees at
   every corner, and the planted fault large_match_cap is aimed at it.

Test decoder through the flow
-----------------------------

An attribute in the RTL stopped the flow
   A ``(* dont_touch = "true" *)`` attribute on the delay cells in the
   SystemVerilog stopped OpenROAD's link_design with a "stoi" error. The
   cells are now kit cells named in the RTL, which Yosys keeps, and
   flow/keep.tcl marks them dont_touch after synthesis, so that the repair
   steps do not remove them as buffers. The script fails when any of the
   seven cells is missing.

DETEN joined to TEN by an assign
   With DETEN written as TEN in the RTL, the flow's netlist joined the two
   ports by an assign, which a SPICE subcircuit cannot hold. DETEN now
   comes from a kit buffer named in the RTL.

No break before make in the first RTL bench
   The kit's cell Verilog gives the delay cells no delay, so an RTL bench
   saw the old and new channels change at the same instant. The logic
   benches compile with specify paths and load the delay cells' fastest
   corner from an SDF, so the gap they check is the smallest one. The
   smallest gap in the bench is 0.72 ns.

The netlist check ran before the flow
   signoff compares the committed cells/test_decoder.spice with the flow's
   netlist before any bench runs, so on a clean clone it found no netlist.
   CI now runs the flow (make logic-netlist) ahead of signoff, and the flow
   bench runs the flow again in its own folder for its figures.

Operating points falling back to a transient with the flow's decoder
   With the flow's netlist in place of the hand-placed decoder, the CI run
   of commit c4b9d97 met every row, but 5 of the envelope bench's 18
   levels at ss_hot and ss_cold reached their operating point only through
   ngspice's transient fallback. Each level needs gmin stepping, and
   after the failed first Newton attempt the stepping failed too. With
   ``noopiter`` the operating point starts with gmin stepping and
   converged at all nine levels of every corner and sample (scratch runs
   of that CI run's decks, operating points only).

Planted faults
--------------

A schematic patch of a drawn block reached no bench
   signoff simulates the extracted netlist of the drawn gate control, so a
   fault that changed only cells/gate_control.spice would leave every
   bench unchanged. The Miller capacitor fault changes the drawn plate in
   layout/core.tcl and the schematic together, and its build remakes the
   layout. gate_control's own configuration passes DRC and LVS on the
   planted copy.

CI cost
-------

CI over its CPU budget with the extracted core (open)
   The clean-clone CI of commit 84f7293 took 10733 s of CPU time (179
   minutes, against 150) and 1675 s of wall time on 8 cores, and each
   modulated run took 887 to 1112 s under load, against 10 minutes. The
   extracted core has 142 MOS instances where the schematic had 118, and
   the top level about 320. Tried: 12 ns envelope levels in place of 20 ns
   (adopted, about 40% of each envelope run); a 3 ps maximum step, which
   cut the time points by 22% but an envelope run's time by only 6%,
   because each point then needs more Newton iterations (envelope at tt,
   AM-PM within 0.004 deg of 2 ps); skipping ngspice's first direct
   operating-point attempt (noopiter), about 1 s of each level's 5 s
   operating point; and KLU, with which the operating point failed. The
   level shifters and the hand-placed decoder are 150 of the MOS
   instances and every time point evaluates them, so the decoder from the
   flow, with fewer cells, was the next attempt. It cut the decoder from
   110 to 92 MOS devices, but the runs had most likely been slow because
   other simulations shared the machine. The CI run of commit 30735ff, with
   nothing else running and with the model, flow and faults, took 8324 s
   of CPU time, and the next run of commit 06446a6 took 9048 s (150.8
   minutes), so it stays on the pending list (CI budget record).

Crossings
---------

Output power of 11.46 dBm with ss transistors and bcs passives (open)
   At 85 C with VDRV 1.08 V, VAUX 2.97 V and bcs resistors and capacitors,
   the envelope bench read 11.46 dBm at VDD 1.2 V, where ss_hot with wcs
   passives reads 12.8 dBm (make crossings). The cmim spread moves C0, the
   linear shunt and the load capacitor together and detunes the Class E
   load. It is on the pending list; a network whose tuning holds over the
   capacitor spread, or more power margin at ss_hot, is the next attempt.

Detector error of 18% and 12.7% with the passives against the transistors (open)
   The detector reading is divided by one nominal gain (0.583), and the
   gain follows the coupling and hold capacitors and the rppd bias: ss
   transistors with bcs passives read 18.0% and ff with wcs 12.7% (limit
   10%, make crossings). It is on the pending list; a gain set by a ratio
   of like capacitors is the next attempt.


Cascode gate bypass and wire resistance
---------------------------------------

Cbyp behind 63 ohm of wire
   Cbyp sat at the far end of gate_control_core, behind one 0.3 um Metal5
   riser and about 800 um of 0.8 um Metal4, so with wire resistance
   extracted the envelope bench at tt read 1613 mV of VG ripple and a MID
   peak of 1.89 V (finding 25 of the review of the whole specification as
   built). Cbyp now sits in the switch pair beside M2's gate spine, on one
   TopMetal1 sheet with the spine and one Metal5 sheet with both VSS buses.
   The bypass bench reads 0.79 ohm from the gate spine to VSS at 2.6 GHz at
   tt with wire resistance, 0.71 ohm with capacitance only.

Out track in series with Riso
   The out track from the output stage to xriso was 0.4 um of Metal4 for
   about 300 um, and the VG track 0.8 um to a port 800 um away, together
   far more than Riso's 16.5 ohm with wire resistance. xriso's heads are now
   strapped over their 20 um width, VG leaves at a pad right above xriso,
   and a TopMetal1 strap carries the out current beside the track. The
   extracted wiring in series with Riso is now about 5 ohm.

Thick strips on M2 raised MID's peak
   Metal4 and Metal5 on all of M2's strips, 0.55 um wide, cut 0.07 ohm of
   wiring from the on-resistance but tripled the DRAIN to MID capacitance
   (0.48 to 1.34 pF), and the envelope bench at tt read a MID peak of
   1.48 V (1.26 V before). Only the drain strips carry Metal4 and Metal5,
   0.38 um wide. Since commit 6128445 drain and source strips both carry
   them, each over the half of the finger next to its own bus.

On-resistance over 3 ohm at ss_hot with wire resistance
   With wire resistance the on-resistance read 3.16 ohm at ss_hot (2.74
   ohm with capacitance only). Magic's resistance extraction gives each
   unbroken row of contact cuts one node at its centre and about 0.75 ohm
   whatever its length, so each finger's current entered its strip at the
   middle of the finger. The contacts and via stacks are now drawn in
   three segments, Metal4 and Metal5 on M2's strips cover the half of the
   finger next to their bus, 0.8 um wide, the strips widen between row and
   bus, and the VSS and DRAIN buses are 20 um tall. The row reads 2.991 ohm
   at ss_hot (signoff run signoff/switch_pair.toml, commit 6128445).

Shorter fingers raised the on-resistance
   M1 as 80 fingers of 10 um cut the extracted wiring by 0.012 ohm, but
   the kit's model gave the narrower fingers 0.028 ohm more of channel
   resistance at tt, and the row read 3.027 ohm at ss_hot. With M2 as 90
   fingers of 20 um as well it read 3.005 ohm. The finger plan is
   unchanged.

Generator contact under the drawn segments
   The generator clamps diffcov at 20%, so with diffcov 1 it still drew a
   contact over a fifth of each strip's length at its middle, whose cuts
   overlapped those of the drawn segments (Cnt.b, CntB.a1 and CntB.b in
   DRC). The generator's contact is now the middle segment, and the script
   draws only the outer ones.

Tapered Metal4 shorted DRAIN and MID
   With the drain strips' Metal4 starting at the finger's middle where the
   source strips' ended, the two met across the gap between strips, and
   LVS found DRAIN and MID shorted. Each short metal now stops 0.3 um
   before the middle.

VREP moved by the wiring of xrdrop (fixed, rerun pending)
   With wire resistance the gate_dc bench read VG 42 mV above its
   capacitance-only value at tt, because xrdrop's stubs and 0.3 um risers
   and the 0.4 um rd track put about 180 ohm in series with its 240 ohm in
   the replica's 375 uA path, and the 1.5 um VSS track lifted the
   replica's source by about 13 mV. The envelope bench with wire resistance
   read MID 0.05 V higher and AM-PM 0.65 deg lower. xrdrop's heads are now
   strapped to 2 um tracks and VSS and VAUX are 6 um, and VG is 5 mV above
   its capacitance-only value.

Pout 0.45 dB lower with wire resistance (open)
   The envelope bench with both cells extracted with wire resistance read
   Pout 0.45 dB and drain efficiency 2.9 points lower than with capacitance
   only, at tt and ff_cold. One-level runs at VDD 1.2 V with parts of the
   switch pair's wiring shorted in turn put 0.37 of 0.43 dB in the strips
   and buses, about 1 dB per ohm of the switch's path, where the ideal
   Class E figure gives 0.23 dB per ohm, and 0.06 dB in M2's gate wiring.
   The layout of commit 6128445 reads 0.29 dB. Three attempts are recorded
   in doc/attempts/rc_envelope_pout.rst.

Driver rail and split rails
---------------------------

VDRV ripple of half a volt behind a bond wire (ss_hot)
   Every bench fed VDRV from an ideal source, and the driver's last stage
   charges M1's 800 um gate with 35 to 48 ps edges. Behind 1 nH and
   0.2 ohm, the envelope bench of commit b56d077 at VDD 0.4 and 1.2 V read
   504 to 535 mV of ripple on the VDRV pin and lost 2 to 3 dB of output
   (extracted core, other blocks schematic). The driver's last two stages draw
   about 5.3 pC per period at tt (13.7 mA), so rf_driver now carries 76 pF
   of thin-oxide gate capacitance on VDRV and another 76 pF behind 5 ohm,
   which damps the wire's resonance with the first. Every RF bench now
   feeds VDRV and VAUX through 1 nH and 0.2 ohm. The envelope bench now
   reads 25.6 mV of VDRV ripple at tt, 18.7 mV at ss_hot and 33.3 mV at
   ff_cold (single runs of commit 191e033 with `signoff sim`, extracted
   core), with Pout 13.70, 12.85 and 13.95 dBm.

MOS decoupling that read 1 pF in place of 120 pF (scratch run, tt)
   The first scratch run of the decoupling showed no effect from a
   10000 um2 thin-oxide capacitor, because the device's drain and gate
   were swapped in the netlist, so the rail saw only the drain junction.
   The gate now sits on VDRV, with drain, source and bulk on VSS, and a
   transient charge check reads about 10 fF/um2 at 1.2 V.

Level shifters that never flipped at VDRV 1.08 V with VAUX 3.63 V (ss_cold)
   The corners tie VDRV and VAUX, so this legal pair never ran. With the
   8 um pull-downs, a lone shifter at ss and -20 C took YB only to 2.27 V,
   and the testpath bench read no channel at all. A width sweep flipped it
   from 16 um up, so the pull-downs are now 32 um, and the shifter flips
   down to VDRV 1.0 V there. The testpath bench at ss_cold with VAUX
   3.63 V reads 0.29% channel error and 0.91 ns of break before make.

A deck parameter for split rails that signoff could not set
   A deck parameter (vaux_split) with its own default in the deck was the
   first plan, but signoff writes the row's value ahead of the deck, and
   ngspice keeps the last definition, so the deck's default won. The split
   rows now set the corner's own vaux with at, and the testpath and
   start-up decks detect split rails from VDRV and VAUX themselves.

Envelope levels drifting 0.66 deg at ss_cold behind the bond wire (open)
   With VDRV behind 1 nH, the envelope bench at ss_cold read 0.66 deg of
   phase change between the ten periods before each level's window and
   the window (limit 0.2), at every level alike, so AM-PM (3.77 deg) is
   not moved. At ss_cold the driver's self-bias needs about 2 ns before
   GSW switches, and the step in driver current then rings the wire
   against the decoupling through 3 to 6 ns. GSW's phase follows VDRV's
   mean by about half a degree per millivolt. Scratch runs of the driver,
   switch pair and network alone read 0.75 deg with the present 76 pF
   and 76 pF behind 5 ohm, and still 0.56 deg with 38 pF and 152 pF
   behind 3 ohm, where VDRV settled by 7 ns. It is on the pending list.
   A longer damping time constant or a driver that starts sooner are the
   next attempts; longer levels would cost CPU time that CI does not have.

Envelope levels not settled behind the VDRV bond wire (ss_cold)
   With VDRV behind 1 nH, the envelope bench at ss_cold read 0.66 deg of
   phase change between the ten periods before each level's window and
   the window (limit 0.2). At ss_cold the driver starts switching about
   2 ns into a level, and its current step rings the wire against the
   decoupling into the earlier of the two windows. Scratch runs at VDD 0.4
   and 1.2 V: the VAUX wire alone changes nothing, an ideal VDRV gives
   0.02 deg, and 600 pF of damping capacitance behind 1.2 ohm still gave
   0.47 deg, because the larger capacitance rings slower. Fix: 14 ns levels
   in place of 12 ns, 0.02 to 0.04 deg at ss_cold with the decoupling as
   built, for about a sixth more envelope run time.

MOS decoupling that vanished in the kit's RF model (tt, ff_cold)
   The two 76 pF thin-oxide capacitors on VDRV had 5 um channels and ran
   without the kit's RF option. With ``rfmode=1`` on them as they were,
   the envelope bench read 459 mV of VDRV ripple at tt and 659 mV at
   ff_cold, against 25 and 33 mV without it, and GSW's rise took 68 ps at
   tt (``signoff sim`` of commit 5e44b5d with only that change, extracted
   core, other blocks schematic). An AC run of one such capacitor at tt
   shows why: the RF model adds a fixed 40 ohm of gate resistance (rgo)
   to every instance, whatever its size, and the 5 um channel keeps only
   60 pF of its 77 pF at 2.5 GHz. Ten instances in parallel read 4 ohm,
   and 1 um fingers keep their capacitance to 10 GHz. The edge charge now
   comes from 38 pF of cmim on VDRV, and 310 pF of 1 um fingers in ten RF
   instances damp the bond wire through their own 4 ohm and 0.5 ohm of
   rppd. The envelope bench reads 49 mV at tt, 33 mV at ss_cold, 31 mV at
   ss_hot and 74 mV at ff_cold (commit 4dd69e2, limit 100 mV).

RF decoupling instances costing 40% of every envelope run
   The first version of the damping branch had 20 RF instances and 1.3
   ohm of rppd, and the envelope bench at tt took 413 s of analysis time
   against 268 s with the two old instances. Ten instances damp the wire
   as well, because most of the branch's resistance is their gate
   resistance, but they still cost about 40%: run side by side at tt with
   13 ns levels, the bench took 344 s with them and 246 s with the old
   plain 76 pF pair (commit b673203, scratch copies). The RF model adds
   nothing but rgo to 1 um fingers, so one plain instance of the same
   310 pF behind 4.5 ohm of rppd reads the same figures (AM-PM 4.9611
   against 4.9612 deg, 48.97 against 48.90 mV of ripple) in 250 s against
   365 s for the RF branch in the next pair of runs. The branch is now
   that plain instance (commit 9087557), so its damping rests on the drawn
   rppd and not on a gate resistance that the model puts into every
   instance whatever the layout.

Envelope levels of 12 ns not settled at ss_cold, whatever the decoupling
   With the new decoupling the envelope bench at ss_cold settles within
   the level, but a 12 ns level would read 0.44 deg of phase change
   between its two windows (limit 0.2), taken from the 14 ns run. Scratch
   runs of the driver, switch pair and network behind the wire read 0.34
   to 0.78 deg at 12 ns for 16 networks (38 to 76 pF on the rail, 76 to
   310 pF of damping behind 3 to 11 ohm), and 0.005 deg with an ideal
   VDRV. The driver
   starts switching about 2.3 ns into the level at ss_cold, its current
   step dips VDRV by 12 to 20 mV, and GSW's phase follows VDRV's mean by
   about a degree per millivolt until about 5 ns, so the earlier window of
   a 12 ns level (from 4.3 ns) still holds the start. Only a network with
   4 ohm in series with all of its capacitance settled in time, at 85 to
   135 mV of ripple. The levels are 13 ns.

Model and detector
------------------

Model agreement checked between fit points only (fixed)
   model_agreement compared the model with closed-loop runs at 0.5, 0.7,
   0.9 and 1.1 V, referenced at 0.5 V, so the segment from 0.4 to 0.5 V,
   which holds more than a third of the AM-PM, was never compared. The
   closed-loop runs now cover 0.4, 0.45, 0.7, 0.9, 1.15 and 1.2 V, and the
   figure is the worst of the held-out phase, the phase at every closed
   level referenced at 0.4 V, and the AM-PM over the six levels. At tt it
   reads 0.60 deg, set by the phase at 0.68 V referenced at 0.39 V.

Detector gain set by the follower's gate capacitance (partly fixed)
   The 0.084 pF coupling worked against about 0.03 pF of follower gate,
   so the coupled fraction (0.74) moved with the cmim corner against the
   transistors. Two units of the coupling cmim now go from the follower
   gate to VSS, in the reference follower as well, and the nominal gain is
   0.219. RFOUT now sees about 0.06 pF through the divider in place of
   about 0.02 pF, and the envelope bench at tt read 13.73 dBm and an AM-PM
   of 4.75 deg, against 13.68 dBm and 4.71 deg before. With ff transistors
   and wcs passives the error fell from 12.7% to 7.0%. With ss transistors
   and bcs passives it fell only from 18.0% to 15.2%, because most of that
   error is not in the detector. The detector reads the positive peak of
   RFOUT, and the output network's harmonics move the peak against the
   fundamental: the peak is 1.07 times the fundamental at tt, 1.00 times at
   ss_hot and 0.92 times at ss with bcs passives, while the detector's own
   gain (DET minus DETREF over the peak) moves by under 2% between tt and
   the bcs crossing. The old detector's gain fell with ss transistors and
   partly hid this at ss_hot, which now reads 8.7% against 5.7% before.
   Over tt, ss_hot, ff_cold and the two passive crossings the peak lies
   between 0.90 and 1.12 times the fundamental, and half the peak-to-peak
   swing between 0.99 and 1.05 times, so a detector that reads both peaks,
   or an output network whose harmonics hold over the cmim spread, is the
   next attempt.
   It stays on the pending list.

Detector gain centred on the tt run alone
   The nominal gain was first taken as 0.224, which gave the smallest
   error at tt, but the tester bench at ss_hot then read 9.995% against
   the 10% limit. From the levels that the envelope bench wrote at tt,
   ss_hot, ss_cold, ff_cold and the six tt samples, the largest error over
   all of them is smallest near 0.219 (about 6.7% at ss_hot, against
   8.7% with 0.224), so the datasheet states 0.219. The gain stays one
   untrimmed value for every part.

Class E retune and band switch
------------------------------

Zero-voltage switching pulling AM-PM out of its limit
   With Lck at 1.2 nH the drain was at 0.31 of its peak when GSW rose, and
   the phase range over VDD 0.4, 0.8 and 1.2 V was 11.0 deg at tt (scratch
   envelope runs, extracted core). Over 23 tunings of Lck, the linear shunt,
   C0 and the RFOUT capacitor, the phase range rose as the ratio fell, and
   no tuning reached 0.25 with a range under 9 deg. The row is pending
   with three attempts in doc/attempts/drain_turn_on_ratio.rst.

AM-PM of 7.97 deg during the modulated sweep at ss_hot
   With Lck 1.5 nH (0.85 and 5.8 deg in the envelope bench at tt) the
   modulated bench read 7.97 deg at ss_hot, where the envelope bench read
   6.06 deg. The phase on the way up lay about 2.5 deg above that on the
   way down, from VG's lag behind VDD. Lck is now 1.7 nH, and the same
   bench reads 6.64 deg (scratch run at ss_hot).

Band switch node swinging below VSS
   With six 10 um fingers the on switch's drain swung down to -0.39 V at
   VDD 1.2 V and tt (2.44 GHz scratch run), near its junction's turn-on.
   Twenty fingers hold it to -0.13 V.

Band switch gate to drain over 3.63 V
   The gate driver first pulled the switch's gate to VAUX. With X swinging
   0.18 V below VSS, gate to drain would reach 3.81 V at VAUX 3.63 V. The
   driver's PMOS now hangs from a diode-connected PMOS, pinned by a 290 kohm
   sink, so the gate sits about 0.8 V under VAUX (2.5 V at tt, 2.2 V at
   ss_hot) and the wider switch keeps its resistance.

Output power of 11.8 dBm with ss transistors and bcs passives
   The crossing at ss_hot with bcs passives read 11.80 dBm after the
   retune. With only the resistors at bcs it read 12.07 dBm, and with only
   the capacitors 13.03 dBm (scratch envelope runs, three levels). The
   driver's self-bias set the first inverter's input with a 2.5 kohm rppd
   against a 10 kohm rhigh, and the two materials spread differently, so
   GSW's duty fell from 52% to 42%. Both resistors are rppd now, and the
   same crossing reads 13.09 dBm.

GSW duty of 26% at ss_cold with the pull in rppd
   The first rppd pull kept the rhigh's 10 kohm. The crossing at ss_hot
   with bcs passives then read 12.72 dBm, but the CI run of commit
   faf6a58 read 8.47 dBm at ss_cold, with GSW's duty at 26% from VDD
   0.6 V up, and the detector and tester rows far out. Cold and with wcs
   resistors the rhigh had pulled less, which the old tuning relied on.
   The pull is now 15 kohm of rppd, and scratch envelope runs read a duty
   of 51.7% at ss_cold and 54.7% at ss_hot with bcs passives, and 13.67
   and 13.09 dBm. GSW still rests low with no drive at ss_cold.

2.4 GHz band
------------

Detector error of 10.7% at 2.44 GHz with ss transistors and bcs passives (open)
   The crossing runs of commit 8cc699e (make crossings, the retuned output
   network with BAND high) read a detector error of 10.69% at 2.44 GHz
   and 11.56% at 2.6 GHz at ss_hot_bcs, against 10%. Output power there
   reads 12.32 dBm at 2.44 GHz and 11.80 dBm at 2.6 GHz. The cause is the
   one found for the 2.6 GHz band above, because the detector reads RFOUT's
   positive peak and the cmim spread moves the harmonics against the
   fundamental. Every row of the band is met at tt, ss_hot, ss_cold and
   ff_cold. With the driver's self-bias in rppd and Lck 1.7 nH (crossing
   runs of commit 8f80dfc) the detector read 10.68% at 2.44 GHz and
   11.08% at 2.6 GHz there, and output power 12.70 and 12.57 dBm. With the
   pull at 15 kohm (crossing runs of commit 49f112a) GSW's duty holds
   there, and the detector reads 8.48% and 8.71%, output power 13.08 and
   13.09 dBm, so both rows are met at that crossing.

Band switch at the rated lengths
--------------------------------

Driver's select at VAUX plus its ripple
   With the driver at the rated lengths and fed from SELB directly, a
   scratch run of the band switch alone at ff_cold (drain driven from 0 to
   2.9 V at 2.6 GHz, BAND low) read SELB up to 3.65 V. The off gate's
   bounce couples into SELB through xdrvn's channel, and the level
   shifter holds SELB only through its weak PMOS, so xdrvn's VGS and both
   devices' gate to drain went past 3.63 V. A 1 pF gate capacitor or a
   0.2 pF load on SELB still left it at 3.64 V. The driver now takes its
   select from two PMOS stages on the drop's rail, which swing from VSS to
   a threshold under VAUX, and the envelope bench reads at most 3.21 V
   across any driver device at ff_cold (commit 9de9906).

Band level shifter powering up high with a divider on SELB
   The first fix took 0.8 of SELB from a compensated divider of 500 kohm.
   With VDRV absent the level shifter's output can rise only through its
   weak pull-up of 1.8 to 4.7 uA, which the divider's 7 uA overcame, so
   the latch came up the wrong way and the start-up bench at tt read the
   band select's Y at 2.28 V against 0.3 V on the 10 us VAUX ramp. The
   PMOS stages that replaced the divider draw nothing from SELB, and the
   same bench reads 56 mV.

Band switch half on with BAND low at ss_hot
   In the first select stages BOT was a diode-connected NMOS, so xbuf2's
   gate drive was VAUX less two thresholds. At VAUX 2.97 V and ss_hot that
   left it too weak to hold SD against its pull-down, SD sagged to about
   1.4 V, xdrvp came half on, and the envelope bench at ss_hot read X's
   mean at VSS with BAND low (row envelope_switch_off at -1.17 V, Pout
   13.24 dBm against 13.34 dBm). BOT now comes from a resistor divider at
   0.12 of VAUX and xbuf2 is 16 um wide, and the same bench reads X's mean
   within 2 mV of VDD at ss_hot and 4 mV at ss_cold.

Band change slowed by the select stages
   With 290 kohm and 100 kohm as the two stages' pull-downs, the
   band-change bench at tt read X back within 50 mV of VDD 36.9 ns after
   BAND fell, close to the 42 ns that the run can decide, and the output
   settled in 17.3 ns. The stages' nodes charged their own and the long
   resistors' capacitance slowly. With 100 kohm and 50 kohm, at about 50 uA
   from VAUX with BAND low, the same bench reads 28.5 ns and 10.8 ns
   (commit 9de9906).

xdrvp holding VAUX with the switch off
   The sink hung from the switch's gate, so with BAND low no current
   flowed through the drop, its node rose to within 0.2 V of VAUX and
   xdrvp held 3.53 V from source to drain (the same scratch run). The sink
   now hangs from the drop in both bands.

X pulled to -0.61 V as the switch opened
   The band-change bench at tt read X down to -0.61 V, against -0.38 V
   with the 0.45 um switch. The gate fell in about 1.3 ns, and the rated
   length's larger channel charge went into X, which had no low-impedance
   path. The pull-down now reaches the gate through 4 kohm, with 1 pF on
   the gate to hold it against X's swing, so the switch is let go over
   about 10 ns and the charge drains through the channel. X then reads
   -0.27 V at tt and -0.28 V at ff_cold. 6 kohm in place of 4 kohm left X
   still moving at the end of the band-change run's 40 ns window, and
   5 kohm read -0.28 V at ff_cold as well, so 4 kohm stays.

Band-change settling read from a steady state that still moved
   The settle measures took the mean of the last ten periods as the new
   steady state. A test waveform that recovers with 8 ns then read 16 ns
   of settling where the analytic answer is 20.5 ns, because the window's
   mean had not arrived either, and a shorter run would have read a slow
   tail as settled. The steady state must now agree with the ten periods
   before it within a fifth of each tolerance, or the measure fails as
   undecided.
