buffer distortion at 10 kHz, 2.4 Vpp at mid-supply

* supplies and controls
Vvdda VDDA 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vpark park 0 0

* sine through the source resistance
Vin src 0 sin({vdd/2} 1.2 10k)
Rsrc src inp 1k

* bias, buffer and load
Xbias en en_b ibn ibp VDDA 0 bias
Xbuf inp out out en en_b park ibn ibp VDDA 0 buffer
Cload out 0 5p

.control
set num_threads=1
set nfreqs=15
set fourgridsize=4096


* settle for one period, then take the second, which ends at the stop time
tran 5n 200u 0 20n
meas tran swing pp v(out) from=100u to=200u
fourier 10k v(out)

* A dead output has no fundamental, so report 0 dBc rather than divide by it.
let thd_dbc = 0
if swing > 2
  let thd_dbc = 20 * log10(thd11 / 100)
end
echo "output swing $&swing V"
echo "thd_dbc = $&thd_dbc"
.endc
.end
