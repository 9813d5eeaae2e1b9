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
30 um fingers.

============ ===================================================
Bus          Rows it collects
============ ===================================================
VSS (bottom) sources of the lower M1 row
MID          drains of the lower M1 row, sources of the lower M2
DRAIN        drains of both M2 rows
MID          sources of the upper M2, drains of the upper M1
VSS (top)    sources of the upper M1 row
============ ===================================================

Every row has its gate plate on top. The generator's guard ring is left
open at the top (``gtc 0 full_metal 0``), because a closed ring traps the
Metal1 gate bar. Each contacted strip carries upper metals with vias along
its whole length and runs up or down into its bus. The M1 strips carry
Metal2 to Metal5 and the M2 strips Metal2 and Metal3. The two VSS buses and
the two MID buses are joined by TopMetal2 straps that cross the DRAIN bus.
GSW reaches the M1 rows from a spine on the left and VG reaches the M2
rows from one on the right. Every ring is tied to VSS by metal, the lower
M1 ring through 0.2 um stubs into its bus and the others through a via
stack beside the row up to the TopMetal2 VSS strap.

The conductors are sized for 150 mA peak of drain current at the current
densities of the SG13G2 Process Specification, section 2 (Metal1 1 mA/um,
Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um). TopMetal2 is taken at the TopMetal1 figure,
which is conservative for the thicker layer.

========== ================================================ ======== =========
Conductor  Drawn                                            Rating   Carries
========== ================================================ ======== =========
M1 strip   0.3 um of Metal1 to Metal5                       2.7 mA   2.6 mA
M2 strip   0.3 um of Metal1, 0.38 um of Metal2 and Metal3   1.8 mA   1.7 mA
Bus        10 um of Metal2 to TopMetal1                     230 mA   150 mA
VSS strap  10.1 um of TopMetal2                             150 mA   75 mA
MID strap  4 um of TopMetal2                                60 mA    imbalance
Gate strap 1.5 um of Metal1, one for each row               1.5 mA   gate AC
Gate spine 4 um of Metal1, Metal2 and Metal3                20 mA    gate AC
========== ================================================ ======== =========

The strip currents are averages at VDD 1.2 V (about 52 mA of drain current
over 20 M1 drain strips and 30 M2 drain strips). The upper M1 row returns
its half of the source current to the VSS port through the VSS strap. The
gates draw no DC current, only the charge of each carrier period, so the
gate straps stay on Metal1 and leave Metal2 free for the strips that cross
them.

Gate control core
-----------------

The transistors sit in one row with a channel of Metal4 tracks above it,
one track for each net. Resistors and capacitors sit in a second row above
the channel. Every terminal rises to its track straight from the device,
on Metal3 from the transistor row and on Metal5 from the row above, so the
two rows never collide. Ports are labelled on their tracks.

The matching is as follows:

- The replica is the right end of the transistor row, below Cbyp, which is
  the edge that faces the switch pair. It has M2's 30 um finger, L and
  orientation, and a dummy finger on each side.
- The input pair is drawn as four 40 um fingers in the order xin1, xin2,
  xin2, xin1, with a dummy finger tied to tail at each end of the group.
- The adder and feedback resistors are two series segments each, placed
  as xrsum1, xrsum2, xrfb1, xrfb2, xrfb2, xrfb1, xrsum2, xrsum1 between two
  dummy segments. The upper ends meet in nested Metal2 jumpers.
- Cbyp sits beside xriso, which drives VG.

The class-AB coupling (xcab, two units from o1 to pg) sits beside xcc, and
xrab, which biases pg from pb, is two segments beside the resistor group.

Magic's GDS has no EXTBlock on rppd and rhigh and no nSD on rhigh.
layout/resistor_layers.tcl, a plain Tcl step that ``make layout`` runs,
adds both to each resistor cell as the GatPoly box grown by 0.18 um. This
is the box that the kit's own PCells draw.

Finger plan
-----------

Every finger becomes one instance in the extracted netlist. The finger
counts follow the schematic, which keeps few wide fingers.

============== ====================== ========= ===========================
Device         Type                   Total     Drawn
============== ====================== ========= ===========================
xm1            sg13_lv_nmos L 0.13    800 um    40 x 20 um, two rows
xm2            sg13_hv_nmos L 0.45    1.8 mm    60 x 30 um, two rows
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
xcbyp*         cap_cmim               81 pF     60 units of 30 um, one 12 x 5
xcab*          cap_cmim                         2 units of 26 um, one 2 x 1
other cmim     cap_cmim                         one unit each
============== ====================== ========= ===========================

The kit's largest MIM unit is 30 um, so VREP decoupling and Cbyp are
arrays of units, and the schematic lists them the same way. Cbyp makes the
gate control core about 865 um wide and 240 um tall.

Results
-------

Each cell has its own configuration of kind analog with the four corners
of the specification. Its bench measures the block alone on the extracted
netlist. The commands are ``signoff run signoff/switch_pair.toml`` and
``signoff run signoff/gate_control.toml``. ``signoff extract CONFIG CELL``
writes the extracted netlist to build/extracted.

================= ========= ===== ===== ========= ====== =========
Cell              DRC       LVS   MOS   Resistors MIM    Wiring
================= ========= ===== ===== ========= ====== =========
switch_pair       0 errors  match 100   0         0      1736 fF
gate_control_core 0 errors  match 42    17        86     1513 fF
================= ========= ===== ===== ========= ====== =========

The switch pair's largest couplings are 935 fF between MID and VSS, from
the M1 strips side by side on four metals, and 457 fF between DRAIN and
MID from the M2 strips. The gate control's largest is 345 fF between VG
and VSS, which adds to Cbyp.

================= ========== ========= ========= =========
Bench row         tt         ss_hot    ss_cold   ff_cold
================= ========== ========= ========= =========
on-resistance     2.02 ohm   2.74 ohm  2.02 ohm  1.59 ohm
VG DC error       0.24 mV    0.31 mV   0.16 mV   0.19 mV
================= ========== ========= ========= =========

The on-resistance is taken with GSW on the driver rail and VG at 1.9 V, and
the VG error at VDD 1.2 V.

Envelope with wire resistance
-----------------------------

.. rc-check: begin, generated by scripts/rc_check.tcl (make rc-check)

No run yet.

.. rc-check: end

Planted faults
--------------

tests/faults/short_vg_spine.patch stops the VG spine at the centre line of
the upper M2 row, so that row's gate strap ends short of it and its 30
fingers have no gate connection. The switch pair's configuration plants it
in a copy, remakes the layout and expects the on-resistance row to fail.
It does, with 4.44 ohm at ss_hot and three of the four corners over the
limit.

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
