priclasse test path: each channel into a precharged tester pin, RF off
*
* Each run: the tester holds VTEST at the precharge level (0 V or VAUX, precharge 0 or 1 in the log) with
* TEN low; at 2 us it releases the pin and raises TEN with TSEL on the channel
* under test; at 12 us TSEL moves to the next channel (VG to VREP among them,
* with the pin still holding VG); at 15 us TEN falls. Runs at VDD 0.4 and 1.2 V,
* and at 1.2 V alone when the rails are split.
* Figures: the worst channel's DC error at 12 us, the settling time to 0.5 %,
* the largest VG excursion from its value before the first toggle, the
* time VG takes after each toggle to stay within 20 mV of that value, and
* the gap between the old channel turning off and the new one on at 12 us.

.include $ROOT/cells/priclasse.spice

.param level=1.2
.param prek=0
.param s0a=0 s1a=0 s0b=0 s1b=0

* split rails: VAUX at the other end of its range from VDRV (a row's at = vaux)
.csparam split_rails={abs(vaux - 2.75*vdd) > 0.1 ? 1 : 0}

* supplies, RF off
vsupply supply 0 dc {level}
rsupply supply vdd 0.5
vdrv vdrvsrc 0 dc {vdd}
vaux vauxsrc 0 dc {vaux}

* bond wires
lbdrv vdrvsrc vdrvb 1n
rbdrv vdrvb vdrv 0.2
lbaux vauxsrc vauxb 1n
rbaux vauxb vaux 0.2
vrf rfsrc 0 dc -0.51
rrf rfsrc rfin 50
rload rfout 0 50

* tester logic from 1 kohm, 1 ns edges
vten tensrc 0 pwl(0 0 2u 0 2.001u {vdd} 15u {vdd} 15.001u 0)
rten tensrc ten 1k
vtsel0 tsel0src 0 pwl(0 {s0a*vdd} 12u {s0a*vdd} 12.001u {s0b*vdd})
rtsel0 tsel0src tsel0 1k
vtsel1 tsel1src 0 pwl(0 {s1a*vdd} 12u {s1a*vdd} 12.001u {s1b*vdd})
rtsel1 tsel1src tsel1 1k

* BAND low: 2.6 GHz
vband bandsrc 0 dc 0
rband bandsrc band 1k

* tester input, 10 Mohm and 50 pF, held at the precharge level until 2 us
rtester vtest 0 10meg
ctester vtest 0 50p
vpre pre 0 dc {prek*vaux}
* the tester's force relay, 100 ohm while hold is 1, open once it is 0
bforce 0 vtest i=0.01*(v(pre)-v(vtest))*v(hold)
vhold hold 0 pwl(0 1 1.999u 1 2u 0)

xdut rfin rfout vdd vdrv vaux 0 ten tsel0 tsel1 vtest band priclasse

* rshunt: 100 Gohm from every node to ground (33 pA at VAUX, against the tester's
* 330 nA), so that the operating point converges at every corner: with none the
* cold corners failed, with 1 Tohm four of the sixteen runs at tt
.options method=gear reltol=1e-4 rshunt=1e11

.control
set num_threads=1
save v(vtest) v(vdd) v(vaux) v(xdut.xanalog.det) v(xdut.xanalog.detref) v(xdut.xanalog.vg) v(xdut.xanalog.vrep) vaux#branch
save v(xdut.xanalog.c0) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.c3) v(xdut.xanalog.c0b) v(xdut.xanalog.c1b) v(xdut.xanalog.c2b) v(xdut.xanalog.c3b) v(xdut.xanalog.enh) v(xdut.xanalog.enhb)
let complete = 1
let error_worst = 0
let settle_worst = 0
let disturb_worst = 0
let recover_worst = 0
let iaux_off_worst = 0
let hv_gate_worst = 0
let gap_worst = 1e3

* At split rails only the level shifters and the mux switches see a new point,
* and VDD 1.2 V gives the highest channel voltages, so that level runs alone.
set levels = ( 0.4 1.2 )
if split_rails = 1
  set levels = ( 1.2 )
end

