Envelope model
==============

The envelope model, model/envelope.va, takes the drain supply VDD and gives
the output amplitude at RFOUT (volts) and the output phase against the drive
(degrees). It is written for OpenVAF in continuous time and reads as the
circuit does: the gate loop moves VG, VG and VDD set the switch pair's
on-resistance and drain capacitance, and the Class E load network turns
them into amplitude and phase. ``make model`` builds
build/osdi/envelope.osdi, which signoff/priclasse.toml loads for every
simulation. The model bench (``signoff sim signoff/priclasse.toml model``)
fits its coefficients at each corner from short block runs of that corner
and then runs the fitted model in ngspice.

Equations
---------

The cascode gate follows VDD + VREP through the loop's tracking pole, with
the class-AB pull-up's slew limit. The VG node is a unit capacitance, on
which::

    dVG/dt = r tanh((VDD + VREP - VG) / (r tau))

where r is the up rate while VG is below its target and the down rate
otherwise. For small errors this is a first-order pole of time constant tau,
and for large ones VG moves at r.

The switch pair is M1 in series with M2, and M2's overdrive falls as MID
rises with the drain current::

    Ron = rm1 + rm2 / (VG - vt2 - kmid VDD)

The drain's large-signal capacitance over its swing falls with VDD, because
less of a wider swing lies below VG - VT, where the cascode conducts and
MID's capacitance joins the drain's::

    Cd = cd1 / VDD^mj

The switch is taken as a source ke VDD behind kr Ron at the carrier. The
drain node carries kc Cd plus the 0.9 pF shunt capacitor, Lck (1.7 nH) to the
decoupled VDD, and the series branch of L0, C0 and the load (50 ohm with the
1.2 pF match capacitor). The coils are modelled as in the schematic, each
an inductor with half its loss in series and a parallel resistance for Q 10::

    Vdrain = ke VDD / (1 + kr Ron Ydrain)
    Vout = Vdrain Zload / (ZL0 + ZC0 + Zload)

The amplitude is abs(Vout), and the phase is arg(Vout) + ph0. The network
values are the schematic's nominal ones. The model covers the 2.6 GHz band
with BAND low. Its RF decks hold the band switch off, and its capacitance
goes into kc. The MIM spread of a corner, and
everything else that the network equations leave out, goes into ke, kr, kc
and ph0, which the fit takes at that corner.

Parameters
----------

Every parameter is set on the .model line, for example
``.model envmodel envelope vrep=0.812 tau=4.23n ...``, and the device is an
N instance (``nenv vdd amplitude phase envmodel``). The bench writes the
line it fitted to envelope_model.spice in its run folder.

============ ========== ===================================================
Parameter    Unit       Source at each corner
============ ========== ===================================================
vrep         V          VG - VDD at the loop's operating points, VDD 0.4, 0.8 and 1.2 V
tau          s          1 / (2 pi f3dB) of VG against VDD, closed loop, VDD 0.8 V
rate_up      V/s        steepest VG rise for a VDD step from 0.4 to 1.2 V
rate_down    V/s        steepest VG fall for the step back
rm1, rm2     ohm, ohm V on-resistance of the switch pair, M1 on, 20 ohm to a VDD-level source
vt2, kmid    V, V/V     the same fit, at VG = VDD + VREP and 0.2 V either side
cd1, mj      F, 1       drain capacitance at 2.6 GHz with M1 off, from 0 V to the drain peak of the RF run, averaged over the swing
ke, kr, kc   1          amplitude and phase of the RF path at the fit levels
ph0          deg        the same fit
============ ========== ===================================================

The rates are set so that the model's own steepest slope for the same step
equals the transistors'. A slope at or above the pole's own step / tau
shows no limit, and the rate is then set ten times above it.

Fit bench
---------

The bench is one command bench, model/fit.tcl, over the cells rf_driver,
switch_pair, output_network and gate_control_core (the core is extracted).
Its decks start with the corner's header and the cells that signoff hands
it, run ngspice on one thread in the run folder, and any failed simulation
or measure stops the bench with a non-zero exit. The runs are:

1. The gate loop, closed, with the switch pair held on as in the loop
   bench: three operating points, an AC run at VDD 0.8 V, and 250 ns of
   VDD step.
2. The RF path (driver, switch pair, output network, driven as in the
   envelope bench) at VDD 0.4, 0.6, 0.8, 1.0 and 1.2 V. VG comes from a
   bench source at VDD + VREP through 16.5 ohm, the value of Riso, with
   the switch pair's own Cbyp. Each level is 8 ns, read over its last 5 carrier periods.
