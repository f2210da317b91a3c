power control's power-on reset on slow supply ramps, pd held low

* case, set by alterparam before each run
.param vdd_first=1 ramp=1u

* ramp one supply, hold it alone for 500 ns, then ramp the other over the same time
.param hold=500n
.param t_vdda={10n + vdd_first*(ramp + hold)}
.param t_vdd={10n + (1 - vdd_first)*(ramp + hold)}
.param t_stop={10n + 2*ramp + hold + 1u}
.param t_max={min(ramp/2000, 2n)}
.csparam t_vdd={t_vdd}
.csparam t_stop={t_stop}
.csparam t_max={t_max}
.csparam vl={vdd_logic}
Vanalog vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + ramp} {vdd})
Vlogic vdd 0 pwl(0 0 {t_vdd} 0 {t_vdd + ramp} {vdd_logic})
Vsense_analog vdda vdda_dut 0
Vsense_logic vdd vdd_dut 0

* hold pd low from a source, as the controller holds it throughout
* With a kit inverter on the ramping VDD here, the kit's MOS models stopped with 'timestep too
* small' at node pd where the pd latch flips at ss_cold, even with the step capped at 2 ns.
Vpd pd 0 0

* device under test
Xdut pd ready_core ready pd_hv vdd_sw por_n vdd_dut vdda_dut 0 pwrctl

* stand in for the sequencer on VDD_SW as in the pwrctl bench, with the clock held low
* through the ramps, so the flip-flops keep whatever state the reset gives them
Vclock clock 0 0
Xbit0 q0 q0_b clock q0_b por_n vdd_sw 0 sg13g2_dfrbp_1
Xbit1 q1 q1_b q0_b q1_b por_n vdd_sw 0 sg13g2_dfrbp_1
Xready ready_core por_n vdd_sw 0 sg13g2_buf_1
Rlogic vdd_sw 0 400k
Clogic vdd_sw 0 2p
Creset por_n 0 100f
Cpd_hv pd_hv 0 200f
Cready ready 0 20f

.option trtol=1

.control
set num_threads=1
foreach first 1 0
  foreach ramp 1e-6 1e-4
    alterparam vdd_first = $first
    alterparam ramp = $ramp
    reset
    if $first = 1
      set order = vdd_first
    else
      set order = vdda_first
    end
    let ramp_us = $ramp * 1e6
    set case = "{$order}_$&ramp_us"
    set case = "{$case}us"
    echo "porramp: running $case"
    * The step is capped at a two-thousandth of the ramp, at most 2 ns. With 10 ns at tt and
    * 5 ns at ss_cold the kit's MOS models stopped with 'timestep too small' where the pd
    * latch flips on the slow VDD ramp with VDDA up. The run starts from zero supplies, so no
    * operating point is needed.
    * release_after_up_ns is the release less the moment VDD_SW reaches 90% of VDD's final
    * value, so it is negative where por_n releases during the ramp.
    tran 1n $&t_stop 0 $&t_max uic

    * por_n counts as low below 30% of VDD_SW and as released above half of VDD_SW
    * Below 0.1 V on VDD_SW no gate conducts, so the search for the last moment at which
    * por_n was not low starts there.
    let sw = v(vdd_sw)
    let low = v(por_n) lt 0.3*sw
    let m = sw ge 0.8
    let t_08 = vecmin(time*m + t_stop*(1 - m))
    let m = (time lt t_08) * (sw ge 0.1) * (1 - low)
    let n_notlow = vecmax(m)
    let t_nl = vecmax(time*m)
    * VDD_SW from which por_n stayed low up to 0.8 V, or -1 if it was not low at 0.8 V
    if n_notlow gt 0
      let m = time ge t_nl
      let t_from = vecmin(time*m + t_stop*(1 - m))
      let m = (time ge t_from) * (time le t_from + 1p)
      let v_from = vecmax(sw*m)
    else
      let v_from = 0.1
    end
    let m = (time ge t_08) * (time le t_08 + 1p)
    let low_08 = vecmax(low*m)
    if low_08 lt 1
      let v_from = -1
    end
    * release: the first time after 0.8 V that por_n rises above half of VDD_SW
    let m = (time ge t_08) * (v(por_n) gt 0.5*sw)
    let t_rel = vecmin(time*m + t_stop*(1 - m))
    let m = (time ge t_rel) * (time le t_rel + 1p)
    let v_rel = vecmax(sw*m)
    * both stand-in flip-flops read low at the release
    let q_rel = vecmax(v(q0)*m) + vecmax(v(q1)*m)
    let ff_reset = q_rel lt 0.3*v_rel
    let m = sw ge 0.9*vl
    let t_90 = vecmin(time*m + t_stop*(1 - m))
    let rel_after_up_ns = 1e9*(t_rel - t_90)
    * any return of por_n to low after the release, 10 ns on
    let m = time gt t_rel + 10n
    let relow = vecmax(low*m)
    echo "{$case}_por_low_from_v = $&v_from"
    echo "{$case}_por_low_at_0v8 = $&low_08"
    echo "{$case}_release_vsw_v = $&v_rel"
    echo "{$case}_release_after_up_ns = $&rel_after_up_ns"
    echo "{$case}_ff_reset = $&ff_reset"
    echo "{$case}_relow_after_release = $&relow"
    wrdata porramp_{$case}.txt v(vdd) v(vdda) v(vdd_sw) v(por_n) v(pd_hv) v(q0) v(q1)
  end
end
.endc
.end
