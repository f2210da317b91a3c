* motmux rail-to-rail buffer
.subckt buffer inp inn out en en_b park ibn ibp VDDA VSS

* bias references
XMPREF ibn ibn VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2 $ 10 uA sunk by ibn, 1.0 V below VDDA
XMNREF ibp ibp VSS VSS sg13_hv_nmos w=4u l=3u ng=2 $ 10 uA sourced by ibp, 1.0 V above VSS; 2 um fingers like its 2 um copies, which narrow-width error kept 5% low

* pmos current sources
XMPTAIL tail_p ibn VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4 $ 20 uA tail, twice the reference
XMPSTACK ab_n ibn VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1 $ 5 uA into the nmos class-AB stack
XMPCASN cas_n ibn VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1 $ 5 uA into the nmos cascode bias
XMPSW switch_ref ibn VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1 $ 5 uA into the switch reference
XMPBOT bot_ref ibn VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2 $ 10 uA into the summing sink reference

* nmos current sinks
XMNSTACK ab_p ibp VSS VSS sg13_hv_nmos w=2u l=3u ng=1 $ 5 uA out of the pmos class-AB stack
XMNCASP cas_p ibp VSS VSS sg13_hv_nmos w=2u l=3u ng=1 $ 5 uA out of the pmos cascode bias

* input pairs
* Each pair device is two units in an ABBA row, so every unit draws its own mismatch.
XMN1_1 fold_top_left inn tail_n VSS sg13_hv_nmos w=45u l=2.85u ng=10 $ half of XMN1, geometric program W 90.30 L 2.84 (Device sizing report), set by the THD of the N-to-P step, the offset and the gm window
XMN2_1 fold_top_right inp tail_n VSS sg13_hv_nmos w=45u l=2.85u ng=10 $ half of XMN2, matched to XMN1
XMN2_2 fold_top_right inp tail_n VSS sg13_hv_nmos w=45u l=2.85u ng=10 $ half of XMN2
XMN1_2 fold_top_left inn tail_n VSS sg13_hv_nmos w=45u l=2.85u ng=10 $ half of XMN1
XMP1_1 fold_bot_left inn tail_p tail_p sg13_hv_pmos w=51.7u l=1.65u ng=11 $ half of XMP1, geometric program W 103.78 L 1.64, set by the THD of the N-to-P step at ss_cold and the offset at ff_hot
XMP2_1 fold_bot_right inp tail_p tail_p sg13_hv_pmos w=51.7u l=1.65u ng=11 $ half of XMP2, matched to XMP1
XMP2_2 fold_bot_right inp tail_p tail_p sg13_hv_pmos w=51.7u l=1.65u ng=11 $ half of XMP2
XMP1_2 fold_bot_left inn tail_p tail_p sg13_hv_pmos w=51.7u l=1.65u ng=11 $ half of XMP1

* current switch
XRSW tail_p switch_s VSS rppd w=0.5u l=30u $ 15.6 kOhm spreads the hand-over across 0.8 V of input
XMSW switch switch_ref switch_s switch_s sg13_hv_pmos w=10u l=1u ng=1 $ takes the pmos tail as the input rises past switch_ref
XMKEEP switch ibn VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 $ 60 nA keeps the tail mirror's gate defined while the switch is off
XMSWREF switch_ref switch_ref VSS VSS sg13_hv_nmos w=0.5u l=2.5u ng=1 $ 1.26 V at 5 uA puts the hand-over near mid-supply

* Degenerate only the diode side of the tail mirror. The nmos tail then grows
* faster than the switched current, which cancels the gm bump of the two pairs
* in moderate inversion where both conduct.
XMSWD switch switch switch_deg VSS sg13_hv_nmos w=16u l=4u ng=2 $ mirror input, runs below the tail's current density
XRSWD switch_deg VSS VSS rppd w=0.5u l=24u $ 12.5 kOhm sets the bend of the tail current
XMNTAIL tail_n switch VSS VSS sg13_hv_nmos w=3.1u l=4u ng=2 $ 15 uA at full hand-over, sized for equal gm at both ends

* summing sinks
XMBREF bot_ref bot_ref bot_ref_s VSS sg13_hv_nmos w=4.32u l=1.25u ng=2 $ 0.4 of a sink at its length, so at the sinks' current density
XRBREF bot_ref_s VSS VSS rppd w=1u l=31u $ 8.1 kOhm, 2.5 times the sinks' degeneration
XMB1_1 fold_bot_left bot_ref bot_left_s VSS sg13_hv_nmos w=5.4u l=1.25u ng=2 $ half of XMB1, which sinks 25 uA; geometric program W 10.81 L 1.25, set by its headroom at ss_cold, 2.7 V input
XMB1_2 fold_bot_left bot_ref bot_left_s VSS sg13_hv_nmos w=5.4u l=1.25u ng=2 $ half of XMB1, in the sinks' ABBA row
XRB1 bot_left_s VSS VSS rppd w=4u l=49.2u $ 3.2 kOhm cuts the sink's offset share; 4 um wide to match to 0.1%
XMB2_1 fold_bot_right bot_ref bot_right_s VSS sg13_hv_nmos w=5.4u l=1.25u ng=2 $ half of XMB2, matched to XMB1
XMB2_2 fold_bot_right bot_ref bot_right_s VSS sg13_hv_nmos w=5.4u l=1.25u ng=2 $ half of XMB2
XRB2 bot_right_s VSS VSS rppd w=4u l=49.2u $ matched to XRB1

