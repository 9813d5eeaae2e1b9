EVM stretch: recorded attempts
==============================

The stretch row asks for an EVM of -24 dB or better on the envelope model.
With the plain OFDM envelope the model bench read -18.7 dB at tt and -18.1
to -18.8 dB over the corners (commit ef3d2d7). VDD is held to 0.4 to 1.2 V,
and at 0.4 V the model gives 0.281 of its amplitude at 1.2 V (0.297 at
ss_cold). With the envelope's rms 5 dB below full scale, 23% of the samples
lie below that floor and are lifted to it, and 4% lie above full scale.

The figures below come from a scratch script that runs the bench's own OFDM
code (20 symbols, seed 1) and EVM deck on the .model line that the model
bench fitted at the corner named, at commit ef3d2d7. They are model
figures, each from a transient run of the model under the envelope.

Attempt 1: the drive level
   The envelope's rms was set 3 to 9 dB below the model's amplitude at
   1.2 V, mapped through the inverse AM-AM as before. Below 5 dB the top
   clips more, and above it more samples fall below the floor.

   ============ ===== ===== ===== ===== ===== ===== ===== =====
   Backoff (dB) 3     4     4.5   5     5.5   6     7     9
   ============ ===== ===== ===== ===== ===== ===== ===== =====
   tt (dB)      -16.7 -18.0 -18.5 -18.7 -18.6 -18.3 -17.0 -13.8
   ss_cold (dB)             -18.0 -18.1 -18.0
   ============ ===== ===== ===== ===== ===== ===== ===== =====

   Not adopted. The 5 dB already in use was the best to within 0.1 dB.

Attempt 2: the mapping
   A linear mapping, VDD in proportion to the wanted amplitude and 1.2 V at
   full scale, read at best -18.45 dB at tt (4.75 dB backoff). One through
   0.1 V at zero amplitude read -18.65 dB at 5 dB. Raising the floor above
   the model's own amplitude at 0.4 V, to 0.30, 0.33 and 0.36 of full
   scale, read -18.0, -16.8 and -15.8 dB. Taking the model's static AM-PM
   out of the phase path gained 0.09 dB (-18.76 dB). Not adopted. For a
   mapping without memory the best that each sample can get is its wanted
   amplitude clipped into the model's range at the model's own floor, and
   that is what the inverse AM-AM does. The AM-PM is not what limits EVM.

Attempt 3: envelope shaping at the baseband
   First we tried the usual minimum-envelope adjustment. At each local
   minimum below the floor, a pulse limited to the used band lifts the
   envelope to the floor in the sample's own direction. The shaped baseband
   alone, through an ideal channel, reads -18.6 dB, so through the model it
   read -16.9 dB at tt (5 dB backoff), worse than letting the floor clip.
   The correction lands on the data carriers, and a pulse narrow enough to
   lift only the one sample is the clipping itself.

   Then we confined the correction to carriers that the receiver does not
   read (tone reservation). Each symbol is clipped into the model's
   amplitude range, and only the part of the clipping error on the reserved
   carriers is kept, over 40 passes. The data and pilot carriers stay
   exactly as generated, so the remaining error is what is still clipped.
   With all 12 unused carriers (DC and 27 to 32 on either side) and no
   limit on the tones the model read -30.7 dB at tt (5 dB backoff). The
   guard carriers then carry close to the data carriers' power out to
   10 MHz, outside the 18 MHz flat part of the WLAN spectral mask. With
   only DC and carriers -28, -27, 27 and 28, which a 20 MHz HT transmission
   occupies, the figure follows the power allowed in the tones (27 and 28
   stand for both signs, and the limit holds in every symbol):

   ============== ================ ======= ======= ============
   Reserved tones Limit            Backoff tt (dB) ss_cold (dB)
   ============== ================ ======= ======= ============
   DC, 27, 28     rms data carrier 5.5 dB  -24.1   -23.1
   27, 28         3 dB above it    5.5 dB  -24.1   -23.2
   DC, 27, 28     2 dB above it    5.0 dB  -24.7   -23.9
   DC, 27, 28     2 dB above it    5.5 dB  -25.1   -24.0
   DC, 27, 28     2 dB above it    6.0 dB  -24.5   -23.3
   DC, 27, 28     3 dB above it    5.5 dB  -25.4   -24.4
   ============== ================ ======= ======= ============

   Not adopted. The bench's envelope is of WLAN form with 52 used
   carriers, and tones on DC and on carriers 27 and 28
   make it a different signal, whose figure rests on how much power those
   carriers are allowed to take. The bench keeps the plain 52-carrier
   envelope. The shaping code was on a scratch branch and is not in the
   project.

With the 0.4 V floor, no drive level or mapping of the plain WLAN envelope
reads better than about -18.8 dB at tt (-18.1 dB at ss_cold). About a
quarter of the samples lie below the floor, and lifting them is an error on
the data carriers, so for that signal the stretch is out of reach without a
lower floor. Shaping can move the error onto carriers that carry no data,
but only by leaving the 52-carrier form. The stretch row stays unmet, with
its figure printed. The bench reads the model once for each 20 MHz sample,
so a dip of the envelope between samples is not seen. An envelope path at a
higher sample rate would need a new reading.
