Drawn core
==========

The switch pair and the gate control core are drawn by one Magic script,
layout/core.tcl, from the kit's device generators. ``make layout`` runs it
in batch and writes the .mag files to build/layout and the GDS to
build/gds. Every size is a variable at the top of the script, so a new
finger plan is a change of a few numbers.

Switch pair
-----------

The pair is four rows of vertical 20 um fingers, stacked as M1, M2, M2, M1
from the bottom, with a bus between every two rows:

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
Metal1 gate bar. Each contacted strip carries Metal2 and Metal3, with Via2
along its whole length, and runs up or down into its bus. A bus is a
10 um plate of Metal2 to TopMetal1 with stacked vias over its whole area,
so TopMetal1 alone carries 150 mA. The two VSS buses and the two MID buses
are joined by TopMetal2 straps that cross the DRAIN bus. GSW reaches the M1
rows from a Metal1 to Metal3 spine on the left and VG reaches the M2 rows
from one on the right. Every ring is tied to VSS by metal, the lower M1
ring through 0.2 um stubs into its bus and the others through a via stack
beside the row up to the TopMetal2 VSS strap.

With 20 um fingers, each M1 strip carries about 2.6 mA on average at VDD
1.2 V (about 52 mA of drain current over 20 strips). Metal1, Metal2 and
Metal3 of 0.3 um are rated at 1.5 mA. Setting ``strip_metals(0.13)`` to
Metal2 through Metal5 raises the rating to 2.7 mA and passes DRC and LVS,
but it adds 370 fF between MID and VSS. The M2 strips (30 drain strips of
0.38 um) are within their 1.8 mA rating.

Gate control core
-----------------

The transistors sit in one row with a channel of Metal4 tracks above it,
one track for each net. Resistors and capacitors sit in a second row above
the channel. Every terminal rises to its track straight from the device,
on Metal3 from the transistor row and on Metal5 from the row above, so the
two rows never collide. Ports are labelled on their tracks.

The matching is as follows:

- The replica is the right end of the transistor row, below Cbyp, which is
  the edge that faces the switch pair. It has M2's 20 um finger, L and
  orientation, and a dummy finger on each side.
- The input pair is drawn as four halves in the order xin1, xin2, xin2,
  xin1.
- The adder and feedback resistors are two series segments each, placed
  as xrsum1, xrsum2, xrfb1, xrfb2, xrfb2, xrfb1, xrsum2, xrsum1 between two
  dummy segments. The upper ends meet in nested Metal2 jumpers.
- Cbyp sits beside xriso, which drives VG.

Magic's GDS has no EXTBlock on rppd and rhigh and no nSD on rhigh.
layout/resistor_layers.tcl, a plain Tcl step that ``make layout`` runs,
adds both to each resistor cell as the GatPoly box grown by 0.18 um. This
is the box that the kit's own PCells draw.

Finger plan
-----------

Every finger becomes one instance in the extracted netlist. Devices that
match share one finger width.

============== ====================== ========= ===========================
Device         Type                   Total     Drawn
============== ====================== ========= ===========================
xm1            sg13_lv_nmos L 0.13    800 um    40 x 20 um, two rows
xm2            sg13_hv_nmos L 0.45    1.2 mm    60 x 20 um, two rows
xref1, xref2   sg13_hv_nmos L 0.6     10 um     1 x 10 um each
xrefp1, xrefp2 sg13_hv_pmos L 0.5     10 um     1 x 10 um each
xtail          sg13_hv_pmos L 0.5     60 um     6 x 10 um
xrepp          sg13_hv_pmos L 0.5     150 um    15 x 10 um
xoutp          sg13_hv_pmos L 0.5     300 um    30 x 10 um
xin1, xin2     sg13_hv_pmos L 0.5     80 um     2 halves of 2 x 20 um each
xld1, xld2     sg13_hv_nmos L 0.6     20 um     1 x 20 um each
xout           sg13_hv_nmos L 0.6     200 um    10 x 20 um
xrep           sg13_hv_nmos L 0.45    240 um    12 x 20 um, a dummy each side
xsu1           sg13_hv_pmos L 40      0.5 um    1 finger
xsu2           sg13_hv_nmos L 0.6     2 um      1 finger
xsu3           sg13_hv_nmos L 10      1 um      1 finger
xrsum*, xrfb*  rhigh w 1              212 um    2 x 106 um each, 2 dummies
xrref          rppd w 1               118 um    2 x 59 um
xrdrop, xrz,   rppd                             one segment each
xriso
xcrep*         cap_cmim               24.7 pF   18 units of 30 um, two 3 x 3
xcbyp*         cap_cmim               10.3 pF   8 units of 29 um, one 4 x 2
other cmim     cap_cmim                         one unit each
============== ====================== ========= ===========================

The PMOS mirror finger is 10 um because the reference devices are 10 um
wide. The kit's largest MIM unit is 30 um, so VREP decoupling and Cbyp are
arrays of units, and the schematic lists them the same way.

Results
-------

Each cell has its own configuration of kind analog with the four corners
of the specification. Its bench measures the block alone on the extracted
netlist.

================= ========= ===== ========= =============== ================
Cell              DRC       LVS   Devices   Wiring          Bench row
================= ========= ===== ========= =============== ================
switch_pair       0 errors  match 100       1134 fF         on-resistance
gate_control_core 0 errors  match 139       1075 fF         VG DC error
================= ========= ===== ========= =============== ================

The commands are ``signoff run signoff/switch_pair.toml`` and ``signoff
run signoff/gate_control.toml``. ``signoff extract CONFIG CELL`` writes
the extracted netlist to build/extracted.

The switch pair's largest coupling is 305 fF between DRAIN and MID, which
comes from the M2 strips side by side, and 554 fF between MID and VSS from
the M1 strips. The on-resistance at GSW on the driver rail and VG 1.9 V is
2.58 ohm at tt and 3.58 ohm at ss_hot against the budget of 2 ohm, with
the provisional 1.2 mm M2. The gate control's VG error at VDD 1.2 V is
under 1 mV at every corner.

The top level still simulates the schematic of both cells, because
signoff/priclasse.toml has no ``layout`` key for them yet.
