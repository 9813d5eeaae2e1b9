Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner with real loads. Every fault that could be
shown is listed below with its fix and the run that covers it. Severity is
blocker (the amplifier cannot work), major (a specification row fails) or
minor (a rating or margin is lost).

Cases found while the envelope model, the decoder through the stock flow
and the planted faults were built are numbered on from finding 19, each
shown by the run it names. Findings 25 to 32 come from a review of the
whole design as built, read as netlists, layout script, benches and
waveforms, each checked against a CI run or the run named. Findings 33
to 37 came up while the second band was added, and findings 38 to 44
come from a review of the second band as built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With no RF drive, a self-biased first inverter rests at its trip
       point, so the chain's gain decides GSW. If GSW rests high at VDD
       1.2 V, Lck, M2 and M1 carry about 175 mA.
     - blocker
     - The first inverter's feedback is pulled slightly off its trip
       point, so GSW rests low. The duty cost with the real drive is
       printed.
     - startup: ``idle_supply_current`` (under 1 mA) and
       ``idle_switch_gate`` (GSW under 100 mV) at every corner
   * - 2
     - A 2 mm cascode loads the drain with about 2 pF, so zero-voltage
       switching needs about 95 mW and the strap rating is exceeded.
     - major
     - The plan sized the pair from the drain capacitance that a 60 ohm
       Class E load allows (M1 about 0.5 mm, M2 about 0.6 mm). Built: M1
       0.8 mm and M2 1.8 mm into about 26 ohm at the drain, with 0.45 pF of
       linear shunt. With coils of Q 10 the planned pair reached about
       11 dBm, and AM-PM grows about as 1/W of M2 (11.4 deg at 0.6 mm,
       9.0 deg at 1.2 mm, tt, schematic), so M2 takes the 60 fingers that
       the simulation budget allows.
     - envelope: ``pout``, ``drain_eff``, ``drain_peak``, ``mid_peak``
   * - 3
     - A coil modelled as a series R of omega L over Q puts 4.9 ohm in the
       3 nH feed, and the best network reaches only 11.9 dBm at ss_hot.
     - blocker
     - Each coil is an inductor with half its 2.6 GHz loss in series (its
       DC resistance) and a parallel resistor that sets Q to exactly 10 at
       2.6 GHz. Coil loss is budgeted at 60% of Pout.
     - coil: ``coil_q_feed``, ``coil_q_series``; envelope: ``pout`` at
       ss_hot
   * - 4
     - A taper of 3 gives 63 ps edges at tt and 110 ps at ss_hot, raising
       switching loss from 6% to 14%.
     - major
     - The last driver stage is sized at ss_hot for edges under 55 ps, and
       the driver rail is budgeted at 30 mA.
     - envelope: ``gsw_rise_ps``, ``gsw_fall_ps``, ``gsw_duty_pct``,
       ``idrv_ma`` printed at every corner
   * - 5
     - Riso and Cbyp form a pole outside the loop, so a broken-loop
       crossover overstates the tracking bandwidth (30 MHz read where the
       gate tracks 17 to 19 MHz at ss_cold).
     - major
     - Tracking is measured closed loop from the VDD pin to the M2 gate,
       Riso is 75 ohm or less, and the bias holds its current at ss_cold.
     - loop: ``loop_bw`` and ``loop_pm`` at every corner
   * - 6
     - 20 kohm summing resistors swing the replica current from 2.5 to
       22.5 uA, so VREP moves about 75 mV over the envelope.
     - major
     - Summing resistors of 150 kohm or more and 20 pF or more on VREP.
     - loop: ``vrep_excursion`` (under 5 mV), ``gate_tracking_error``
   * - 7
     - A tester's 50 pF on the detector's hold node reads 26 to 45% of the
       final value within a 12 ns level.
     - blocker
     - The hold node stays off the tester. The RF benches hold the mux on
       DETREF and read DET minus DETREF at the detector, and the DC path of
       every channel is shown with RF off.
     - envelope: ``det_error``, ``det_monotonic``; testpath:
       ``testpath_dc_error``
   * - 8
     - Switching the mux from VG to VREP onto a pin at 2.15 V drives VREP
       to about 1.55 V, and raising TEN onto a pin at 0 V cuts M2 off for
       1.4 us.
     - major
     - 20 kohm or more in series with the VG and VREP channels, break
       before make, level shifter outputs low while VDRV is absent or TEN
       is low.
     - testpath: ``testpath_gate_disturbance``,
       ``testpath_gate_recovery``, with the pin precharged to 0 V and to
       VAUX; ``testpath_break_before_make`` at every channel change
   * - 9
     - At VAUX 3.63 V every thick-oxide gate that swings rail to rail holds
       3.63 V, above the 3.3 V stated for the rated lengths.
     - major
     - Such devices are drawn at the rated lengths (nmos 0.6 um, pmos
       0.5 um). The kit characterises its own thick-oxide I/O cells at
       3.6 V.
     - envelope: ``drain_peak``, ``mid_peak``, ``cascode_gate_drain_peak``
       at every corner; testpath prints ``hv_gate_peak_v``
   * - 10
     - The bench run times exceed the CI budget, and an extracted core
       with a device per finger multiplies the longest run.
     - major
     - A 2 ps maximum step, justified by halving it; mismatch at tt only;
       few wide fingers.
     - ``make step-halving`` (recorded in the step-halving note); CI wall
       time in the README
   * - 11
     - Narrow Metal1 strips are rated at 0.36 mA, and shared drain strips
       carry 0.6 to 0.8 mA each.
     - minor
     - Metal2 and Metal3 over every contacted strip, straps sized for
       150 mA peak.
     - drawn core: M1's strips carry Metal2 to Metal5 (about 2.6 mA each
       with 20 um fingers), the collecting buses are rated 230 mA; the
       drawn core's document gives every strap's rating
   * - 12
     - Every RF figure is taken in test mode (TEN high keeps the detector
       biased). In mission mode the detector is off but still coupled to
       RFOUT. If its follower gate fell to VSS, negative RFOUT peaks at
       high VDD would forward-bias a junction there and load RFOUT
       differently across the envelope, adding up to 2 degrees of AM-PM
       that no bench would see.
     - major
     - The modulated bench runs in mission mode (TEN low), so the function
       rows judge the product's own state. Disabling the detector only
       switches its current sources off. The follower gate keeps its
       resistive bias, so no junction is forward-biased. A scratch copy
       of the envelope bench with TEN low, at tt before the driver and
       replica changes, read every level's phase within 0.05 deg of
       test mode (AM-PM 7.04 against 7.09 deg).
     - modulated: ``function_tt`` and ``function`` with TEN low; envelope
       stays in test mode for the detector rows
   * - 13
     - VG is no RF ground. A 2 mm M2 against 10 pF of Cbyp let VG swing
       253 mV peak to peak within each carrier period at tt, VDD 0.68 V,
       and MID's peak at ff_cold rode on it.
     - major
     - M2's channel charge enters and leaves VG every period, so the ripple
       is that charge over Cbyp. M2 is now 1.8 mm (about 4.4 pF of gate)
       and Cbyp 81 pF behind 16.5 ohm of Riso, whose pole sits near
       110 MHz. The loop keeps its margin through a larger Miller zero
       resistor.
     - envelope: ``gate_ripple`` (under 100 mV, worst level) at every
       corner
   * - 14
     - The loop bench never reached its named VDD levels: with M1 on into
       2 ohm, 214 mA through the 0.5 ohm source put the 1.2 V level at
       1.093 V.
     - major
     - The drain draws about the RF path's average current through 20 ohm,
       each source is trimmed after a first operating point, and the
       bench prints the node's offset.
     - loop: ``loop_levels`` (within 10 mV) with ``loop_pm``, ``loop_bw``,
       ``vrep_excursion``, ``gate_tracking_error``
   * - 15
     - Tracking was slew limited: 0.79 mA of pull-up into about 14 pF gave
       48 to 58 V/us, against the 50 V/us of a full-scale 20 MHz envelope.
     - major
     - The first stage's output is coupled onto the pull-up's gate by a
       2 pF cmim, so the output stage is class AB while slewing at an
       unchanged rest current.
     - loop: ``loop_large_signal_tracking`` (at least -3 dB for a 0.4 V,
       20 MHz sine at the VDD node) at every corner, slew rates printed
   * - 16
     - The drive was 1.9 dBm available, not 0 dBm.
     - minor
     - Every RF bench drives a +-0.51 V trapezoid with 50 ps ramps from
       50 ohm.
     - every RF bench; envelope prints the GSW edges and duty at every
       corner
   * - 17
     - Power-up order was never shown, and the level shifter latches had no
       defined state in an operating point.
     - major
     - The level shifter has a weak permanent pull-up on YB, so Y resolves
       low whenever its input is not high, VDRV absent included. The
       start-up bench runs VAUX first and VDRV first.
     - startup: ``startup`` (worst order), ``startup_shifters_low_without_vdrv``;
       no operating point in any bench needs ngspice's transient fallback
   * - 18
     - CI cost 175 CPU minutes, which a 2-core machine cannot finish once
       the extracted core, model, flow and faults are added.
     - major
     - Envelope levels of 12 ns, held by ``envelope_settled`` once Cbyp
       settles the loop's kick; M2 in 60 single fingers, schematic and
       layout alike; the decoder stays transistors.
     - CI wall and CPU time in the README, from the clean-clone run
   * - 19
     - Extraction gives one instance per finger, so a core of 10 um fingers
       would add about 300 devices to every RF run.
     - major
     - M1 in 40 fingers of 20 um, M2 in 60 of 30 um, the gate control's
       devices in fingers of 10 to 50 um: 142 extracted MOS devices in the
       core.
     - CI time in the README; the drawn core's document lists the
       extracted device counts
   * - 20
     - The model takes its coefficients from block runs of the same
       circuit, so a circuit slip moves the model and the transistors
       together and model_agreement stays met. With the match capacitor at
       3.0 pF the agreement read 0.21 deg while the model's AM-PM was
       10.0 deg (model bench at tt, scratch copy).
     - major
     - A project row holds the model's own AM-PM to the specification's
       8 degrees at every corner, and a planted fault is aimed at it.
     - model: ``model_agreement`` at tt, ``model_ampm`` at every corner;
       the fault large_match_cap
   * - 21
     - VDD stops at 0.4 V, where the model gives about 0.28 of the output
       amplitude at 1.2 V. Every sample of an OFDM envelope below that
       floor is clipped up to it, and even a linear amplifier with that
       floor reads about -19 dB of EVM, against the stretch of -24 dB.
     - minor
     - None within the specification's VDD range. The drive level, the
       mapping and the baseband shaping were tried (EVM attempts record).
     - model: ``evm_stretch`` printed at every corner
   * - 22
     - The delayed decode is logically the same as the prompt one, so a
       synthesis tool can merge them, and the flow's repair steps treat
       delay cells as buffers. Either would lose break before make without
       any timing report showing it.
     - major
     - The delay cells are kit cells named in the RTL and marked
       dont_touch after synthesis (the flow script fails if one is
       missing), and the transistor benches simulate the flow's netlist,
       which CI checks against the committed cell.
     - logic: ``logic_bench`` (gap of at least 0.5 ns at the fast delay
       corner); testpath: ``testpath_break_before_make`` at every corner
       on the flow's netlist; signoff's rebuilt check
   * - 23
     - The kit's cell Verilog gives the delay cells no delay, so an RTL
       bench built on it sees every channel change at one instant and
       cannot judge break before make.
     - major
     - The logic benches run with specify paths and the delay cells'
       fastest corner from an SDF.
     - logic: ``logic_bench``
   * - 24
     - signoff simulates the drawn gate control as extracted, so a planted
       fault that changes only its schematic reaches no bench and is never
       caught.
     - minor
     - The Miller capacitor fault changes the drawn plate and the
       schematic together and remakes the layout; gate_control's own
       configuration passes DRC and LVS on the planted copy.
     - the fault half_miller_cap on ``loop_pm``
   * - 25
     - The cascode gate's bypass was no RF ground as drawn. Cbyp sat at
       the far end of the gate control core, about 63 ohm of wire from
       the VG port, and an envelope run at tt with both drawn cells
       extracted with wire resistance read 1613 mV of VG ripple, 1.89 V
       on MID and 11.58 dBm.
     - blocker
     - Cbyp moved into the switch pair's cell along M2's gate spine, with
       VG and VSS on wide top-metal straps, so the gate charge circulates
       inside one cell. Both drawn blocks are extracted with wire
       resistance in their own configurations.
     - switch_pair, with wire resistance: ``switch_bypass_impedance``
       (0.74 to 0.86 ohm) and the planted fault open_bypass_via;
       ``make rc-check``
       (envelope at tt and ff_cold, both cells RC-extracted, in the drawn
       core's document)
   * - 26
     - model_agreement compared the model with the transistors at 0.5 to
       1.1 V only, while more than a third of the AM-PM lies between 0.4
       and 0.5 V.
     - major
     - Closed-loop check levels that span the range, 0.45 and 1.15 V
       among them, referenced at the lowest, and the model's AM-PM over
       0.4 to 1.2 V against the transistors' over the same levels.
     - model: ``model_agreement``; the end-segment case in the model tests
   * - 27
     - VDRV was an ideal source and the macro had no decoupling on it. Fed
       through 1 nH and 0.2 ohm, the envelope bench at ss_hot read about
       0.5 V of ripple on VDRV and about 2.5 dB less output.
     - blocker
     - Decoupling on VDRV beside the driver's last two stages, and VDRV
       and VAUX fed through 1 nH and 0.2 ohm in every RF bench.
     - envelope: ``vdrv_ripple`` at every corner, GSW edges printed
   * - 28
     - The corners tie VDRV and VAUX, so the level shifter's weakest legal
       point (VDRV 1.08 V with VAUX 3.63 V, slow and cold) never ran. With
       VAUX alone at 3.63 V at ss_cold no level shifter flipped.
     - blocker
     - The test path and start-up benches also run with VAUX at the other
       end of its range from the corner's VDRV. The
       level shifter's pull-downs are 32 um, twice the 16 um from which a
       lone shifter flips at that point.
     - testpath: ``testpath_dc_error_split_slow`` and ``_fast``,
       ``testpath_break_before_make_split_slow`` and ``_fast``; startup:
       ``startup_shifters_low_split_slow`` and ``_fast``
   * - 29
     - The amplifier is not in Class E operation. At tt and VDD 1.2 V the
       drain is at 99% of its peak when GSW rises, and the same tuning
       misses 12 dBm with ss transistors and bcs passives.
     - major
     - Lck is 1.7 nH, resonating the drain's capacitance above the
       carrier, with 0.9 pF of linear shunt and C0 of 5.4 pF. The drain is
       at about 0.9 of its peak at turn-on, with more output power and
       efficiency than before. Closer to zero-voltage switching AM-PM, in
       the modulated bench first, leaves its limit, so the turn-on row
       stays pending with three recorded attempts.
     - envelope: ``drain_turn_on_ratio`` at tt and printed at every
       corner; pending: ``drain_turn_on_ratio``; the crossings record
   * - 30
     - The detector's coupling cmim worked against the follower's gate
       capacitance, so the passives' spread moved its gain (18.0% error
       with ss transistors and bcs passives).
     - major
     - Two units of the coupling cmim from each follower gate to VSS, so the
       coupled fraction is a ratio of cmim, and a nominal gain of 0.219.
       With ss transistors and bcs passives the error is still over 10%,
       because the output's harmonics move its peak against the
       fundamental there (design failures note, model and detector).
     - envelope: ``det_error`` at every corner; the crossings record,
       met at every crossing once the driver's duty held (finding 37)
   * - 31
     - The output network's capacitors were drawn as one 73 um and four
       91 um squares, while the kit's cmim generator stops at 30 um.
     - minor
     - Every network capacitor is now one cap_cmim of at most 30 um or an
       array of 30 um units (C0 four, VDD decoupling 37).
     - coil and envelope benches on the arrays
   * - 32
     - The production reading, VTEST through the mux onto the tester's
       50 pF with RF on, was never simulated.
     - minor
     - A tester bench reads VTEST at five VDD steps with RF on, DETREF
       first, then DET after the tester's relay has precharged the pin, and
       prints the pin's drift over the reading window.
     - tester: ``tester_reading`` at every corner
   * - 33
     - The second band. At 2.44 GHz the 2.6 GHz network switches the drain
       earlier (0.76 of its peak at turn-on against 0.85) and its AM-PM
       is 0.5 deg higher (scratch envelope runs at tt, Lck 1.5 nH).
     - major
     - BAND, through its own level shifter, switches 0.22 pF from DRAIN to
       VSS through twenty 10 um thick-oxide fingers, about the 13% more
       drain capacitance that the lower carrier asks for.
     - envelope_2g4: ``ampm_2g4``, ``amam_2g4``, ``pout_2g4``,
       ``drain_eff_2g4``, ``det_error_2g4`` at every corner;
       channels_2g4: the 2.412 and 2.484 GHz rows at tt
   * - 34
     - The band switch's drain node X floats when the switch is off. Held
       at VSS, it would swing below VSS by most of the drain's swing and
       forward its junction.
     - major
     - X is held at VDD, the drain's mean, through 29 kohm, so it swings
       between about 0.2 V and the drain's peak.
     - envelope at ff_cold: ``envelope_switch_junction`` and the switch
       peak rows
   * - 35
     - The band switch's gate driven to VAUX puts 3.81 V from gate to
       drain at VAUX 3.63 V, when the on switch's drain swings 0.18 V
       below VSS.
     - major
     - The driver's PMOS hangs from a diode-connected PMOS pinned by a
       290 kohm sink, so the gate sits about 0.8 V under VAUX, and the
       switch is twenty fingers wide to keep its resistance.
     - envelope_2g4 at ff_cold: ``envelope_2g4_switch_gate_drain`` and
       the other switch rows
   * - 36
     - BAND may change with RF on. After the switch opens, X takes about
       60 ns to return to within 20 mV of VDD, and meanwhile its junction
       sees down to -0.39 V at ff_cold (band-change runs with Lck 1.5 nH).
     - minor
     - The band-change bench toggles BAND both ways at VDD 0.8 V with the
       2.6 GHz carrier on. On that carrier the change moves the output by
       about 0.09 dB and 1.5 deg, and it settles within 2.3 ns at tt, so
       the settle row sees the gate's edge rather than X's recovery, which
       stays below the output's tolerances.
     - bandchange: ``band_settle`` at tt; DRAIN, MID and switch peaks
       at ff_cold
   * - 37
     - The driver's self-bias set its first inverter's input with an rppd
       against an rhigh, whose spreads differ. With bcs resistors at ss_hot
       GSW's duty fell from 52% to 42%, and output power to 11.8 dBm.
     - major
     - Both resistors are rppd, so their ratio holds over the resistor
       corners, and the pull is 15 kohm in place of 10 kohm, which at
       ss_cold pulled the duty down to 26% (13.09 dBm at that crossing in
       a scratch run).
     - the crossings record: output power and detector error at
       ss_hot_bcs at both bands

   * - 38
     - CI no longer fitted a small machine: 228 CPU minutes and 42 minutes
       of wall time on 8 cores (clean-clone CI of commit 336da09), with the
       test decoder's static transistors in every RF run and the band-change
       run at ff_cold alone for its last 11 minutes.
     - major
     - The RF benches simulate priclasse_analog with the decoder's outputs
       held through 1 kohm. The modulated sweep is 88 ns (was 220 ns), the
       band-change run 94 ns (was 244 ns) and the envelope levels 13 ns
       (was 14 ns). The project's longest runs lead its own rows.
     - the CI budget record, with the per-run table of both CI runs
   * - 39
     - The switch pair missed its on-resistance with wire resistance
       (3.161 ohm at ss_hot, limit 3), and the same extraction cost 0.42 dB
       of Pout.
     - major
     - Magic gives each unbroken row of contacts one node at its centre, so
       the contacts and via stacks are drawn in three segments, M2's strips
       carry Metal4 and Metal5 over the half next to their own bus, and the
       VSS and DRAIN buses are 20 um. The wiring adds 0.248 ohm (was
       0.418). The Pout loss is located in the strips and buses, about
       1 dB per ohm of series wiring, and stays open at 0.29 dB.
     - switch_pair: ``switch_on_resistance`` with wire resistance, and
       ``short_vg_spine`` caught; the attempts record of the Pout loss
   * - 40
     - During the band change X fell to -0.385 V at tt, below the -0.3 V
       of the envelope rows, and no row read X there.
     - minor
     - The switch is let go over about 10 ns through 4 kohm, so its channel
       charge drains through the channel, and the bias resistor is 10 kohm.
       X's lowest point is a row at ff_cold with the envelope rows' -0.3 V.
     - bandchange: ``band_change_switch_junction`` at ff_cold
   * - 41
     - The Class E attempts did not vary the switch's duty cycle or cancel
       the drain junctions' C(V).
     - major
     - Open, with the Class E work.
     - envelope: ``drain_turn_on_ratio`` (pending)
   * - 42
     - No row saw the band switch work: a switch stuck either way, wired to
       the wrong select or with an open gate passed every row.
     - major
     - X's mean is a row in each band (near VSS with BAND high, near VDD
       with BAND low) and after each toggle in the band-change bench, and
       X's own settling after each toggle is a row.
     - envelope: ``envelope_switch_off``; envelope_2g4:
       ``envelope_2g4_switch_on``; bandchange: ``band_change_switch_settle``,
       ``band_change_switch_on``, ``band_change_switch_off``
   * - 43
     - The VDRV decoupling was two MOS capacitors of 5 um channel, simulated
       as ideal 76 pF. With the kit's RF model the rail read 459 mV of
       ripple at tt.
     - major
     - 38 pF of MIM on VDRV, and a damping branch of 310 pF of 1 um MOS
       fingers behind 4.5 ohm of rppd, whose channel resistance is 25 times
       lower. The RF model adds a fixed 40 ohm of gate resistance to every
       instance and made each envelope run 40% slower for the same
       figures, so the plain model is used.
     - envelope: ``vdrv_ripple`` and ``envelope_settled``
   * - 44
     - The band switch's thick-oxide devices were drawn at 0.45 um, and its
       driver held VGS = VAUX for its whole life with no row on it.
     - major
     - Every thick-oxide device is at the rated length (0.6 um nmos, 0.5 um
       pmos). The switch fingers are 13.5 um for the same on-resistance, and
       the driver takes a select from the drop's rail through two PMOS
       stages. The driver's VGS, VDS and VGD are rows at ff_cold in both
       bands.
     - envelope and envelope_2g4: ``envelope_switch_driver_vgs``, ``_vds``,
       ``_vgd`` and their 2.4 GHz twins at ff_cold
   * - D1
     - The datasheet's loop rows said extracted core, and its sweep row was
       at 8 V/us; with wire resistance, 20 MHz tracking and the 20 V/us
       sweep fail at ss_hot.
     - minor
     - Documents name extraction, sweep and failures.
     - datasheet; README

