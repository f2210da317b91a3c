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

* factor with KLU
.option klu

.control
set num_threads=1
set nfreqs=15
set fourgridsize=4096

* The run starts from the operating point, so the loop has settled well within
* 10 us. One 100 us period after that is coherent with the tone, and fourier
* takes the last period before the stop time. A step cap of 80 ns gave the same
* THD to 0.001 dB as 20 ns on the extracted buffer, in a third of the time.
tran 5n 110u 0 80n
meas tran swing pp v(out) from=10u to=110u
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
