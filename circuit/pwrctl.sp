* power control
.subckt pwrctl pd ready_core ready pd_hv VDD_SW por_n VDD VDDA VSS

* invert pd on VDD
XM1 pd_b pd VSS VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide, leaks far less than kit cells at 105 C
XM2 pd_b pd VDD VDD sg13_hv_pmos w=2u l=0.4u $ twice XM1 for hole mobility

* latch
* The latch is skewed to power up with y high, which is the power-down state, so pd_hv
* comes up high when VDDA rises before VDD. XM6 and XM7 outweigh XM5 and XM8.
XM3 x pd VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ sets power-down against the weak XM5
XM4 y pd_b VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ wide, must beat XM6 with 1.08 V on its gate
XM5 x y VDDA VDDA sg13_hv_pmos w=0.5u l=4u $ weak pull-up of x
XM6 y x VDDA VDDA sg13_hv_pmos w=0.5u l=1u $ stronger pull-up of y, sets the power-up state
XM7 x y VSS VSS sg13_hv_nmos w=0.5u l=1u $ holds x low in power-down, helps the skew
XM8 y x VSS VSS sg13_hv_nmos w=0.5u l=4u $ weak keeper, holds y low while active

* drive pd_hv
XM9 y_b y VSS VSS sg13_hv_nmos w=1u l=0.45u $ small, keeps the latch load light
XM10 y_b y VDDA VDDA sg13_hv_pmos w=2u l=0.4u $ twice XM9
XM11 pd_hv y_b VSS VSS sg13_hv_nmos w=4u l=0.45u $ drives the switch gate, ten shifters and wiring
XM12 pd_hv y_b VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=2 $ twice XM11 for hole mobility

* switch VDD_SW
* The gate swings to VDDA, above VDD, so the switch is reverse biased in power-down.
XM13 VDD_SW pd_hv VDD VDD sg13_hv_pmos w=100u l=0.4u ng=20 $ 6 uA/um at Vsg 1.08 V and -40 C, charges XC1 in 25 ns
XC1 VDD_SW VSS cap_cmim w=80u l=80u $ 9.6 pF, 0.2 pC per clock (3 uA at 16 MHz) droops it by 20 mV
XM14 VDD_SW pd_hv VSS VSS sg13_hv_nmos w=2u l=0.45u $ empties VDD_SW within 30 ns, so no node of the sequencer floats

* hold the reset release until VDD_SW passes about 0.9 V
* XM34 (thick oxide, gate on VDD_SW) pulls det_s down against XM30's mirrored current (thin
* oxide, gate on 0.6 of VDD_SW). The two thresholds track over the corners, so the trip stays
* near 0.9 V however slowly VDD_SW rises. After the trip det_hold cuts the divider and XM30 and
* XM44 starts the RC. pd_hv empties the detector in power-down.
XR2 VDD_SW det_tap VSS rppd w=0.5u l=120u $ upper part of the divider, 155 kOhm in all at tt, about 6 uA until the trip
XR3 det_tap det_xd VSS rppd w=0.5u l=185u $ lower part, det_tap at 0.6 of VDD_SW, the ratio that sets the trip near 0.9 V
XM29 det_xd det_hold VSS VSS sg13_hv_nmos w=9u l=0.45u ng=2 $ cuts the divider after the trip, thick oxide leaks far less than thin at 105 C
XM30 det_b det_tap det_xb VSS sg13_lv_nmos w=0.6u l=1u $ thin oxide, 1 um long like XM34, W set with XR2 for equal trips at the three corners
XM31 det_xb det_hold VSS VSS sg13_hv_nmos w=9u l=0.45u ng=2 $ cuts XM30 after the trip, W/L 20 so it never limits XM30 below the trip
XM32 det_b det_b VDD_SW VDD_SW sg13_lv_pmos w=2u l=1u $ mirror input, thin oxide for headroom at 0.9 V and -40 C
XM33 det_s det_b VDD_SW VDD_SW sg13_lv_pmos w=2u l=1u $ mirror output, matches XM32
XM34 det_s VDD_SW VSS VSS sg13_hv_nmos w=1.4u l=1u $ thick oxide, the sensing device, area set for about 21 mV (one sigma) of mismatch spread in the trip
XM35 det_s det_s_b VSS VSS sg13_hv_nmos w=0.3u l=2u $ weak keeper, holds det_s low after the trip
XM36 det_s pd_hv VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ empties det_s in power-down, so no node starts below ground
XC3 det_s VDD_SW cap_cmim w=2u l=2u $ 6 fF, det_s rises with a fast VDD_SW, small so the trip stays quick
XM37 det_s_b det_s det_sb_mid VSS sg13_lv_nmos w=0.3u l=0.13u $ thin oxide, switches from a few hundred mV
XM38 det_sb_mid det_s VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked with XM37, leaks less after the trip
XM39 det_s_b det_s VDD_SW VDD_SW sg13_lv_pmos w=0.3u l=1u $ weak, det_s_b stays low until det_s has clearly fallen
XM40 det_s_b pd_hv VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ empties det_s_b in power-down
XC4 det_s_b VSS cap_cmim w=4u l=4u $ 24 fF, holds det_s_b low on a fast rise
XM41 det_hold det_s_b VSS VSS sg13_hv_nmos w=4u l=0.45u $ thick oxide leaks little, wide to empty XC5 within a few ns
XM42 det_hold det_s_b VDD_SW VDD_SW sg13_lv_pmos w=0.5u l=2u $ thin oxide for 0.9 V at -40 C, long for low leakage after the trip
XM43 det_hold pd_hv VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ empties det_hold in power-down
XC5 det_hold VDD_SW cap_cmim w=8u l=8u $ 96 fF, so det_hold rises with a fast VDD_SW and the cuts conduct from the start

