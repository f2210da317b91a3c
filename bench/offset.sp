buffer offset in unity gain

* default input, replaced by each offset run
.param vin=1.65

* supplies and controls
Vvdda VDDA 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vpark park 0 0

* input through the source resistance
Vin src 0 {vin}
Rsrc src inp 1k

* bias, buffer and load
Xbias en en_b ibn ibp VDDA 0 bias
Xbuf inp out out en en_b park ibn ibp VDDA 0 buffer
Cload out 0 5p

.control
set num_threads=1
save v(out) v(src)

* settle from start-up, then average the last 2 us
tran 10n 10u
meas tran out_mean avg v(out) from=8u to=10u
meas tran in_mean avg v(src) from=8u to=10u
let offset_mv = (out_mean - in_mean) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
