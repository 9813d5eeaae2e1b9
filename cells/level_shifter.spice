* VDRV to VAUX level shifter

.subckt level_shifter A Y YB VDRV VAUX VSS

* input complement
xinvp AB A VDRV VDRV sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nmos for even edges
xinvn AB A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives only xpdy's gate, scaled with it

* thick-oxide pull-downs
* VDRV 1.08 V leaves them about 0.3 V of overdrive at ss and -20 C, while VAUX
* 3.63 V drives the latch PMOS hard. There a lone shifter flips from 16 um up
* and stays put at 12 um (scratch runs).
xpdyb YB A VSS VSS sg13_hv_nmos w=32u l=0.6u ng=4 ; twice the 16 um that flips at that point
xpdy Y AB VSS VSS sg13_hv_nmos w=32u l=0.6u ng=4 ; same as xpdyb

* cross-coupled latch
xpuyb YB Y VAUX VAUX sg13_hv_pmos w=1.2u l=0.5u ng=1 ; wide, so that the old channel's PMOS turns off before the new channel conducts
xpuy Y YB VAUX VAUX sg13_hv_pmos w=0.3u l=3u ng=1 ; weak, so that YB wins on a VAUX ramp
xkeep Y YB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* preferred state
* YB has a permanent weak pull-up, so it can stay low only while A holds it
* there. With VDRV absent both pull-downs are off, YB rises and the keeper takes
* Y low, whatever state the latch powered up in, and the operating point has one
* solution. The cost is this device's current while A is high.
xleak YB VSS VAUX VAUX sg13_hv_pmos w=0.3u l=10u ng=1 ; 1.8 to 4.7 uA, short to keep its channel off YB's load

* Y load
* Y is held heavier than YB, so that on a fast VAUX ramp YB rises first and the
* latch starts low. Unloaded, as the detector enable's Y is, Y otherwise followed
* a 100 ns ramp part of the way, and the input edge kicked it above VAUX.
xcy Y VSS cap_cmim w=3.2u l=3.2u ; 15 fF
.ends level_shifter
