* test peak detector on RFOUT, with a matched reference follower that sees no RF
*
* DET - DETREF is the output peak amplitude times the detector gain that the
* datasheet states. ENB (active low, VAUX logic, the level shifter's YB output)
* switches the sink currents and their mirror reference only. ENB comes
* from the level shifter rather than a local inverter: an inverter behind the latch
* kept the whole amplifier's operating point from converging. The gate bias divider stays
* connected in both modes, so that with TEN low the coupled follower gate still
* sits at about 1.3 V: it swings about 0.7 to 1.9 V at the largest output and no
* junction on RFOUT's path turns on, so the load that the detector puts on
* RFOUT does not change between test and mission mode.

.subckt peak_detector RFOUT ENB DET DETREF VAUX VSS

* gate bias, always connected: 1.7 uA from VAUX
xrbt VAUX bias VSS rhigh w=0.5u l=100u b=3 ; about 1.2 Mohm
xrbb bias VSS VSS rhigh w=0.5u l=65u b=3 ; about 0.78 Mohm, bias 0.39 of VAUX
xcbias bias VSS cap_cmim w=26u l=26u ; 1 pF holds the tap against the gates' RF current

* RF follower
xcc RFOUT g cap_cmim w=7.5u l=7.5u ; 0.084 pF (0.093 at the high cap corner), under the 0.1 pF limit, 730 ohm at 2.6 GHz
xcs1 g VSS cap_cmim w=7.5u l=7.5u ; two units of xcc to VSS: the divider is a ratio of like cmim, and the follower's gate is about a tenth of the node
xcs2 g VSS cap_cmim w=7.5u l=7.5u ; same as xcs1
xrg bias g VSS rhigh w=1u l=21u ; about 30 kohm, pole near 20 MHz, far below the carrier and fast against the 5 ns settling
xfol VAUX g DET VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; wide so that DET is within 3% of final 5 ns after the drive starts
xchold DET VSS cap_cmim w=26u l=26u ; 1 pF hold, the low end of the plan's range for speed, 17 mV droop a period

* reference follower, the same devices with no RF
xccr VSS gr cap_cmim w=7.5u l=7.5u ; same as xcc, tied to VSS
xcsr1 gr VSS cap_cmim w=7.5u l=7.5u ; same as xcs1
xcsr2 gr VSS cap_cmim w=7.5u l=7.5u ; same as xcs1
xrgr bias gr VSS rhigh w=1u l=21u ; same as xrg
xfolr VAUX gr DETREF VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; same as xfol
xcholdr DETREF VSS cap_cmim w=26u l=26u ; same as xchold

* sink currents, switched by ENB
xsw ref ENB VAUX VAUX sg13_hv_pmos w=2u l=0.5u ng=1 ; on when enabled, rated length
xrref ref mg VSS rhigh w=1u l=34u ; about 50 kohm, 44 uA reference
xmref mg mg VSS VSS sg13_hv_nmos w=6u l=2u ng=1 ; long, so that the sinks hold their current with 0.5 V across them
xoff mg ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ; holds the mirror off when disabled
xsink DET mg VSS VSS sg13_hv_nmos w=6u l=2u ng=1 ; 44 uA, hold time constant near 1 ns
xsinkr DETREF mg VSS VSS sg13_hv_nmos w=18u l=2u ng=3 ; three units: the DC follower then has the VGS that the RF follower has at its peaks, which cancels most of the offset
.ends peak_detector