foreach level $levels
  foreach pre 0 1
    foreach channel 0 1 2 3
      * the channel under test, then the next one at 12 us
      let ch = $channel
      let next = ch + 1
      if next gt 3
        let next = 0
      end
      let a0 = ch - 2*floor(ch/2)
      let a1 = floor(ch/2)
      let b0 = next - 2*floor(next/2)
      let b1 = floor(next/2)
      alterparam level = $level
      alterparam s0a = $&a0
      alterparam s1a = $&a1
      alterparam s0b = $&b0
      alterparam s1b = $&b1
      alterparam prek = $pre
      * reset starts the analysis time anew, so the last circuit's is printed first
      rusage time
      reset
      tran 5n 18u 0 20n
      let finished = time[length(time) - 1] gt 17.99u
      if finished = 0
        let complete = 0
        echo "VDD $level V, precharge $pre, channel $channel: the transient stopped early"
      end

      * the selected node
      if $channel = 0
        let node = v(xdut.xanalog.det)
      end
      if $channel = 1
        let node = v(xdut.xanalog.detref)
      end
      if $channel = 2
        let node = v(xdut.xanalog.vg)
      end
      if $channel = 3
        let node = v(xdut.xanalog.vrep)
      end

      * DC error at 12 us
      let reading = 0
      let target = 0
      meas tran reading avg v(vtest) from=11.8u to=11.99u
      meas tran target avg node from=11.8u to=11.99u
      if target lt 0.1
        let complete = 0
        echo "VDD $level V, precharge $pre, channel $channel: the channel reads $&target V, too low to judge"
      else
        let error = 100*abs(reading - target)/target
        if error gt error_worst
          let error_worst = error
        end
        * settling: the last time before 12 us that VTEST was 0.5 % off its reading
        let vt_dev = abs(v(vtest) - reading)/reading*(time gt 2u)*(time lt 11.99u)
        let settle = 0
        if vecmax(vt_dev) gt 0.005
          let last_off = -1
          meas tran last_off when vt_dev=0.005 cross=last
          let settle = (last_off - 2u)*1e6
        end
        if settle gt settle_worst
          let settle_worst = settle
        end
        echo "VDD $level V, precharge $pre, channel $channel: reads $&reading V of $&target V, error $&error %, settled $&settle us"
      end

      * VG against its value before the first toggle
      let vg_rest = 0
      meas tran vg_rest avg v(xdut.xanalog.vg) from=1.5u to=1.99u
      let vg_off = abs(v(xdut.xanalog.vg) - vg_rest)
      let disturb = 0
      meas tran disturb max vg_off from=2u to=18u
      if disturb gt disturb_worst
        let disturb_worst = disturb
      end
      * recovery after each toggle: the last 20 mV crossing before the next one
      foreach window 0 1 2
        let recover = 0
        let w_start = 2u
        let w_stop = 12u
        if $window = 1
          let w_start = 12u
          let w_stop = 15u
        end
        if $window = 2
          let w_start = 15u
          let w_stop = 18u
        end
        let vg_win = vg_off*(time gt w_start)*(time lt w_stop - 10n)
        if vecmax(vg_win) gt 0.02
          let last_out = -1
          meas tran last_out when vg_win=0.02 cross=last
          let recover = (last_out - w_start)*1e6
        end
        if recover gt recover_worst
          let recover_worst = recover
        end
      end
      let vg_stop = 1
      meas tran vg_stop max vg_off from=17.5u to=18u
      if vg_stop gt 0.02
        let complete = 0
        echo "VDD $level V, precharge $pre, channel $channel: VG is still $&vg_stop V off at the end"
      end

      * break before make at the 12 us toggle: the old channel's switches are
      * off once its NMOS gate is under 0.6 V and its PMOS gate within 0.6 V of
      * VAUX, and the new channel starts to conduct when either gate passes them
      set nextch = 1
      set oldbar = c0b
      set nextbar = c1b
      if $channel = 1
        set nextch = 2
        set oldbar = c1b
        set nextbar = c2b
      end
      if $channel = 2
        set nextch = 3
        set oldbar = c2b
        set nextbar = c3b
      end
      if $channel = 3
        set nextch = 0
        set oldbar = c3b
        set nextbar = c0b
      end
      let old_p_gate = v(vaux) - v(xdut.xanalog.$oldbar)
      let new_p_gate = v(vaux) - v(xdut.xanalog.$nextbar)
      let old_n_off = -1
      let old_p_off = -1
      let new_n_on = -1
      let new_p_on = -1
      meas tran old_n_off when v(xdut.xanalog.c$channel)=0.6 fall=1 from=12u to=13u
      meas tran old_p_off when old_p_gate=0.6 fall=1 from=12u to=13u
      meas tran new_n_on when v(xdut.xanalog.c$nextch)=0.6 rise=1 from=12u to=13u
      meas tran new_p_on when new_p_gate=0.6 rise=1 from=12u to=13u
      if old_n_off lt 0 | old_p_off lt 0 | new_n_on lt 0 | new_p_on lt 0
        let complete = 0
        echo "VDD $level V, precharge $pre, channel $channel: a switch edge at the toggle was not found"
      else
        let off_last = old_n_off
        if old_p_off gt off_last
          let off_last = old_p_off
        end
        let on_first = new_n_on
        if new_p_on lt on_first
          let on_first = new_p_on
        end
        let gap = (on_first - off_last)*1e9
        echo "VDD $level V, precharge $pre, channel $channel: channel $nextch starts $&gap ns after channel $channel is off"
        if gap lt gap_worst
          let gap_worst = gap
        end
      end

      * largest swing on the thick-oxide gates that the level shifters drive
      foreach gate c0 c1 c2 c3 c0b c1b c2b c3b enh enhb
        let gate_peak = vecmax(v(xdut.xanalog.$gate))
        if gate_peak gt hv_gate_worst
          let hv_gate_worst = gate_peak
        end
      end

      * VAUX with TEN low again, detector disabled
      let iaux_off = 1
      let iaux = -vaux#branch
      meas tran iaux_off avg iaux from=17.5u to=18u
      if iaux_off gt iaux_off_worst
        let iaux_off_worst = iaux_off
      end
      echo "VDD $level V, precharge $pre, channel $channel: VG moved $&disturb V at most, VAUX draws $&iaux_off A with TEN low"
      destroy all
    end
  end
end

if complete = 1
  let vg_disturb_mv = 1e3*disturb_worst
  let iaux_ten_low_ua = 1e6*iaux_off_worst
  echo "dc_error_pct = $&error_worst"
  echo "settle_us = $&settle_worst"
  echo "vg_disturb_mv = $&vg_disturb_mv"
  echo "vg_recover_us = $&recover_worst"
  echo "iaux_ten_low_ua = $&iaux_ten_low_ua"
  echo "hv_gate_peak_v = $&hv_gate_worst"
  echo "break_gap_ns = $&gap_worst"
end
rusage time
.endc
.end
