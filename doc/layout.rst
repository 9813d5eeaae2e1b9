Drawn core
==========

The switch pair and the gate control core are drawn by one Magic script,
layout/core.tcl, from the kit's device generators. ``make layout`` runs it
in batch and writes the .mag files to build/layout and the GDS to
build/gds. Every size is a variable at the top of the script, so a new
finger plan is a change of a few numbers.

.. image:: core.png
   :alt: gate_control_core on the left, switch_pair on the right

The picture is a generated file. ``make core-png`` (not part of CI) redraws
the core and renders both GDS files with layout/core_png.py. KLayout has no
Tcl interface, so this one script is Python and runs under $PYTHON_EXE with
the klayout module.

Switch pair
-----------

The pair is four rows of vertical fingers, stacked as M1, M2, M2, M1 from
the bottom, with a bus between every two rows. M1 has 20 um fingers and M2
30 um fingers. Cbyp, the cascode gate's RF bypass, is drawn in the same
cell, on the right of M2's gate spine, so that the charge that M2's gates
take and give back every carrier period runs between the gates and Cbyp
through wide metal inside one cell. The cell is 425 um wide and 196 um
tall, and Cbyp takes 381 um of the width.

============ ========= ===================================================
Bus          Height    Rows it collects
============ ========= ===================================================
VSS (bottom) 20 um     sources of the lower M1 row
MID          10 um     drains of the lower M1 row, sources of the lower M2
DRAIN        20 um     drains of both M2 rows
MID          10 um     sources of the upper M2, drains of the upper M1
VSS (top)    20 um     sources of the upper M1 row
============ ========= ===================================================

Every row has its gate plate on top. The generator's guard ring is left
open at the top (``gtc 0 full_metal 0``), because a closed ring traps the
Metal1 gate bar. Each contacted strip carries Metal2 to Metal5 and runs up
or down into its bus. Between a row and its bus only one net's strips run,
so there every metal of a strip widens to 0.6 um (M1) or 1.2 um (M2). On
M2's strips, Metal4 and Metal5 cover only the half of the finger next to
the strip's own bus, where the strip's current is largest, and are 0.8 um
wide there. A drain strip and its neighbouring source strip then never
carry Metal4 and Metal5 side by side. With both on both strips over the
whole finger, 0.55 um wide, the DRAIN to MID capacitance went from 0.48 pF
to 1.34 pF, and the envelope bench at tt (capacitance only) read a MID
peak of 1.48 V against 1.26 V at b56d077. It is 0.49 pF as drawn now.

The source and drain contacts of every strip, and the via stacks above
them, are drawn in three segments with 2.2 um gaps. Magic's resistance
extraction gives each unbroken row of contact cuts or vias one node at its
centre, and a diffusion contact row reads about 0.75 ohm whatever its
length. With one row along the finger, the whole current of a finger
entered its strip at the middle, through that 0.75 ohm, half a finger away
from the bus. The middle segment is the generator's own contact at its
smallest coverage (``diffcov 20``), with its vias left out (``viasrc 0
viadrn 0``). The script draws the outer contacts, Via1 over all three and
Metal1 along the whole strip. The gaps are wider than the 2.1 um over
which Magic merges cuts that it reads back from GDS, because signoff
extracts the GDS and not the .mag. The gaps cost an M1 strip 12 of its 58
contact cuts and an M2 strip 13 of 88, at 17 ohm a cut, which the real
contact resistance hardly notices (about 0.1 ohm more a strip, with some
40 to 60 strips in parallel in each device).

The two VSS buses and the two MID buses are joined by TopMetal2 straps
that cross the DRAIN bus. GSW reaches the M1 rows from a spine on the left
and VG reaches the M2 rows from one on the right. Every ring is tied to
VSS by metal, the lower M1 ring through 0.2 um stubs into its bus and the
others through a via stack beside the row up to the TopMetal2 VSS strap.