* nmos cascodes
XMCN1 float_n cas_n fold_bot_left VSS sg13_hv_nmos w=20u l=0.5u ng=2 $ low Vdsat keeps gate_n free at ff_hot
XMCN2 gate_n cas_n fold_bot_right VSS sg13_hv_nmos w=20u l=0.5u ng=2 $ matched to XMCN1
XMCASN cas_n cas_n cas_n_s VSS sg13_hv_nmos w=4u l=0.5u ng=2 $ replica of a cascode at its density with the whole sink current, so fold_bot sits near the resistor's drop
* The two long cascode resistors are drawn as three straight units in series to fit the resistor row.
XRCASN_1 cas_n_s cas_n_r1 VSS rppd w=0.5u l=41.665u $ a third of 64 kOhm, which puts fold_bot about 0.33 V up at tt and 0.43 V at ff_hot
XRCASN_2 cas_n_r1 cas_n_r2 VSS rppd w=0.5u l=41.665u $ a third of XRCASN
XRCASN_3 cas_n_r2 VSS VSS rppd w=0.5u l=41.665u $ a third of XRCASN

* summing mirror
XRT1 VDDA top_left_s VSS rppd w=4u l=36u $ 2.3 kOhm, 80 mV at 35 uA; 4 um wide to match to 0.1%
XMT1_1 fold_top_left float_p top_left_s VDDA sg13_hv_pmos w=18.8u l=1.25u ng=4 $ half of XMT1, geometric program W 37.63 L 1.23, set by its headroom at ff_hot, 3.3 V input
XMT1_2 fold_top_left float_p top_left_s VDDA sg13_hv_pmos w=18.8u l=1.25u ng=4 $ half of XMT1, in the mirror's ABBA row
XRT2 VDDA top_right_s VSS rppd w=4u l=36u $ matched to XRT1
XMT2_1 fold_top_right float_p top_right_s VDDA sg13_hv_pmos w=18.8u l=1.25u ng=4 $ half of XMT2, matched to XMT1
XMT2_2 fold_top_right float_p top_right_s VDDA sg13_hv_pmos w=18.8u l=1.25u ng=4 $ half of XMT2

* pmos cascodes
XMCP1 float_p cas_p fold_top_left VDDA sg13_hv_pmos w=40u l=0.5u ng=2 $ low Vdsat keeps gate_p free at ff_hot
XMCP2 gate_p cas_p fold_top_right VDDA sg13_hv_pmos w=40u l=0.5u ng=2 $ matched to XMCP1
XRCASP_1 VDDA cas_p_r1 VSS rppd w=0.5u l=38.835u $ a third of 60 kOhm, which puts fold_top about 0.33 V down at tt and 0.41 V at ff_hot
XRCASP_2 cas_p_r1 cas_p_r2 VSS rppd w=0.5u l=38.835u $ a third of XRCASP
XRCASP_3 cas_p_r2 cas_p_s VSS rppd w=0.5u l=38.835u $ a third of XRCASP
XMCASP cas_p cas_p cas_p_s VDDA sg13_hv_pmos w=8u l=0.5u ng=2 $ replica of a cascode, as XMCASN

* floating current source
XMFN float_p ab_n float_n VSS sg13_hv_nmos w=8u l=0.5u ng=1 $ twice XMABN, carries the whole left branch at gate_n's level

* class-AB control
XMABP gate_n ab_p gate_p VDDA sg13_hv_pmos w=10u l=0.5u ng=1 $ wide, so that the output current varies little with the branch current
XMABN gate_p ab_n gate_n VSS sg13_hv_nmos w=4u l=0.5u ng=1 $ nmos side of the translinear loop, with XMD2N

* class-AB bias stacks
XMD1P stack_p stack_p VDDA VDDA sg13_hv_pmos w=3.2u l=0.4u ng=1 $ XMPO over 14.6, sets 80 uA of quiescent current
XMD2P ab_p ab_p stack_p VDDA sg13_hv_pmos w=5u l=0.5u ng=1 $ XMABP over 2
XMD1N stack_n stack_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ XMNO over 14.8
XMD2N ab_n ab_n stack_n VSS sg13_hv_nmos w=2u l=0.5u ng=1 $ XMABN over 2

* output stage
XMPO out gate_p VDDA VDDA sg13_hv_pmos w=46.8u l=0.4u ng=10 $ geometric program W 46.58 L 0.40, set by the output pole at ff_hot
XMNO out gate_n VSS VSS sg13_hv_nmos w=14.8u l=0.45u ng=4 $ geometric program W 14.80 L 0.45, set by the output pole at ff_hot

* miller compensation
XRZ1 gate_p zero_p VSS rppd w=1u l=10u $ 2.6 kOhm cancels the right-half-plane zero, about 10 degrees
XCM1 zero_p out cap_cmim w=31u l=31u $ 1.44 pF, with XCM2 sets 8 MHz
XRZ2 gate_n zero_n VSS rppd w=1u l=10u $ matched to XRZ1
XCM2 zero_n out cap_cmim w=31u l=31u $ matched to XCM1

* park switch
XMPARK inp park VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ about 0.7 kOhm, empties the mux node in a few ns

* power-down clamps
XMOFFREFP ibn en VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ turns every pmos source off
XMOFFREFN ibp en_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ turns every nmos sink off
XMOFFGP gate_p en VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ holds XMPO off, out high impedance
XMOFFGN gate_n en_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ holds XMNO off

* Tie the gates that only leakage would define in power-down. Left floating, they
* let XMABN conduct between the two gate clamps, and the operating point of the
* whole channel stops converging at tt.
XMOFFABP ab_p en VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ pmos class-AB control gate
XMOFFABN ab_n en_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ nmos class-AB control gate, else XMABN joins the two gate clamps
XMOFFMIR float_p en VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ summing mirror gate
.ends buffer