3. The switch pair alone, 15 operating points for Ron and 45 AC points for
   the drain capacitance.
4. The RF path with the gate loop closed at VDD 0.4, 0.45, 0.7, 0.9, 1.15
   and 1.2 V, 10 ns each. The fit does not use 0.45, 0.7, 0.9 and 1.15 V.
   The ends of the range are run again here because the fit's own RF runs
   take VG from a bench source, and the comparison needs the loop closed.
5. The fitted model at every level of both RF runs, at 0.4 to 1.2 V in
   0.1 V steps, and on a 10 mV grid for the inverse AM-AM, each an
   operating point. Then the OFDM envelope (see below).

ampm_error_deg is the largest of three comparisons of the model with the
closed-loop runs, which the bench also prints on their own:

====================== =========================================================
Figure                 Comparison
====================== =========================================================
ampm_heldout_deg       phase at the four held-out levels, each curve referenced at 0.45 V
ampm_curve_error_deg   phase at all six closed-loop levels, each curve referenced at 0.4 V
ampm_range_error_deg   the model's AM-PM against the transistors' over the six levels
====================== =========================================================

The range comparison alone is not enough. A model whose phase at 0.4 V is
2 deg high, toward the middle of the curve, changes its AM-PM by less than
that, while the phase referenced at 0.4 V shows the full 2 deg (the model
tests hold this case). check_ampm_deg is the transistors' AM-PM over the six
closed-loop levels, and model_ampm_deg is the model's own AM-PM over 0.4 to
1.2 V in 0.1 V steps. The run folder keeps model_levels.txt, with VDD,
the transistor amplitude and phase, and the model amplitude and phase at
every level of both RF runs.

EVM
---

model/ofdm.tcl generates 20 OFDM symbols of WLAN form with seed 1: a
20 MHz sample rate, a 64-point IFFT, 52 used subcarriers (48 of 64-QAM data
and 4 BPSK pilots at -21, -7, 7 and 21) and a 16-sample cyclic prefix. The
envelope is scaled so that its rms lies 5 dB below the model's amplitude at
VDD 1.2 V and is mapped to VDD through the model's inverse AM-AM, clamped to
0.4 V and 1.2 V. The VDD samples drive the model as a PWL source through
0.5 ohm. The receiver takes the model's amplitude and phase at each sample
instant, recombines them with the ideal phase of the OFDM signal, removes
the cyclic prefix and runs a 64-point FFT. One complex gain is fitted over
the 48 data subcarriers of all symbols, and evm_db is the rms error vector
against the ideal symbols over the same carriers. The received data symbols
go to evm_symbols.txt (columns I and Q) in the run folder.

EVM is held by the VDD floor, not by the model's AM-PM. At 0.4 V the model
gives about 0.28 of its amplitude at 1.2 V, and every envelope sample below
that is clipped up to it. A lower floor, or a VDD range that reaches
further down, would be needed for the specification's stretch of -24 dB.
The drive level, the mapping and shaping at the baseband were tried, and
none reached it with the 52-carrier envelope (EVM stretch attempts record).

Results
-------

From the model bench of the clean-clone CI run of commit 53e61d4
(2026-12-24), on the model fitted with the core extracted and the other
blocks schematic, with Lck 1.7 nH and the band switch off. The time is the
wall time of the whole bench at one thread in that run.

======== ============== ======== ===== ===== ============== ====== ========
Corner   ampm_error_deg held-out curve range model_ampm_deg evm_db time (s)
======== ============== ======== ===== ===== ============== ====== ========
tt       0.63           0.41     0.63  0.13  4.81           -18.7  129
ss_hot   0.94           0.62     0.94  0.09  4.54           -18.9  123
ss_cold  0.81           0.55     0.81  0.09  4.06           -18.1  121
ff_cold  0.39           0.27     0.39  0.16  5.24           -18.4  151
======== ============== ======== ===== ===== ============== ====== ========

At every corner the worst is the curve comparison. The transistors' AM-PM
over the six closed-loop levels (check_ampm_deg) is 5.01 deg at tt, 4.68 at
ss_hot, 4.22 at ss_cold and 5.50 at ff_cold.

Planted fault
-------------

tests/faults/large_match_cap.patch draws the match capacitor at RFOUT as
two 30 um cmim units, about 2.7 pF in place of 1.2 pF. The fit follows the
circuit, so ampm_error_deg stays small (1.21 deg at tt), but the model's
AM-PM rises from 7.04 deg to 10.6 deg at tt, over the specification's
8 deg, and the project row model_ampm fails (``signoff sim`` of the model
bench at tt on commit 3c90f93, with and without the patch, before the
driver's self-bias resistor changed to rppd).
