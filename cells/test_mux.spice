* analog test mux onto VTEST

.subckt test_mux IN0 IN1 IN2 IN3 C0 C1 C2 C3 C0B C1B C2B C3B VTEST VAUX VSS

* detector channels, full transmission gates for 0 to 2.5 V under 2 kohm
xn0 VTEST C0 IN0 VSS sg13_hv_nmos w=10u l=0.6u ng=2
xp0 VTEST C0B IN0 VAUX sg13_hv_pmos w=10u l=0.5u ng=2
xn1 VTEST C1 IN1 VSS sg13_hv_nmos w=10u l=0.6u ng=2
xp1 VTEST C1B IN1 VAUX sg13_hv_pmos w=10u l=0.5u ng=2

* loop channels
* The series resistors sit at the loop nodes, so that a tester pin precharged
* anywhere draws at most VAUX over 20 kohm from VG or VREP. They are rppd, whose
* spread over the corners is 1.25 to 1, because rhigh's 1.7 to 1 (its TC is
* -2300 ppm/K) left 34 kohm at ss_cold and the tester's 50 pF still settling.
xr2 IN2 S2 VSS rppd w=1u l=88u b=0 ; 20.3 kohm at ff_cold, 24.8 kohm at ss_cold
xn2 VTEST C2 S2 VSS sg13_hv_nmos w=10u l=0.6u ng=2
xp2 VTEST C2B S2 VAUX sg13_hv_pmos w=10u l=0.5u ng=2
xr3 IN3 S3 VSS rppd w=1u l=88u b=0 ; same as xr2
xn3 VTEST C3 S3 VSS sg13_hv_nmos w=10u l=0.6u ng=2
xp3 VTEST C3B S3 VAUX sg13_hv_pmos w=10u l=0.5u ng=2
.ends test_mux
