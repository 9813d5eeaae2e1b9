# priclasse

priclasse is a 2.6 GHz cascode Class E power amplifier macro on IHP SG13G2
for the polar transmitter of a WLAN-class radio. The phase path drives the
switch with a constant-envelope carrier, and the envelope modulator moves the
drain supply VDD between 0.4 V and 1.2 V. A self-biased gate control holds
the cascode gate at VDD plus a replica threshold (VG = VDD + VREP), so the
cascode stays a resistance over the whole envelope and AM-PM stays within
8 degrees. This is the gate-bias tracking technique of *CMOS Cascode Class E
Power Amplifier Design with Linearity Compensation* (chapters 4 and 5).

```
              VDRV                                   VDD (0.4 to 1.2 V)
               |                                       |
 RFIN --[rf_driver]-- GSW --[switch_pair]-- DRAIN --[output_network]-- RFOUT
                              M1 lv, M2 hv                |   (50 ohm)
                                  | VG                    |
 VDD sense --------------[gate_control]-- VREP     [peak_detector]
                          replica, Miller amp,            | DET, DETREF
                          adder, Riso, Cbyp               |
 TEN, TSEL[1:0] --[test_decoder]--[level_shifter x5]--[test_mux]-- VTEST
                                                 (DET, DETREF, VG, VREP)
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| RFIN | input | 50 ohm | 2.6 GHz constant-envelope drive, 0 dBm available |
| RFOUT | output | 50 ohm | RF output |
| VDD | supply | 0.4 to 1.2 V | modulated drain supply, sensed by the gate control |
| VDRV | supply | 1.2 V +-10% | driver rail and test decoder |
| VAUX | supply | 3.3 V +-10% | gate control, detector, level shifters, test mux |
| VSS | ground | | substrate ground |
| TEN | input | VDRV CMOS | test enable, low in mission mode |
| TSEL[1:0] | input | VDRV CMOS | test channel: 00 DET, 01 DETREF, 10 VG, 11 VREP |
| VTEST | output | DC | test voltage, released when TEN is low |

## Running it

The project needs the `signoff` command, ngspice 45 and the ihp-sg13g2 kit
under `$PDK_ROOT`, which the machine provides, and Tcl with tcllib, which the
set-up installs. `signoff` is the project's sign-off: the last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list (signoff/pending).

Each of these commands does the whole set-up on a fresh machine. The first
runs the main job, the envelope bench at typical, which prints AM-PM, AM-AM,
Pout and drain efficiency. The second runs the tests.

```
make envelope
make test
```

`make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner,
`make signoff` runs every row at every corner, and `.ci/run` is the CI job.
`make step-halving` reruns the envelope bench at half the time step.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block, and the top level |
| benches | ngspice testbenches that signoff runs at every corner |
| meas | Tcl measurement code that the benches' post scripts call |
| tests | tcltest cases for the measurement code, inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design failures and run records |
