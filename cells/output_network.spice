* Class E load network
.subckt output_network DRAIN VDD RFOUT VSS

* Lck 1.7 nH and L0 2 nH
xcoil VDD DRAIN series RFOUT coil

* C0 5.4 pF, leaves L0 21 ohm of inductive reactance, which the load
* capacitance cancels at the drain
xc0_1 DRAIN series cap_cmim w=30u l=30u
xc0_2 DRAIN series cap_cmim w=30u l=30u
xc0_3 DRAIN series cap_cmim w=30u l=30u
xc0_4 DRAIN series cap_cmim w=30u l=30u

* 0.9 pF of linear shunt C, about half the drain's capacitance, dilutes the
* junctions' part for AM-PM
xcshunt DRAIN VSS cap_cmim w=24.5u l=24.5u

* 1.2 pF at the load, takes 50 ohm down to about 26 ohm at the drain with L0
* With Lck 1.2 nH, 1.63 pF gave 0.4 dB more Pout and 0.9 deg more AM-PM at tt.
xcmatch RFOUT VSS cap_cmim w=28.3u l=28.3u

* VDD decoupling, 50 pF in 30 um units
xcdec1 VDD VSS cap_cmim w=30u l=30u
xcdec2 VDD VSS cap_cmim w=30u l=30u
xcdec3 VDD VSS cap_cmim w=30u l=30u
xcdec4 VDD VSS cap_cmim w=30u l=30u
xcdec5 VDD VSS cap_cmim w=30u l=30u
xcdec6 VDD VSS cap_cmim w=30u l=30u
xcdec7 VDD VSS cap_cmim w=30u l=30u
xcdec8 VDD VSS cap_cmim w=30u l=30u
xcdec9 VDD VSS cap_cmim w=30u l=30u
xcdec10 VDD VSS cap_cmim w=30u l=30u
xcdec11 VDD VSS cap_cmim w=30u l=30u
xcdec12 VDD VSS cap_cmim w=30u l=30u
xcdec13 VDD VSS cap_cmim w=30u l=30u
xcdec14 VDD VSS cap_cmim w=30u l=30u
xcdec15 VDD VSS cap_cmim w=30u l=30u
xcdec16 VDD VSS cap_cmim w=30u l=30u
xcdec17 VDD VSS cap_cmim w=30u l=30u
xcdec18 VDD VSS cap_cmim w=30u l=30u
xcdec19 VDD VSS cap_cmim w=30u l=30u
xcdec20 VDD VSS cap_cmim w=30u l=30u
xcdec21 VDD VSS cap_cmim w=30u l=30u
xcdec22 VDD VSS cap_cmim w=30u l=30u
xcdec23 VDD VSS cap_cmim w=30u l=30u
xcdec24 VDD VSS cap_cmim w=30u l=30u
xcdec25 VDD VSS cap_cmim w=30u l=30u
xcdec26 VDD VSS cap_cmim w=30u l=30u
xcdec27 VDD VSS cap_cmim w=30u l=30u
xcdec28 VDD VSS cap_cmim w=30u l=30u
xcdec29 VDD VSS cap_cmim w=30u l=30u
xcdec30 VDD VSS cap_cmim w=30u l=30u
xcdec31 VDD VSS cap_cmim w=30u l=30u
xcdec32 VDD VSS cap_cmim w=30u l=30u
xcdec33 VDD VSS cap_cmim w=30u l=30u
xcdec34 VDD VSS cap_cmim w=30u l=30u
xcdec35 VDD VSS cap_cmim w=30u l=30u
xcdec36 VDD VSS cap_cmim w=30u l=30u
xcdec37 VDD VSS cap_cmim w=30u l=30u
.ends output_network