* delay the reset release
XM44 rc_top det_hold VDD_SW VDD_SW sg13_hv_pmos w=8u l=0.4u ng=2 $ off until the trip, 2 to 4% of XR1 when on
XR1 rc_top release VSS rppd w=0.5u l=140u $ 71 kOhm at tt, RC 96 ns with XC2, 7% shorter than before since the RC now starts at the trip
XC2 release VSS cap_cmim w=30u l=30u $ 1.35 pF
XM15 release pd_hv VSS VSS sg13_hv_nmos w=2u l=0.45u $ empties XC2 in a few ns, so a short pd pulse restarts the delay
XM16 release_b release VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ thin oxide for a steadier threshold, unpowered in power-down
XM17 release_b release VDD_SW VDD_SW sg13_lv_pmos w=1.12u l=0.13u $ inv_1 size

* por_n = NOR(release_b, pd_hv)
XM18 por_mid pd_hv VDD_SW VDD_SW sg13_hv_pmos w=4u l=0.4u $ reverse biased while pd_hv is high
XM19 por_n release_b por_mid VDD_SW sg13_hv_pmos w=4u l=0.4u $ resets the sequencer's 17 flip-flops through one NAND2 input, about 55 fF with the line
XM20 por_n pd_hv VSS VSS sg13_hv_nmos w=2u l=0.45u $ pulls por_n low within 2 ns of pd_hv
XM21 por_n release_b VSS VSS sg13_hv_nmos w=2u l=0.45u $ matches XM20

* clamp ready_core
XM22 ready_core pd_hv VSS VSS sg13_hv_nmos w=1u l=0.45u $ only holds the node, the sequencer is in reset by then

* ready = ready_core AND NOT pd
XM23 ready_nand ready_core VDD VDD sg13_hv_pmos w=1u l=0.4u $ thick oxide on always-on VDD
XM24 ready_nand pd_b VDD VDD sg13_hv_pmos w=1u l=0.4u $ ready is a slow static signal
XM25 ready_nand ready_core nand_mid VSS sg13_hv_nmos w=1u l=0.45u $ stacked pair for the NAND
XM26 nand_mid pd_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ stacked pair for the NAND
XM27 ready ready_nand VSS VSS sg13_hv_nmos w=1u l=0.45u $ drives the ready pin, about 20 fF
XM28 ready ready_nand VDD VDD sg13_hv_pmos w=2u l=0.4u $ twice XM27
* wire load estimate
Cwire_y y VSS 2f $ latch node, a few um inside the cell
Cwire_x x VSS 2f $ latch node, a few um inside the cell
Cwire_por por_n VSS 50f $ reset line to the sequencer
Cwire_ready_core ready_core VSS 5f $ from the sequencer's ready flip-flop
.ends pwrctl
