motmux crosstalk from the adjacent off channel
.include harness.sp

* Tighten the tolerances for a small tone, and the truncation error so that the
* kit's MOS models get past the clock edges without a step limit.
.option reltol=1e-5 trtol=1

* ramp the supplies with pd high, so the run starts from an all-zero operating point
Vvdda VDDA 0 pwl(0 0 100n {vdd})
Vvdd VDD 0 pwl(0 0 100n {vdd_logic})
Vdrive VDRV 0 pwl(0 0 100n {vdd_logic})

* channel 0 selected at mid-supply, channel 1 carries 2 Vpp at 1 MHz
Vsrc0 src0 0 {vdd/2}
Vsrc1 src1 0 sin({vdd/2} 1 1meg)
Vsrc2 src2 0 {vdd/2}
Vsrc3 src3 0 {vdd/2}
Vsrc4 src4 0 {vdd/2}
Vsrc5 src5 0 {vdd/2}
Vsrc6 src6 0 {vdd/2}
Vsrc7 src7 0 {vdd/2}

* the clock stops after 24 cycles, once ready is high, to keep the run short;
* the sequencer's state is static from then on
Vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 30.25n 62.5n 24)
Vrst rst_src 0 pwl(0 0 120n 0 121n {vdd_logic})
Vpd pd_src 0 pwl(0 {vdd_logic} 150n {vdd_logic} 151n 0)
Vsel0 sel0_src 0 0
Vsel1 sel1_src 0 0
Vsel2 sel2_src 0 0

Xrig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV 0 rig

.control
set num_threads=1
save v(out) v(src1) v(ready)
tran 1n 5u 0 2n

* measure only with the channel connected
meas tran ready_on min v(ready) from=1500n to=5u
if ready_on gt 0.5
  set wr_singlescale
  set wr_vecnames
  wrdata xtalk.txt v(out) v(src1)
else
  echo "xtalk: ready is not high from 1500 ns on, so no waveform is written"
end
.endc
.end
