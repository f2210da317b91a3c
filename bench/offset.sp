buffer offset in unity gain

* default input, replaced by each offset run
.param vin=1.65

* Ramp the supply and the input from zero with the bias disabled, then enable it.
* From DC supplies, one extracted mismatch sample at ss_cold found an operating
* point that drew 3 A and stopped the transient at its first step.
Vvdda VDDA 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 1.5u 0 1.502u {vdd})
Venb en_b 0 pwl(0 0 1u {vdd} 1.5u {vdd} 1.502u 0)
Vpark park 0 0

* input through the source resistance
Vin src 0 pwl(0 0 1u {vin})
Rsrc src inp 1k

* bias, buffer and load
Xbias en en_b ibn ibp VDDA 0 bias
Xbuf inp out out en en_b park ibn ibp VDDA 0 buffer
Cload out 0 5p

* factor with KLU
.option klu

.control
set num_threads=1
save v(out) v(src)

* Let the step grow past the print step once the output is flat. On five extracted
* samples this gave the same offsets to the last digit printed in 0.6 of the time.
set nostepsizelimit

* settle from start-up, then average the last 2 us
* The output has settled 1.5 us after the enable. Runs of 10 us gave the same
* offsets to 1 uV on the extracted buffer.
tran 10n 5u
meas tran out_mean avg v(out) from=3u to=5u
meas tran in_mean avg v(src) from=3u to=5u
let offset_mv = (out_mean - in_mean) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