Cbyp is one array of 12 by 5 cmim units of 30 um. Its top plates and the
VG spine share one TopMetal1 sheet, and the spine reaches the sheet through
a TopVia1 array along its whole length. The bottom plates share one Metal5
sheet, which runs the full height of the cell and joins both VSS buses,
whose Metal2 to Metal5 continue under the TopMetal1 sheet into it. The
Metal5 sheet is then a second path between the two VSS buses beside the
TopMetal2 strap.

The conductors are sized for 150 mA peak of drain current at the current
densities of the SG13G2 Process Specification, section 2 (Metal1 1 mA/um,
Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um). TopMetal2 is taken at the
TopMetal1 figure, which is conservative for the thicker layer. The sheet
resistances are those of Magic's extraction rules for the kit (Metal1
110 mohm, Metal2 to Metal5 88 mohm, TopMetal1 18 mohm, TopMetal2 11 mohm
per square, typical).

=========== ================================================== ======== ========= =============
Conductor   Drawn                                              Rating   Carries   Resistance
=========== ================================================== ======== ========= =============
M1 strip    0.3 um of Metal1 to Metal5, 0.6 um beside the row  2.7 mA   2.6 mA    1.2 ohm
M2 strip    0.38 um of Metal2 and Metal3, 0.8 um of Metal4     4.7 mA   1.7 mA    2.4 ohm
            and Metal5 over the half at the bus, 1.2 um beside
            the row
Bus         10 or 20 um of Metal2 to TopMetal1                 230 mA   150 mA    0.03 ohm
VSS strap   20 um of TopMetal2, 196 um long                    300 mA   75 mA     0.11 ohm
MID strap   4 um of TopMetal2, 108 um long                     60 mA    imbalance 0.30 ohm
Gate strap  1.5 um of Metal1, one for each row                 1.5 mA   gate AC   2 ohm
GSW spine   4 um of Metal1 to Metal3, 133 um long              20 mA    gate AC   1.0 ohm
VG spine    6 um of Metal1 to Metal5, 55 um long               54 mA    gate AC   0.17 ohm
VG sheet    TopMetal1 over Cbyp, 388 by 159 um                 2.4 A    gate AC   0.04 ohm
VSS sheet   Metal5 under Cbyp, 381 by 196 um                   390 mA   gate AC   0.17 ohm
=========== ================================================== ======== ========= =============

The resistances are hand figures from the sheet resistance, end to end
along each conductor's longer side, for the 10 um bus where there are two
heights. Vias are left out of them. The ratings of the strips are those of
the metals at the bus end. The M2 strip's end-to-end figure is higher than
with Metal4 and Metal5 along the whole finger, but a strip's current
builds up towards its bus, so the thick half carries most of it. The strip
currents are averages at VDD 1.2 V (about 52 mA of drain current over 20 M1
drain strips and 30 M2 drain strips), and drain and source strips of M2
now carry the same metals. The upper M1 row returns its half of the source
current to the VSS port through the VSS strap and the Metal5 sheet. The
gates draw no DC current, only the charge of each carrier period, so the
gate straps stay on Metal1 and leave Metal2 free for the strips that cross
them.

The MID, DRAIN and VSS ports are labelled over the whole length of their
buses, and VG on the lower end of its spine, next to the lower M2 row's
gate strap. Extraction with wire resistance treats a port as one point, so
a short label at the bus end added the bus's own spreading resistance,
which the level above will not see once it connects by a strap over the
bus.

Gate control core
-----------------

The transistors sit in one row with a channel of Metal4 tracks above it,
one track for each net. Resistors and capacitors sit in a second row above
the channel. Every terminal rises to its track straight from the device,
on Metal3 from the transistor row and on Metal5 from the row above, so the
two rows never collide. Ports are labelled on their tracks, except VG.

VG leaves the cell at a pad right above xriso. Both heads of xriso (20 um
wide) are strapped over their whole width with via arrays: the upper one
up into the VG pad, which carries the port label, and the lower one down
to the out track on 20 um of Metal5. The out track is 2 um of Metal4, and
a TopMetal1 strap 12 um wide over the channel carries the output current
the 300 um from the output stage to xriso beside it. The strap stays 2.3 um
under the capacitors' TopMetal1 tabs (TM1.b asks for 1.64 um).

