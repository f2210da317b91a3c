bias start-up after a slow supply ramp, and recovery from a supply dip

* ramp the supply with the bias disabled, enable at 12 us, then dip VDDA to 2.4 V
* and back within 1 us while enabled
.param tdip=14u
Vsupply vdda 0 pwl(0 0 10u {vdd} {tdip} {vdd} {tdip+100n} 2.4 {tdip+900n} 2.4 {tdip+1u} {vdd})
Vcontrol control 0 pwl(0 0 12u 0 12.002u {vdd})

* drive en and en_b from VDDA-level inverters
XDP1 en_b control vdda vdda sg13_hv_pmos w=2u l=0.4u $ about a shifter output stage
XDN1 en_b control 0 0 sg13_hv_nmos w=1u l=0.45u $ half the PMOS width
XDP2 en en_b vdda vdda sg13_hv_pmos w=2u l=0.4u $ same stage for en
XDN2 en en_b 0 0 sg13_hv_nmos w=1u l=0.45u $ half the PMOS width

* device under test
Xbias en en_b ibn ibp vdda 0 bias

* load with the buffer's reference diodes and mirror gates
Vsense_n vdda load_n 0
XLP ibn ibn load_n load_n sg13_hv_pmos w=10u l=2u ng=2 $ buffer PMOS diode, near VDDA-1 V
XLPG vdda ibn vdda vdda sg13_hv_pmos w=45u l=2u ng=9 $ gates of the buffer's PMOS mirrors
Vsense_p load_p 0 0
XLN ibp ibp load_p 0 sg13_hv_nmos w=4u l=3u ng=2 $ buffer NMOS diode, near 1 V
XLNG 0 ibp 0 0 sg13_hv_nmos w=4u l=3u $ gates of the buffer's NMOS mirrors

.control
set num_threads=1
tran 1n 16u 0 2n

* find the enable edge
meas tran vfinal find v(vdda) at=13.9u
let half = vfinal/2
let t_en = vecmax(time * (v(en) lt half) * (time lt 14u))

* settle each output to within 5% of its final value before the dip
meas tran in_final avg i(Vsense_n) from=13.9u to=14u
meas tran ip_final avg i(Vsense_p) from=13.9u to=14u
let err_n = abs(i(Vsense_n) - in_final) - 0.05*abs(in_final)
let err_p = abs(i(Vsense_p) - ip_final) - 0.05*abs(ip_final)
let t_n = vecmax(time * (err_n gt 0) * (time lt 14u))
let t_p = vecmax(time * (err_p gt 0) * (time lt 14u))
let start = 1e9*(t_n - t_en)
if t_p gt t_n
  let start = 1e9*(t_p - t_en)
end

* time from the supply's return until both outputs stay within 5% of their values before the dip
let t_back = vecmax(time * (v(vdda) lt 0.99*vfinal))
let t_n = vecmax(time * (err_n gt 0) * (time gt 14u))
let t_p = vecmax(time * (err_p gt 0) * (time gt 14u))
let recover = 0
if t_n gt t_back
  let recover = 1e9*(t_n - t_back)
end
if t_p gt t_back
  if 1e9*(t_p - t_back) gt recover
    let recover = 1e9*(t_p - t_back)
  end
end

* report the whole window when an output never reaches a working current
* A bias stuck at zero settles trivially to its own final value, so the
* check is on the final currents, which are 7 uA or more at every corner.
let window = 1e9*(14u - t_en)
if abs(in_final) lt 2u
  let start = window
end
if abs(ip_final) lt 2u
  let start = window
end

* Report the whole recovery window when the dip is missing, when the bias was
* dead before it, or when a current ends away from its value before the dip.
meas tran vdip min v(vdda) from=14u to=15u
meas tran in_after avg i(Vsense_n) from=15.9u to=16u
meas tran ip_after avg i(Vsense_p) from=15.9u to=16u
let recover_window = 1e9*(16u - t_back)
if vdip gt 2.45
  let recover = recover_window
end
if abs(in_final) lt 2u
  let recover = recover_window
end
if abs(ip_final) lt 2u
  let recover = recover_window
end
if abs(in_after - in_final) gt 0.05*abs(in_final)
  let recover = recover_window
end
if abs(ip_after - ip_final) gt 0.05*abs(ip_final)
  let recover = recover_window
end

let ibn_ua = 1e6*abs(in_final)
let ibp_ua = 1e6*abs(ip_final)
meas tran in_dip min i(Vsense_n) from=14u to=15u
let dip_ibn_ua = 1e6*in_dip
echo "start_ns = $&start"
echo "recover_ns = $&recover"
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "dip_ibn_ua = $&dip_ibn_ua"
.endc
.end
