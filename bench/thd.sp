motmux distortion at 10 kHz, 2.4 Vpp at mid-supply
.include harness.sp
.include seq_static.sp

* Tighten the tolerance for a small tone, and factor with KLU. At this reltol the
* default Sparse 1.3 adds a second harmonic near -87 dBc that is not in the circuit.
* It goes away at reltol=1e-6, where Sparse gives the same spectrum as KLU.
.option reltol=1e-5 klu

* ramp the supplies with pd high, so the run starts from an all-zero operating point
Vvdda VDDA 0 pwl(0 0 100n {vdd})
Vvdd VDD 0 pwl(0 0 100n {vdd_logic})
Vdrive VDRV 0 pwl(0 0 100n {vdd_logic})

* channel 0 carries the sine, the rest sit at mid-supply
Vsrc0 src0 0 sin({vdd/2} 1.2 10k)
Vsrc1 src1 0 {vdd/2}
Vsrc2 src2 0 {vdd/2}
Vsrc3 src3 0 {vdd/2}
Vsrc4 src4 0 {vdd/2}
Vsrc5 src5 0 {vdd/2}
Vsrc6 src6 0 {vdd/2}
Vsrc7 src7 0 {vdd/2}

* release pd at 150 ns
Vpd pd_src 0 pwl(0 {vdd_logic} 150n {vdd_logic} 151n 0)

* The shifters are driven from kit cells instead of the sequencer, which holds its
* outputs static once ready is high. The steps follow the sequencer at tt with a
* 16 MHz clock: en on the rising edge at 385 ns, channel 0 with park low eight
* edges later at 885 ns, and ready_core on the next edge.
Ven en_src 0 pwl(0 0 385n 0 386n {vdd_logic})
Vpark park_src 0 pwl(0 0 100n {vdd_logic} 885n {vdd_logic} 886n 0)
Vsw0 sw0_src 0 pwl(0 0 885n 0 886n {vdd_logic})
Vsw1 sw1_src 0 0
Vsw2 sw2_src 0 0
Vsw3 sw3_src 0 0
Vsw4 sw4_src 0 0
Vsw5 sw5_src 0 0
Vsw6 sw6_src 0 0
Vsw7 sw7_src 0 0
Vready ready_src 0 pwl(0 0 947.5n 0 948.5n {vdd_logic})

* hold the clock, reset and select inputs low
Vhold hold 0 0

Xrig src0 src1 src2 src3 src4 src5 src6 src7 hold hold pd_src hold hold hold
+ out ready VDDA VDD VDRV 0 rig

.control
set num_threads=1
save v(out) v(ready)
* The measure reads the last 100 us, one coherent period of the tone, so the run
* stops at 104 us and that period starts 3 us after ready. Steps of up to 40 ns,
* four print steps, are allowed because the tone is slow.
tran 10n 104u 0 40n

* write the waveform only with the channel connected
meas tran ready_on min v(ready) from=1u to=104u
if ready_on gt 0.5
  set wr_singlescale
  set wr_vecnames
  wrdata thd.txt v(out)
else
  echo "thd: ready is not high from 1 us on, so no waveform is written"
end
.endc
.end
