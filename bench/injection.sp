injection below ground on an off channel

* supplies and controls
Vvdda VDDA 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vpark park 0 0

* channel 0 selected at mid-supply
Vsrc0 src0 0 {vdd/2}
Rsrc0 src0 in0 1k
Xpad0 in0 core0 VDDA 0 padprot
Xgate0 core0 mux VDDA 0 VDDA 0 tgate

* channel 1 off, at mid-supply for the reference point
Vsrc1 src1 0 {vdd/2}
Rsrc1 src1 in1 1k
Xpad1 in1 core1 VDDA 0 padprot
Xgate1 core1 mux 0 VDDA VDDA 0 tgate

* pin-injection source on channel 1's pad, idle for the reference point
Iinj in1 0 dc 0

* channels 2 to 7 off at mid-supply
Vsrc2 src2 0 {vdd/2}
Rsrc2 src2 in2 1k
Xpad2 in2 core2 VDDA 0 padprot
Xgate2 core2 mux 0 VDDA VDDA 0 tgate
Vsrc3 src3 0 {vdd/2}
Rsrc3 src3 in3 1k
Xpad3 in3 core3 VDDA 0 padprot
Xgate3 core3 mux 0 VDDA VDDA 0 tgate
Vsrc4 src4 0 {vdd/2}
Rsrc4 src4 in4 1k
Xpad4 in4 core4 VDDA 0 padprot
Xgate4 core4 mux 0 VDDA VDDA 0 tgate
Vsrc5 src5 0 {vdd/2}
Rsrc5 src5 in5 1k
Xpad5 in5 core5 VDDA 0 padprot
Xgate5 core5 mux 0 VDDA VDDA 0 tgate
Vsrc6 src6 0 {vdd/2}
Rsrc6 src6 in6 1k
Xpad6 in6 core6 VDDA 0 padprot
Xgate6 core6 mux 0 VDDA VDDA 0 tgate
Vsrc7 src7 0 {vdd/2}
Rsrc7 src7 in7 1k
Xpad7 in7 core7 VDDA 0 padprot
Xgate7 core7 mux 0 VDDA VDDA 0 tgate

* bias, buffer and load
Xbias en en_b ibn ibp VDDA 0 bias
Xbuf mux out out en en_b park ibn ibp VDDA 0 buffer
Cload out 0 5p

.control
set num_threads=1

* reference point, every off pad at mid-supply
op
let out_ref = v(out)
let feed_ref = (v(src0) - v(in0)) / 1k
set reference = $curplot
echo "reference output $&out_ref V"

* A pin-injection test forces the current with the pin's own source lifted, so the
* source is opened and 1 mA is drawn out of the pad.
alter rsrc1 = 1e12
alter iinj dc = 1m
op
let out_inj = v(out)
let feed_inj = (v(src0) - v(in0)) / 1k
let pad_v = v(in1)
echo "injected pad at $&pad_v V"

* The selected source feeds every current that leaves the mux node, so the rise of
* its current is what the off switch draws.
let inject_shift_mv = (out_inj - {$reference}.out_ref) * 1e3
let inject_core_v = v(core1)
let inject_leak_ua = (feed_inj - {$reference}.feed_ref) * 1e6
echo "inject_shift_mv = $&inject_shift_mv"
echo "inject_core_v = $&inject_core_v"
echo "inject_leak_ua = $&inject_leak_ua"
.endc
.end
