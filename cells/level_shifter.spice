* VDRV to VAUX level shifter

.subckt level_shifter A Y YB VDRV VAUX VSS

* input complement
xinvp AB A VDRV VDRV sg13_lv_pmos w=1u l=0.13u ng=1
xinvn AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* thick-oxide pull-downs, wide because VDRV leaves them about 0.3 V of overdrive at ss_cold
xpdyb YB A VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4
xpdy Y AB VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4

* cross-coupled latch
* The YB pull-up is the stronger one and Y has a keeper gated by YB, so the latch
* resolves with Y low when VAUX comes up while VDRV is absent.
xpuyb YB Y VAUX VAUX sg13_hv_pmos w=0.6u l=0.5u ng=1
xpuy Y YB VAUX VAUX sg13_hv_pmos w=0.4u l=1u ng=1
xkeep Y YB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
.ends level_shifter
