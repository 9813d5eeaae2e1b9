Pout with the switch pair's wire resistance: recorded attempts
==============================================================

``make rc-check`` found the envelope bench's Pout 0.42 dB lower with the
drawn cells extracted with wire resistance than with capacitance only, and
0.41 dB lower with the switch pair alone so extracted. The tolerance is
0.1 dB, because the RF benches of signoff/priclasse.toml simulate the
capacitance-only netlists. This record locates the loss and holds three
attempts at repairing it.

Every figure below comes from one scratch run each: the envelope bench cut
to its VDD 1.2 V level (one 14 ns level, otherwise as benches/envelope.sp)
with its own post script for Pout and drain efficiency (DE), run by
``signoff sim`` at tt without mismatch samples through a scratch copy of
signoff/priclasse.toml under build/. Only the switch pair's netlist changes
between runs. The gate control core is extracted with capacitance only,
and the other blocks are schematics. A capacitance-only run took 32 to 49 s
of wall time and one with the switch pair's wire resistance 104 to 168 s
(341 s in attempt 2), with other simulations sharing the machine.

Where the loss sits
-------------------

The circuits are those of commit 5e44b5d. The switch pair's netlist with
wire resistance is the one that ``signoff extract signoff/switch_pair.toml
switch_pair`` writes. For each "shorted" row, every node of the named nets
in that netlist was merged into the net's port node, which drops their
resistors and keeps every device and capacitor. The merged netlist was then
given to the scratch configuration as the cell's ``extracted`` netlist.