This wiring adds to Riso's 16.5 ohm and so moves the loop's output pole.
From the extracted netlist with wire resistance, with the network of each
net solved for its resistance between device terminals:

=========================================== ============ =========
Path                                        Before       Now
=========================================== ============ =========
xriso to the VG port                        about 63 ohm 1.0 ohm
out track, from the output stage to xriso   about 15 ohm 4.3 ohm
=========================================== ============ =========

The out figure is the branch from xriso's terminal to the point where the
output stage's current meets the feedback divider's tap, taken from the
three resistances between xriso, the divider and the output transistors.
Before is the cell as drawn at b56d077 with Cbyp in it (the VG figure from
the review of the whole specification as built, finding 25) and with the
out track at 2 um (at 0.4 um, as at b56d077, it was larger again). The
resistance from the output transistors to the track (about 11 ohm) is
inside the loop, because the divider senses the track.

The replica's 375 uA runs through xrdrop (240 ohm), so wiring in series
with it moves VREP and with it VG. With 0.3 um risers, single-cut via
stacks and 0.4 um tracks, the rd side added about 107 ohm and the VREP side
about 75 ohm, and the gate_dc bench with wire resistance read VG 42 mV above
its capacitance-only value (2.054 V against 2.012 V at tt). The envelope
bench then read a higher MID peak and a lower AM-PM (table below). Both
heads of xrdrop are now strapped over their 4 um width down to 2 um rd and
VREP tracks, and the VSS and VAUX tracks, which carry the cell's 1.5 mA
over its width, are 6 um wide. VG is then 5 mV above its
capacitance-only value (2.017 V).

The matching is as follows:

- The replica is the right end of the transistor row, below xriso, the
  edge that faces the switch pair. It has M2's 30 um finger, L and
  orientation, and a dummy finger on each side.
- The input pair is drawn as four 40 um fingers in the order xin1, xin2,
  xin2, xin1, with a dummy finger tied to tail at each end of the group.
- The adder and feedback resistors are two series segments each, placed
  as xrsum1, xrsum2, xrfb1, xrfb2, xrfb2, xrfb1, xrsum2, xrsum1 between two
  dummy segments. The upper ends meet in nested Metal2 jumpers.

The class-AB coupling (xcab, two units from o1 to pg) sits beside xcc, and
xrab, which biases pg from pb, is two segments beside the resistor group.

Magic's GDS has no EXTBlock on rppd and rhigh and no nSD on rhigh.
layout/resistor_layers.tcl, a plain Tcl step that ``make layout`` runs,
adds both to each resistor cell as the GatPoly box grown by 0.18 um. This
is the box that the kit's own PCells draw.

Finger plan
-----------

Every finger becomes one instance in the extracted netlist. The finger
counts follow the schematic, which keeps few wide fingers. Shorter fingers
do not lower the switch's on-resistance in the kit's models. M1 as 80
fingers of 10 um reads 2.045 ohm at tt with capacitance only, against
2.017 ohm as drawn, and more than its wiring gains back
(doc/attempts/rc_envelope_pout.rst, attempt 2).

