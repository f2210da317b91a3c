motmux power-up in both supply orders, whole circuit with its transistor sequencer
.include harness.sp
.include ../circuit/motmux_seq.sp
.option trtol=1

* case, one a run
* make powerup sets each case on its own run through signoff's --at, so the cases share
* the cores. Without --at the deck runs the first case alone.
.param vdd_first=0 ramp=1u pd_high=1

* ramp one supply, hold it alone for 500 ns, then ramp the other
* The controller's logic shares VDD, so VDRV, and with it the clock and every control,
* rises with VDD.
.param hold=500n
.param t_vdda={vdd_first*(ramp + hold) + 10n}
.param t_vdd={(1 - vdd_first)*(ramp + hold) + 10n}
Vvdda VDDA 0 pwl(0 0 {t_vdda} 0 {t_vdda + ramp} {vdd})
Vvdd VDD 0 pwl(0 0 {t_vdd} 0 {t_vdd + ramp} {vdd_logic})
Vdrive VDRV 0 pwl(0 0 {t_vdd} 0 {t_vdd + ramp} {vdd_logic})

* hold the clock low through the ramps and start it 200 ns after both supplies are up
* A held clock lets the 100 us ramps take long steps, up to 10 ns, since the pd latch's
* flip on a slow VDD ramp stopped ngspice with 50 ns. Twenty cycles then cover the twelve
* edges that the sequencer takes from reset release to ready.
.param t_clock={10n + 2*ramp + hold + 200n}
.param t_stop={t_clock + 1.25u}
.param t_max={min(ramp/2000, 10n)}
.csparam t_clock={t_clock}
.csparam t_stop={t_stop}
.csparam t_max={t_max}
.csparam logic_half={vdd_logic/2}
.csparam analog_half={vdd/2}
.csparam pd_state={pd_high}
Vclk clk_src 0 pulse(0 {vdd_logic} {t_clock} 1n 1n 30.25n 62.5n)

* hold the step near 0.5 ns once the clock runs
* The kit-cell sequencer stops ngspice with 'timestep too small' at a clock edge reached in
* long steps, and tran's cap holds for the whole run. The corners of Vguard, every 0.5 ns
* from just before the first edge, are breakpoints that cut the step instead. Vguard
* drives nothing but its own resistor.
Vguard guard 0 pulse(0 1 {t_clock - 10n} 0.5n 0.5n 0.5n 2n)
Rguard guard 0 1k

* keep rst_n released, so only the macro's own power-on reset clears the sequencer
Vrst rst_src 0 {vdd_logic}
Vpd pd_src 0 {pd_high*vdd_logic}
Vsel0 sel0_src 0 0
Vsel1 sel1_src 0 0
Vsel2 sel2_src 0 0

* ground every input through its source, so no pad diode feeds an unpowered VDDA
Vsrc0 src0 0 0
Vsrc1 src1 0 0
Vsrc2 src2 0 0
Vsrc3 src3 0 0
Vsrc4 src4 0 0
Vsrc5 src5 0 0
Vsrc6 src6 0 0
Vsrc7 src7 0 0

Xrig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV 0 rig

.control
set num_threads=1
save i(Vvdda) i(Vvdd) v(VDDA) v(ready) v(xrig.xdut.en) v(xrig.xdut.xchannel.en_hv)
save v(xrig.xdut.xchannel.on0) v(xrig.xdut.xchannel.on1) v(xrig.xdut.xchannel.on2) v(xrig.xdut.xchannel.on3)
save v(xrig.xdut.xchannel.on4) v(xrig.xdut.xchannel.on5) v(xrig.xdut.xchannel.on6) v(xrig.xdut.xchannel.on7)
save v(xrig.xdut.xchannel.park_hv) v(xrig.xdut.xchannel.pd_hv) v(xrig.xdut.vdd_sw) v(xrig.xdut.por_n)
save v(xrig.xdut.xchannel.off0)
set wr_singlescale
set wr_vecnames

echo "powerup: running to $&t_stop s with the step capped at $&t_max s"
tran 1n $&t_stop 0 $&t_max
echo "powerup: measuring"

