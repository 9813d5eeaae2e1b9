* Class E load network
.subckt output_network DRAIN VDD RFOUT VSS

* Lck 3 nH and L0 2 nH
xcoil VDD DRAIN series RFOUT coil

* C0 8 pF, leaves L0 25 ohm of inductive reactance, which the load capacitance
* cancels at the drain
xc0 DRAIN series cap_cmim w=73u l=73u

* 0.45 pF of linear shunt C, takes the place of the drain capacitance that the
* smaller M2 no longer brings and dilutes its nonlinear part for AM-PM
xcshunt DRAIN VSS cap_cmim w=17.3u l=17.3u

* 1.2 pF at the load, takes 50 ohm down to about 26 ohm at the drain with L0
* Each 0.2 pF more gave under 0.15 dB of Pout and 0.7 deg more AM-PM at ss_hot.
xcmatch RFOUT VSS cap_cmim w=28.3u l=28.3u

* VDD decoupling, 50 pF
xcdec1 VDD VSS cap_cmim w=91u l=91u
xcdec2 VDD VSS cap_cmim w=91u l=91u
xcdec3 VDD VSS cap_cmim w=91u l=91u
xcdec4 VDD VSS cap_cmim w=91u l=91u
.ends output_network