============== ====================== ========= ===========================
Device         Type                   Total     Drawn
============== ====================== ========= ===========================
xm1            sg13_lv_nmos L 0.13    800 um    40 x 20 um, two rows
xm2            sg13_hv_nmos L 0.45    1.8 mm    60 x 30 um, two rows
xcbyp*         cap_cmim               81 pF     60 units of 30 um, one 12 x 5, in the switch pair
xref1, xref2   sg13_hv_nmos L 0.6     10 um     1 x 10 um each
xrefp1, xrefp2 sg13_hv_pmos L 0.5     10 um     1 x 10 um each
xtail          sg13_hv_pmos L 0.5     60 um     2 x 30 um
xrepp          sg13_hv_pmos L 0.5     150 um    3 x 50 um
xoutp          sg13_hv_pmos L 0.5     300 um    6 x 50 um
xin1, xin2     sg13_hv_pmos L 0.5     80 um     2 x 40 um each, 2 dummies
xld1, xld2     sg13_hv_nmos L 0.6     20 um     2 x 10 um each
xout           sg13_hv_nmos L 0.6     200 um    4 x 50 um
xrep           sg13_hv_nmos L 0.45    240 um    8 x 30 um, a dummy each side
xsu1           sg13_hv_pmos L 40      0.5 um    1 finger
xsu2           sg13_hv_nmos L 0.6     2 um      1 finger
xsu3           sg13_hv_nmos L 10      1 um      1 finger
xrsum*, xrfb*  rhigh w 1              212 um    2 x 106 um each, 2 dummies
xrab           rhigh w 1              212 um    2 x 106 um
xrref          rppd w 1               118 um    2 x 59 um
xrz            rppd w 1               30 um     one segment
xriso          rppd w 20              1 um      one segment
xrdrop         rppd w 4               3.42 um   one segment
xcrep*         cap_cmim               24.7 pF   18 units of 30 um, two 3 x 3
xcab*          cap_cmim                         2 units of 26 um, one 2 x 1
other cmim     cap_cmim                         one unit each
============== ====================== ========= ===========================

The kit's largest MIM unit is 30 um, so VREP decoupling and Cbyp are
arrays of units, and the schematic lists them the same way. The gate
control core is 484 um wide and 202 um tall.

Results
-------

Each cell has its own configuration of kind analog with the four corners
of the specification, and both are extracted with wire resistance
(``parasitics = "rc"`` on the cell), so the rows below are judged with it.
The commands are ``signoff run signoff/switch_pair.toml`` and ``signoff run
signoff/gate_control.toml``. ``signoff extract CONFIG CELL`` writes the
extracted netlist to build/extracted. The RF benches of
signoff/priclasse.toml still take both cells with capacitance only, because
one 12 ns envelope level with wire resistance takes about 3 minutes against
about 30 s. ``make rc-check`` compares the two (next section).

================= ========= ===== ===== ========= ====== ============ =========
Cell              DRC       LVS   MOS   Resistors MIM    Wiring       Wire R
================= ========= ===== ===== ========= ====== ============ =========
switch_pair       0 errors  match 100   0         60     2197 fF      2028
gate_control_core 0 errors  match 42    17        26     1314 fF      661
================= ========= ===== ===== ========= ====== ============ =========

Wire R is the count of wiring resistors in the netlist with wire
resistance. The switch pair's largest couplings are 944 fF between MID and
VSS, from the M1 strips side by side on four metals, 484 fF between VG and
VSS, which adds to Cbyp, and 494 fF between DRAIN and MID from the M2
strips.

Figures of ``signoff run`` on both configurations, with wire resistance
(RC) and, from a copy of each configuration without it, with capacitance
only (C), on the tree of commit 6128445:

====================== ======= ========= ========= ========= =========
Bench row              Netlist tt        ss_hot    ss_cold   ff_cold
====================== ======= ========= ========= ========= =========
on-resistance          C       2.017 ohm 2.742 ohm 2.022 ohm 1.594 ohm
on-resistance          RC      2.265 ohm 2.991 ohm 2.269 ohm 1.842 ohm
bypass at 2.6 GHz      C       0.714 ohm 0.653 ohm 0.653 ohm 0.786 ohm
bypass at 2.6 GHz      RC      0.781 ohm 0.727 ohm 0.727 ohm 0.847 ohm
VG DC error            RC      0.84 mV   0.87 mV   0.75 mV   0.83 mV
====================== ======= ========= ========= ========= =========