============================================= ========== ====== ============
Switch pair netlist                           Pout (dBm) DE (%) Recovered
============================================= ========== ====== ============
capacitance only                              14.147     36.89
wire resistance                               13.714     34.83  (-0.434 dB)
same, given as ``extracted``                  13.714     34.83  0
same, every net shorted                       14.147     36.89  0.434 dB
same, GSW shorted (M1's gates)                13.726     34.79  0.012 dB
same, VG shorted (M2's gates and Cbyp)        13.770     35.22  0.056 dB
same, DRAIN, MID and VSS shorted              14.080     36.54  0.366 dB
same, DRAIN shorted                           13.787     35.34  0.073 dB
same, MID shorted                             13.866     35.49  0.153 dB
same, VSS shorted                             13.850     35.34  0.137 dB
same, MOS bodies tied to the VSS port         13.722     34.91  0.009 dB
capacitance only, 0.418 ohm in M1's sources   13.742     35.63  (-0.406 dB)
============================================= ========== ====== ============

The first four rows check the method. The netlist given as ``extracted``
reads the same as ``parasitics = "rc"``, and with every net shorted it
reads the same as the capacitance-only extraction to 0.1 mdB.

The loss is in the strips and buses of the switch path (0.366 of
0.434 dB), and the three nets share it about as they share the wiring's
0.418 ohm of on-resistance. The wiring adds 0.095 ohm on DRAIN, 0.19 ohm
on MID and 0.13 ohm on VSS, each taken alone, in a linear solution of the
extracted network with each finger replaced by its on-resistance at tt.
That is 0.8 to 1.0 dB per ohm. The last row is the capacitance-only
netlist with one lumped resistor between the VSS port and M1's sources.
It loses 0.406 dB, so the loss is that of plain series resistance in the
switch's path, without any distributed or RF effect of the wiring. M2's
gate wiring adds 0.056 dB, M1's 0.012 dB, and the substrate network under
the fingers 0.009 dB.

The layout notes had put the loss of 0.42 ohm at 0.1 dB, from the ideal
Class E figure of 1.365 Ron/R of the output power, which is 0.23 dB per
ohm at R of 26 ohm. That figure holds for zero-voltage switching. This
stage turns on with the drain at 0.93 of its peak (row
drain_turn_on_ratio), and its switch path costs about four times as much.

To bring the difference within 0.1 dB, the wiring of the switch path would
have to stay under about 0.05 ohm, with the gates' 0.07 dB on top.

Attempt 1: contacts in segments, tapered strips, wider leads, taller buses
--------------------------------------------------------------------------

Magic's resistance extraction gives each unbroken row of contact cuts or
vias one node at its centre. A 20 or 30 um diffusion contact row reads
about 0.75 ohm whatever its length. A finger's whole current therefore
entered its strip at the middle of the finger, through that 0.75 ohm, and
half the finger's length from its bus. The layout of commit 6128445
draws the contacts and the via stacks of every strip in three segments,
gives Metal4 and Metal5 on M2's strips only to the half of the finger next
to the strip's own bus (0.8 um wide there), widens every strip to 0.6 um
(M1) or 1.2 um (M2) between its row and its bus, and makes the VSS and DRAIN
buses 20 um tall (doc/layout.rst, Switch pair).

Its on-resistance with wire resistance reads 2.265 ohm at tt against
2.017 ohm with capacitance only (``signoff run`` of signoff/switch_pair.toml
and of a copy without ``parasitics``, commit 6128445), so the wiring adds
0.248 ohm where it added 0.418 ohm.

=================== ========== ====== ==========
Netlist             Pout (dBm) DE (%) Difference
=================== ========== ====== ==========
capacitance only    14.143     36.84
wire resistance     13.850     35.44  -0.293 dB
=================== ========== ====== ==========

The loss falls by a third and the wiring by two fifths. MID's peak with capacitance
only, from the same one-level deck at ff_cold, reads 1.297 V against
1.293 V on the layout of commit 5e44b5d.

Attempt 2: more and shorter M1 fingers
--------------------------------------

M1 as 80 fingers of 10 um in place of 40 of 20 um, in two rows of 40, with
the schematic's xm1 at ng=80 (scratch copies of layout/core.tcl and
cells/switch_pair.spice of commit 6128445). The layout passes DRC and LVS.

The wiring falls to 0.236 ohm, but the channel's own resistance rises in
the kit's model (2.045 ohm at tt with capacitance only, against 2.017 ohm),
and the on-resistance with wire resistance reads 3.027 ohm at ss_hot,
over its limit. M2 as 90 fingers of 20 um as well read 3.005 ohm there.

=================== ========== ====== ==========
Netlist             Pout (dBm) DE (%) Difference
=================== ========== ====== ==========
capacitance only    14.095     36.86
wire resistance     13.817     35.50  -0.278 dB
=================== ========== ====== ==========

Pout with wire resistance is 0.03 dB lower than in attempt 1. The 40 more
instances cost 41.2 s of ngspice analysis time in the capacitance-only run
against 39.3 s for attempt 1's netlist, both runs at the same time.

Attempt 3: M1's gate feed
-------------------------

The GSW spine carries Metal4 and Metal5 as well as Metal1 to Metal3, and
each M1 row's gate strap carries Metal2 and Metal3 from the spine to the
row (scratch copy of layout/core.tcl of commit 6128445, DRC and LVS
clean). The resistance from the GSW port to all of M1's gates together
falls from 1.23 to 0.97 ohm. A feed to M2's gates from the bottom end of
the fingers as well was not drawn, because the generator's bottom gate bar
is 0.16 um of Metal1 at 0.21 um from the guard ring and takes no Via1.

=================== ========== ====== ==========
Netlist             Pout (dBm) DE (%) Difference
=================== ========== ====== ==========
capacitance only    14.142     36.84
wire resistance     13.852     35.43  -0.291 dB
=================== ========== ====== ==========

That is 0.002 dB better than attempt 1. The change is not committed.

Outcome
-------

The best layout is that of attempt 1, committed, at 0.29 dB under its
capacitance-only Pout at tt (one-level deck). About 0.22 dB of it is the
0.248 ohm that the extracted wiring adds to the switch's path, and the rest
is mostly M2's gate wiring. More fingers raise the channel's resistance
faster than they lower the wiring's, and the gates hold at most 0.07 dB.
The row rc_envelope_pout stays in signoff/pending. ``make rc-check`` was not
rerun, so its table in doc/layout.rst is still that of commit 67e3193.
