motmux sequencer leakage on a powered supply
.include ../circuit/motmux_seq.sp

* the sequencer alone on its own supply, held static in OFF and then in ON
Vseq VDD_SW 0 {vdd_logic}
Vclk clk 0 pwl(0 0 100n 0 101n {vdd_logic} 130n {vdd_logic} 131n 0)
Vrst rst_n 0 pwl(0 0 20n 0 21n {vdd_logic})
Vpor por_n 0 {vdd_logic}
Vpd pd 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vwake0 wake0 0 0
Vwake1 wake1 0 0
Vwake2 wake2 0 0
Vwake3 wake3 0 {vdd_logic}
Xseq clk rst_n por_n pd sel0 sel1 sel2 wake0 wake1 wake2 wake3
+ en park sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 ready VDD_SW 0 motmux_seq

.control
set num_threads=1
save i(Vseq)
tran 1n 2u

* average well after the last edge
meas tran iseq avg i(Vseq) from=1u to=2u
let leak = -1e9 * iseq
echo "seq_leak_na = $&leak"
.endc
.end
