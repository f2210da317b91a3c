ron, coff and leakage of padprot and tgate

* supplies
.csparam vtop={vdd-0.3}
Vdda vdda 0 {vdd}
Vleak vdda_leak 0 {vdd}

* tgate alone, on
Vin in 0 0.3
Xon in mux_on vdda 0 vdda 0 tgate
Ion mux_on 0 10u

* padprot and tgate, on
Xpad in core vdda 0 padprot
Xpath core mux_path vdda 0 vdda 0 tgate
Ipath mux_path 0 10u

* tgate off, mux held at mid-supply
Vin_off in_off 0 {vdd/2}
Vmux_off mux_off 0 dc {vdd/2} ac 1
Xoff in_off mux_off 0 vdda vdda 0 tgate

* padprot and tgate off on their own supply, mux parked at 0 V
Vpad_leak pad_leak 0 {vdd/2}
Xpad_leak pad_leak core_leak vdda_leak 0 padprot
Xsw_leak core_leak 0 0 vdda_leak vdda_leak 0 tgate

.control
set num_threads=1

* sweep the input over the range
dc Vin 0.3 $&vtop 0.01
let ron = (v(in) - v(mux_on)) / 10u
let ron_path = (v(in) - v(mux_path)) / 10u
let ron_max_ohm = vecmax(ron)
let ron_path_max_ohm = vecmax(ron_path)
let worst = ron_max_ohm - 1e-9
let ron_worst_v = 0
let k = 0
while k < length(ron)
  if ron[k] > worst
    let ron_worst_v = v(in)[k]
  end
  let k = k + 1
end
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_path_max_ohm = $&ron_path_max_ohm"
echo "ron_worst_v = $&ron_worst_v"

* read the off capacitance at 1 MHz
ac lin 1 1meg 1meg
let coff_ff = abs(imag(i(vmux_off))) / (2 * 3.141592653589793 * 1e6) * 1e15
echo "coff_ff = $&coff_ff"

* take the leakage from a short transient
tran 1n 2u
meas tran ileak_avg avg i(vleak) from=1u to=2u
let ileak_na = -ileak_avg * 1e9
echo "ileak_na = $&ileak_na"
.endc
.end
