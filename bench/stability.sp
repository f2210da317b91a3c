buffer loop gain in unity gain with 5 pF

* supplies and controls
Vvdda VDDA 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vpark park 0 0

* input through the source resistance
Vin src 0 {vdd/2}
Rsrc src inp 1k

* bias, buffer and load
Xbias en en_b ibn ibp VDDA 0 bias
Xbuf inp inn out en en_b park ibn ibp VDDA 0 buffer
Cload out 0 5p

* Break the loop between out and inn with Middlebrook's two injections, a
* series voltage and a shunt current, so that loading on both sides counts.
Vprobe inn out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

* KLU gave the same margins and gbw as the default solver in 0.8 of the time
.option klu

.control
set num_threads=1

* read the supply once
op
let supply = v(VDDA)
setplot const
let supply = op1.supply

* Step the input by 50 mV from 0.3 V to VDDA-0.3 V, so that the hand-over between
* the pairs (about 1.2 to 1.8 V at ss_cold and 1.45 to 2.45 V at ff_hot) gets a dozen levels or more.
let pitch = 0.05
let steps = floor((supply - 0.6) / pitch + 0.5) + 1
let level = vector(steps)
let gbw = vector(steps)
let margin = vector(steps)
let missing = 0

let k = 0
while k < steps
  let vset = 0.3 + k * (supply - 0.6) / (steps - 1)
  let level[k] = vset
  alter vin dc = $&vset

  * voltage injection
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 1 1g
  set voltage_plot = $curplot

  * current injection
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1 1g

  * combine the two return ratios into the loop gain
  let tv = -{$voltage_plot}.v(out) / {$voltage_plot}.v(inn)
  let return_current = -i(vprobe)
  let ti = (1 - return_current) / return_current
  let gain_loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(gain_loop)
  let loop_phase = 180 / pi * cph(gain_loop)
  let hz = real(frequency)
  let points = length(loop_db)

  * Find every fall through 0 dB by hand, because a failed meas would void the run,
  * and keep the worst margin of them.
  let ugf = 0
  let margin_here = 1000
  let i = 1
  while i < points
    if loop_db[i - 1] > 0
      if loop_db[i] <= 0
        let x = loop_db[i - 1] / (loop_db[i - 1] - loop_db[i])
        let crossing = hz[i - 1] * exp(x * ln(hz[i] / hz[i - 1]))
        let phase_here = loop_phase[i - 1] + x * (loop_phase[i] - loop_phase[i - 1])
        if ugf eq 0
          let ugf = crossing
        end
        if 180 + phase_here < margin_here
          let margin_here = 180 + phase_here
        end
      end
    end
    let i = i + 1
  end

  * A level fails outright when the loop has no crossing, still has gain at the top of
  * the sweep, or starts with positive feedback at 1 Hz.
  let broken = 0
  if ugf eq 0
    let broken = 1
  end
  if loop_db[points - 1] > 0
    let broken = 1
  end
  if abs(loop_phase[0]) > 90
    let broken = 1
  end
  if broken > 0
    let margin_here = -180
    let missing = missing + 1
    echo "input $&vset V: no valid unity-gain crossing"
  end

  let gbw[k] = ugf / 1e6
  let margin[k] = margin_here
  echo "input $&vset V: unity gain $&ugf Hz, phase margin $&margin_here deg"
  destroy all
  let k = k + 1
end

* report the worst level, and gm flatness from the unity-gain frequency at every level
let phase_margin_deg = vecmin(margin)
let worst = 0
let k = 0
while k < steps
  if margin[k] eq phase_margin_deg
    let worst = level[k]
  end
  let k = k + 1
end
let middle = floor((steps - 1) / 2 + 0.5)
let gbw_mhz_low = gbw[0]
let gbw_mhz_mid = gbw[middle]
let gbw_mhz_high = gbw[steps - 1]
let slowest = vecmin(gbw)
let fastest = vecmax(gbw)
let gm_flatness_pct = 1000
if slowest > 0
  let gm_flatness_pct = (fastest / slowest - 1) * 100
end
echo "$&steps levels, $&missing without a valid crossing, worst at $&worst V"
echo "phase_margin_deg = $&phase_margin_deg"
echo "gbw_mhz_low = $&gbw_mhz_low"
echo "gbw_mhz_mid = $&gbw_mhz_mid"
echo "gbw_mhz_high = $&gbw_mhz_high"
echo "gm_flatness_pct = $&gm_flatness_pct"
.endc
.end