Departures from the plan
------------------------

Each departure below was made while the first cut was designed. The run
named is the one that showed the need; doc/failures.rst, the design
failures note, gives the failures themselves.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Plan
     - Built
     - Reason
   * - Switch pair of about 0.5 mm (M1) and 0.6 mm (M2)
     - M1 0.8 mm in 40 fingers of 20 um, M2 1.8 mm as 60 single fingers
       of 30 um, 1.2 pF at RFOUT
     - With coils of Q 10 the planned pair gave about 11 dBm, and AM-PM
       falls as M2 grows; the kit's thick-oxide model adds a gate
       resistance per instance, so the schematic carries M2's fingers one
       by one, as extraction does (design failures note, RF path)
   * - Cbyp of about 10 pF
     - 81 pF as sixty 30 um cmim units, Riso 16.5 ohm, Miller zero
       resistor 7.8 kohm
     - The carrier ripple on VG is M2's channel charge over Cbyp (review
       finding 13); the loop kept its margin only with the larger zero
       resistor (design failures note, gate control)
   * - Class A output stage
     - Class AB while slewing, through a 2 pF cmim from the first stage
       onto the pull-up's gate
     - Review finding 15; the pull-up alone slewed VG at 20 to 32 V/us
       with the larger Cbyp at ss_hot
   * - Peak detector enabled by EN
     - Enabled by ENB, the level shifter's complementary output
     - An inverter inside the detector kept the whole amplifier's
       operating point from converging (design failures note, test path).
       The level shifters' latches were later found to leave operating
       points undecided too; EN was not tried again after that fix
   * - VG = VDD + VREP, VREP a replica threshold
     - VREP is the replica's VGS near threshold plus 0.09 V, the drop of
       the replica's own VGS-referenced bias current across an rppd of
       the reference resistor's type
     - The modulated bench at tt read 8.25 deg of AM-PM with the plain
       threshold. The extra overdrive flattens the phase (6.58 deg with
       0.15 V), but MID's peak rises with it (1.54 V at ff_cold with
       0.15 V); 0.09 V is the compromise, and ``mid_peak`` holds MID at
       every corner
   * - Replica of about 40 um at 64 uA
     - 240 um at 375 uA, the same current density
     - A tester pin on VREP held VG off for 2.02 us; now 1.28 us
       (testpath at tt)
   * - Level shifter with no static current
     - A weak permanent pull-up on YB draws 1.8 to 4.7 uA while a
       shifter's input is high, in test mode only
     - The latch then resolves low whenever its input is not high, so no
       mux channel stays on without VDRV and every operating point has one
       solution (review finding 17)
   * - 20 kohm rhigh in series with the VG and VREP channels
     - 20 to 25 kohm of rppd
     - rhigh reached 34 kohm at ss_cold, and the tester's 50 pF was still
       settling at the reading time
   * - Test decoder from the kit's standard cells, placed by hand
     - SystemVerilog through the stock flow, 14 cells (92 MOS) in place of
       20 (110 MOS), with the six delay cells named in the RTL
     - The flow's netlist is what the transistor benches simulate
       (review finding 22)
   * - Envelope model with a junction-like drain capacitance
     - A power law in VDD, the capacitance averaged over the drain's swing
     - The junction form fitted with a 2.7 mV potential (design failures
       note, envelope model)