* count the closed channel switches and the park switch at each point
* A switch counts as closed while its gate is above half VDDA and VDDA is above the
* thick-oxide NMOS threshold of 0.7 V. Below that no switch conducts, and the shifter
* outputs sit at no defined level.
let half = 0.5 * v(VDDA)
let powered = v(VDDA) gt 0.7
let channels = (v(xrig.xdut.xchannel.on0) gt half) + (v(xrig.xdut.xchannel.on1) gt half)
let channels = channels + (v(xrig.xdut.xchannel.on2) gt half) + (v(xrig.xdut.xchannel.on3) gt half)
let channels = channels + (v(xrig.xdut.xchannel.on4) gt half) + (v(xrig.xdut.xchannel.on5) gt half)
let channels = channels + (v(xrig.xdut.xchannel.on6) gt half) + (v(xrig.xdut.xchannel.on7) gt half)
let channels = channels * powered
let park = (v(xrig.xdut.xchannel.park_hv) gt half) * powered
let channels_max = vecmax(channels)
let park_max = vecmax(park)
let with_park_max = vecmax(channels * park)
let last = length(time) - 1
let park_end = park[last]
let channels_end = channels[last]
echo "channels_closed_max = $&channels_max"
echo "park_closed_max = $&park_max"
echo "channels_with_park_max = $&with_park_max"
echo "park_closed_end = $&park_end"

* peak supply currents over the ramps, before the clock starts
let ramping = time lt t_clock
let vdda_peak = 1e6 * vecmax(-i(Vvdda) * ramping)
let vdd_peak = 1e6 * vecmax(-i(Vvdd) * ramping)
echo "vdda_peak_ua = $&vdda_peak"
echo "vdd_peak_ua = $&vdd_peak"

* read the power-on reset as the porramp bench does
* por_n counts as low below 30% of VDD_SW and as released above half of it. It must be
* low as VDD_SW first passes 0.8 V, and the release is its first rise after that.
let sw = v(xrig.xdut.vdd_sw)
let low = v(xrig.xdut.por_n) lt 0.3*sw
let sw_max = vecmax(sw)
echo "vdd_sw_max_v = $&sw_max"
if sw_max ge 0.8
  let m = sw ge 0.8
  let t_08 = vecmin(time*m + t_stop*(1 - m))
  let m = (time ge t_08) * (time le t_08 + 1p)
  let low_08 = vecmax(low*m)
  echo "por_low_at_0v8 = $&low_08"
  let m = (time ge t_08) * (v(xrig.xdut.por_n) gt 0.5*sw)
  if low_08 gt 0.5
    if vecmax(m) gt 0.5
      let t_release = vecmin(time*m + t_stop*(1 - m))
      let m = (time ge t_release) * (time le t_release + 1p)
      let v_release = vecmax(sw*m)
      let m = time gt t_release + 10n
      let relow = vecmax(low*m)
      echo "por_release_vsw_v = $&v_release"
      echo "por_low_again = $&relow"
    else
      echo "powerup: por_n stays low after VDD_SW passes 0.8 V"
    end
  end
end

* judge the case
* With pd high, en (sequencer and shifted) and ready must never rise, no channel switch
* may close and park must end closed. With pd low, ready must stay low until the clock
* runs and then rise with channel 0 alone closed and park open. In either case no two
* channel switches, nor a channel switch and park, may be closed at once.
let en_max = vecmax(v(xrig.xdut.en))
let en_hv_max = vecmax(v(xrig.xdut.xchannel.en_hv))
let ready_max = vecmax(v(ready))
let ready_early = vecmax(v(ready) * ramping)
let ready_end = v(ready)[last]
let on0_end = v(xrig.xdut.xchannel.on0)[last] gt half[last]
let ready_rise = vecmin(time + (v(ready) lt logic_half))
let exclusive = (channels_max le 1) * (with_park_max eq 0)
if pd_state gt 0.5
  let quiet = (en_max lt logic_half) * (en_hv_max lt analog_half) * (ready_max lt logic_half)
  let stays_off = quiet * (channels_max eq 0) * park_end * exclusive
  echo "stays_off = $&stays_off"
else
  let connected = on0_end * (channels_end eq 1) * (park_end eq 0)
  let wakes = (ready_early lt logic_half) * (ready_end gt logic_half) * connected * exclusive
  echo "wakes = $&wakes"
  if ready_rise lt t_stop
    let ready_ns = 1e9 * (ready_rise - t_clock)
    echo "ready_after_clock_ns = $&ready_ns"
  end
end

* keep the waveforms for a closer look
wrdata powerup.txt v(VDDA) channels park i(Vvdda) i(Vvdd) v(ready) v(xrig.xdut.en)
+ v(xrig.xdut.xchannel.en_hv) v(xrig.xdut.xchannel.pd_hv) v(xrig.xdut.vdd_sw) v(xrig.xdut.por_n)
+ v(xrig.xdut.xchannel.park_hv) v(xrig.xdut.xchannel.on0) v(xrig.xdut.xchannel.on1) v(xrig.xdut.xchannel.on2)
+ v(xrig.xdut.xchannel.on3) v(xrig.xdut.xchannel.on4) v(xrig.xdut.xchannel.on5) v(xrig.xdut.xchannel.on6)
+ v(xrig.xdut.xchannel.on7) v(xrig.xdut.xchannel.off0)
.endc
.end
