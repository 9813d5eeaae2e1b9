* cascode Class E switch
.subckt switch_pair GSW VG MID DRAIN VSS

* 800 um in 8 um fingers, about 0.8 ohm at GSW 1.2 V
xm1 MID GSW VSS VSS sg13_lv_nmos w=800u l=0.13u ng=100

* 2 mm in 10 um fingers, about 1.2 ohm at VG 1.9 V, sets most of the drain capacitance
* The kit's hv model adds its fixed gate resistance once per instance whatever ng is, which
* slows one wide instance to a 60 ps gate response. We split M2 with m so the gate settles in 10 ps.
xm2 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=100
.ends switch_pair