The on-resistance is taken with GSW on the driver rail and VG at 1.9 V, and
the VG error at VDD 1.2 V (0.24 mV at tt with capacitance only). The bypass
row (at most 2 ohm) comes from benches/switch_bypass.sp. M2 is on as in the
switch's on phase, with VG at 1.9 V through 1 Mohm, and one ampere of AC
into the VG port reads the impedance from M2's gate spine to the VSS port,
with Cbyp and M2's gates in parallel.

The on-resistance row (at most 3 ohm) is met at every corner with wire
resistance, with 0.009 ohm to spare at ss_hot. The wiring adds 0.248 ohm
at every corner. It added 0.54 ohm on the cell as drawn at b56d077 and
0.42 ohm on that of commit 5e44b5d, where the row read 3.161 ohm at ss_hot.
Of those 0.42 ohm, 0.15 ohm sat in the resistor (about 0.9 ohm) through
which each strip's one contact row reached its metal in the extracted
netlist, and most of the rest in the half finger that the current then
ran from the finger's middle to the bus. The contacts in segments took the
wiring to 0.29 ohm, the tapered and widened Metal4 and Metal5 to 0.27 ohm,
and the 20 um VSS and DRAIN buses with the wider leads to 0.25 ohm. These
steps are scratch extractions, each figured by a linear solution of the
extracted network with every finger replaced by its on-resistance at tt.
On the committed cell that solution reads 0.246 ohm of wiring, where the
bench reads 0.248 ohm.

