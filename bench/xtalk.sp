motmux crosstalk from the adjacent off channel
.include harness.sp
.include seq_static.sp

* tighten the tolerance for a small tone, and factor with KLU
.option reltol=1e-5 klu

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
save v(out) v(src0) v(src1) v(ready)
* The measure reads the last two periods of the tone, so the run stops at 4 us and
* they start 1 us after ready.
tran 1n 4u 0 2n

set wr_singlescale
set wr_vecnames
wrdata xtalk.txt v(out) v(src1) v(src0) v(ready)
.endc
.end
