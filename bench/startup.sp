bias start-up after a slow supply ramp

* ramp the supply with the bias disabled, enable at 12 us
Vsupply vdda 0 pwl(0 0 10u {vdd})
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
XLN ibp ibp load_p 0 sg13_hv_nmos w=4u l=3u $ buffer NMOS diode, near 1 V
XLNG 0 ibp 0 0 sg13_hv_nmos w=4u l=3u $ gates of the buffer's NMOS mirrors

.control
set num_threads=1
tran 1n 14u 0 2n

* find the enable edge
meas tran vfinal find v(vdda) at=14u
let half = vfinal/2
let t_en = vecmax(time * (v(en) lt half))

* settle each output to within 5% of its final value
meas tran in_final avg i(Vsense_n) from=13.9u to=14u
meas tran ip_final avg i(Vsense_p) from=13.9u to=14u
let err_n = abs(i(Vsense_n) - in_final) - 0.05*abs(in_final)
let err_p = abs(i(Vsense_p) - ip_final) - 0.05*abs(ip_final)
let t_n = vecmax(time * (err_n gt 0))
let t_p = vecmax(time * (err_p gt 0))
let start = 1e9*(t_n - t_en)
if t_p gt t_n
  let start = 1e9*(t_p - t_en)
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

let ibn_ua = 1e6*abs(in_final)
let ibp_ua = 1e6*abs(ip_final)
echo "start_ns = $&start"
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
.endc
.end