The loop bench at tt, run once with both cells extracted with wire
resistance, before the xrdrop and track change above (``signoff sim`` on the copy that ``make rc-check`` writes),
reads 61.1 deg of phase margin, 28.0 MHz of tracking bandwidth, -1.55 dB of
large-signal tracking at 20 MHz and 4.36 mV of DC error, against 59.7 deg,
37.3 MHz, -0.21 dB and 0.34 mV with capacitance only. All four meet their
rows (50 deg, 20 MHz, -3 dB, 20 mV) at tt. At ss_hot, with wire
resistance, the large-signal row fails -3 dB, and the continuous sweep on
the whole macro fails 8 deg of AM-PM (design review, finding D1, from the
review's runs). The project's benches have not run the other corners with
wire resistance.

The loss of an ideal Class E stage is about 1.365 Ron/R of the output
power, with R the network's drain load of about 26 ohm, which would put
0.42 ohm of wiring at 0.1 dB. This stage turns on with its drain near its
peak, and at VDD 1.2 V and tt each ohm in the switch's path costs it about
1 dB of Pout (doc/attempts/rc_envelope_pout.rst).

Envelope with wire resistance
-----------------------------

``make rc-check`` (scripts/rc_check.tcl, outside CI) writes a copy of
signoff/priclasse.toml into build/rc with ``parasitics = "rc"`` on both
drawn cells and runs the envelope bench at tt and ff_cold with that copy
and with the original, four runs at once. The copies stay out of signoff/,
because CI runs every configuration there. The table below is written by
the script. Its tolerances on the difference are 10 mV of VG ripple, 20 mV
of MID peak, 0.1 dB of Pout and 0.3 deg of AM-PM.

The first run of this comparison, on the core before the xrdrop, VSS and
VAUX change of the gate control (commit a97f06d), read VG 42 mV high with
wire resistance, which moved MID's peak by 47 mV and AM-PM by 0.66 deg.
Since that change VG ripple, MID peak and AM-PM stay within their
tolerances. Pout was 0.42 dB lower with wire resistance on the switch pair
as drawn up to commit 5e44b5d.

One-level runs of the envelope bench at VDD 1.2 V and tt, with parts of
the switch pair's wiring shorted in turn (doc/attempts/rc_envelope_pout.rst),
put 0.37 of 0.43 dB in the strips and buses of DRAIN, MID and VSS, in
proportion to the on-resistance that each adds, and 0.06 dB in M2's gate
wiring. The loss is that of plain series resistance in the switch's path,
about 1 dB per ohm. The table below, on the switch pair of commit 6128445
and the final driver decoupling, reads 0.29 dB at both corners, over the
0.1 dB tolerance, and the difference stands in signoff/pending. The
script's runs were started on commit 64ab8df, whose band switch select
was changed afterwards (commit 9de9906, BAND low holds the switch off at
ss_hot); the band switch is a schematic in both halves of each pair and
off at tt and ff_cold in both versions. The runs finished with every row,
but signoff sim exits non-zero on any missed row (the turn-on ratio
misses at every corner), so the script reported them as failed and the
table was written by ``tclsh scripts/rc_check.tcl --reuse 1`` from the
same runs.

.. rc-check: begin, generated by scripts/rc_check.tcl (make rc-check)

The envelope bench at tt and ff_cold, run by ``make rc-check`` on
2026-12-24 (commit 64ab8df, no mismatch samples), with both
drawn cells extracted with capacitance only (C) and with wire
resistance (RC). The other blocks are schematics.

================ ==== ===== ===== ============= ========= ========== ============= =========
Figure           Unit tt C  tt RC tt diff       ff_cold C ff_cold RC ff_cold diff  Tolerance
================ ==== ===== ===== ============= ========= ========== ============= =========
VG ripple        mV   57.83 58.99 +1.16         70.49     70.99      +0.505        10
MID peak         V    1.26  1.27  +0.0102       1.302     1.316      +0.0149       0.02
Pout             dBm  14.14 13.85 -0.295 (over) 14.42     14.13      -0.288 (over) 0.1
AM-PM            deg  4.905 4.992 +0.0866       5.527     5.652      +0.126        0.3
drain efficiency %    36.59 35.11 -1.48         36.91     35.43      -1.48         none
================ ==== ===== ===== ============= ========= ========== ============= =========

.. rc-check: end

Planted faults
--------------

tests/faults/short_vg_spine.patch stops the upper M2 row's gate strap at
the row's last strip, short of the VG spine, so that row's 30 fingers have
no gate connection. (The spine now reaches the TopMetal1 sheet over its
whole length, so cutting the spine itself no longer parts a row from VG.)
The switch pair's configuration plants it in a copy, remakes the layout and
expects the on-resistance row to fail. In ``signoff run
signoff/switch_pair.toml`` on commit 6128445 the planted copy reads 3.78,
4.95, 3.67 and 3.05 ohm at tt, ss_hot, ss_cold and ff_cold, over the limit
at every corner. At ff_cold it is over by only 0.05 ohm, because the fast
corner's clean figure is 1.84 ohm and the other M2 row still conducts.

tests/faults/open_bypass_via.patch leaves out the TopVia1 array that joins
the VG spine to the TopMetal1 sheet of the Cbyp top plates, so Cbyp hangs
off the cell unconnected. The switch pair's configuration plants it and
expects the bypass impedance row (at most 2 ohm) to fail. The same run
reads 14.75, 15.37, 15.21 and 14.16 ohm at the four corners, the gates' own
capacitance alone.

tests/faults/half_miller_cap.patch draws the gate control's Miller
capacitor xcc at 19.8 um a side instead of 28 um, which is half its area
(0.59 pF for 1.18 pF), and changes the schematic to match. The drawn cell
still passes DRC and LVS with it (``signoff run signoff/gate_control.toml``
on the planted copy), so the slip is one of design, not of drawing.
signoff/priclasse.toml plants it, remakes the layout and expects the loop's
phase margin row (at least 50 deg) to fail on the extracted core. Single
loop runs at each corner (``signoff sim signoff/priclasse.toml loop
--samples 0``, on commit 35ba6ee) read these worst-level margins.

======== ======== ========
Corner   Clean    Planted
======== ======== ========
tt       59.8 deg 46.2 deg
ss_hot   61.8 deg 47.0 deg
ss_cold  61.8 deg 50.3 deg
ff_cold  57.5 deg 44.7 deg
======== ======== ========

At tt the crossover hardly moves (28.2 MHz clean, 28.4 MHz planted), while
the loop phase there falls from -120 deg to -134 deg.
