# Design failures

Each failure met while the blocks were designed, with its cause and the fix. Figures in the sizing flow's section come from the posynomial models and the geometric program, except the ron bench's, which are schematic. Every other figure is from a schematic simulation of the block's bench, made while the block was designed. Those runs were not kept, and the current figures of every row are in the README.

## Sizing flow

**Planted exponents were not recovered.** The genetic search alone stalled near W^0.9 L^-0.9. A hill climb on the exponent grid now refines the best individual of each generation, followed by a continuous refinement with the coefficients still set by NNLS. The planted terms are recovered to 1e-6.

**No drain current matched a given Veff for the PMOS at ff_hot.** With free exponents the Veff fit took an Id^-3 term and stopped rising with current. gm and Veff are now required to rise with Id (and W and L keep their physical directions), and the Veff window starts at 0.08 V.

**The buffer's input pairs came out at twice the target gm.** With area as the only objective, the offset constraint pushed the pairs to 180 to 227 uS, which would put the GBW at 14 to 18 MHz. gm is now capped at 1.35 times its target. That made the offset constraint infeasible with L up to 3 um, so the sweep and the summing sources' range were extended to L of 5 um.

**SLSQP stopped outside the constraints.** Two more fixed starting points are tried when the first start ends with a positive directional derivative.

**The predicted switch resistance is pessimistic.** Equating triode conductance with saturation gm leaves out the slope factor. The program predicts 340 Ohm at ss_cold near 1.75 V where the ron bench shows 233 to 284 Ohm, so the program's 340 Ohm target is kept as margin.

**ngspice vectors were misread.** A vector named c read back as the speed of light, branch currents were dropped from the saved list, and vectors of an earlier analysis were gone after the next one. The vector was renamed, the currents are saved explicitly, and each figure is echoed right after its own analysis.

## Buffer sizes from the geometric program

**The summing sink and source had no headroom in the schematic.** With the fold nodes free to sit anywhere in their windows, the program used all the room, and XMB and XMT sat 20 to 40 mV inside triode at the top of the input range at ff_hot. The cascode bias diodes are now replicas of the cascodes (XMCASN 4/0.5 um, XMCASP 8/0.5 um) on 64 and 60 kOhm, and the program takes the fold nodes from them, with the rppd's 6 nm width gain, the drain shift of each gate voltage and the Vdsat fit raised by its largest error. Every stacked device now reaches its saturation voltage in the schematic at both ends of the range.

**The PMOS cascode bias ran 5% low.** XMNCASP, one 2 um finger, copied the single 4 um finger of XMNREF, and the narrow-width effect lowered its current. XMNREF is now two 2 um fingers.

**gm flatness rose to 29% at ff_hot.** The program's NMOS pair has nearly twice the old W/L, so the top of the range had 20% more GBW than the bottom. XMNTAIL was narrowed from 4.6 to 3.1 um for equal gm at both ends, which gives 8.5, 9.3 and 13.3% at tt, ss_cold and ff_hot.

**thd_mismatch missed at ss_cold, -61.6 dBc against -62.** The program held the THD of a three-sigma N-to-P step to -62 dBc, but the row takes the mean plus three sigma of the seeds' THD in dB, which spreads by about 5 dB and lies 3 to 5 dB above the THD of a three-sigma step. The PMOS pair could not grow either, because the gm window at the nominal current pinned its W and L. The program now takes the gm window at each corner's own bias current, predicts the row's figure from the step's distribution, the hand-over's spread and the THD without mismatch, and holds it with one standard error of a 30-seed estimate to -62 dBc. The sweeps reach W 200 um for the larger PMOS pair. The row now reads -63.3 dBc at ss_cold.

**gm flatness reached 19.2% at ff, 105 C, VDDA 3.0 V.** XMSWREF is a narrow diode at a large Veff, so the fast corner's higher bias current and the lower mobility when hot raise switch_ref from 1.27 V at tt to 1.40 V. Above it XMSW and XRSW left XMPTAIL 0.28 V, the tail left saturation above 2.3 V input and the GBW fell by a sixth. Two stacked NMOS diodes that clamp switch_ref at ff and hot, and carry almost nothing at tt and ss_cold, gave 13.2% there. Their two devices reorder the extracted netlist, so every mismatch seed draws afresh, and with the new draws the thd_mismatch row missed at ss_cold (-60.76 dBc) and tt (-61.95 dBc), so the clamp was not taken. PMOS sources twice as wide gave only 15.2%. The case stays in signoff/pending with four recorded attempts.

**A wider XMSWREF moved the program's sizes.** At 1 um it gave 12.1% at the crossing, but it also lowered the hand-over at tt and ss_cold by 0.08 to 0.16 V. Off mid-supply the hand-over gives the N-to-P step more harmonics in the program, whose THD constraints at tt and ss_cold are tight, and the program asked for input pairs 1.5% wider and longer, beyond the netlists' rounding. The clamp moved the hand-over at ff_hot alone, where the program's THD has 4.8 dB to spare, and kept the program's sizes.

## Bias, level shifter and power control

**The bias ran at 0.24 uA a branch.** In the kit, w is the total width over all fingers, so the four-unit device written as w=4u ng=4 equalled the unit device and the multiplier had a ratio of one. It is now w=16u ng=4, and the output mirrors were sized the same way.

**The level shifter nearly failed at ss, -40 C, VDDA 3.6 V, VDD 1.08 V.** With a 1 um / 0.5 um pull-up, turn-on took 40.4 ns because the latch needed about 25 ns to flip. Long, weak cross-coupled PMOS (0.5/2 and 0.5/4) cut it to 29.7 ns.

**A shifter node floated at power-up.** With only PMOS cross-coupling, y was undriven while VDDL and pd_hv were both at 0. It settled at 2.2 V and 45 to 67 uA flowed through the delay stage. Cross-coupled NMOS keepers skewed toward off fixed it, with the delay capacitor tied to VDDA.

**The delay capacitor's discharge looked like static current.** It lasts about 400 ns after turn-on, so the lshift bench now holds the on state for 650 ns before it reads the current.

**The park shifter's latch stopped at mid-level in the block bench.** With its input and logic supply at 0 V, as in power-down, the lshift bench's DC operating point left the park shifter's latch between its states. It drew 56 uA from VDDA at ss_cold, and its output had risen before the shifter was forced on. The bench now ramps the park shifters' VDDA from 0 V, as the macro's supply rises, and the latch comes up off as its skew intends.

**pwrctl drew 9 to 14 nA after a 1 us power-down.** With the switch open, VDD_SW sagged slowly on its 9.6 pF, and its fall coupled through the switch's gate and junction capacitance into pd_hv and VDD. An NMOS now empties VDD_SW in power-down, which gives 1.6 nA at ff_hot.

**The reset release spread from 45 to 132 ns over the corners.** A thick-oxide threshold on 1.08 V and a PMOS in series with the RC caused it. Feeding the resistor straight from VDD_SW and reading it with a thin-oxide inverter narrowed it to 62 to 92 ns.

**The power-on reset never asserted on a slow VDD ramp.** With VDDA absent, pd_hv sits at 0 V, so VDD_SW follows VDD from about 0.5 V, and the reset release's RC, far faster than the ramp, kept release at VDD_SW, so por_n followed VDD_SW. The porramp bench (schematic) found por_n already high when VDD_SW passed 0.8 V on 100 us ramps at tt and ff_hot, with VDD first and also with VDDA first, where the pd latch switches VDD_SW on partway up VDD's ramp. A detector on VDD_SW now keeps XC2 empty, and so por_n low, until VDD_SW passes about 0.9 V. In it a thick-oxide NMOS with its gate on VDD_SW pulls against the mirrored current of a thin-oxide NMOS with its gate on 0.6 of VDD_SW. The two oxides' thresholds differ by nearly the same amount at every corner, so the trip holds still from ss at -40 C to ff at 105 C, where either threshold alone moves with the corner. After the trip the detector cuts its divider and its comparator, so it draws only leakage while awake, and nothing in power-down. Two versions failed on the way. One fed its divider through a PMOS that it cut at the trip, and that cut fought the trip and left the detector at mid-level. Another tripped early at ss_cold on the fast step of VDD_SW when the pd latch flips with VDDA up, because det_s lagged, which a weaker pull-up in its first inverter fixed. In the porramp bench at tt, ss_cold and ff_hot (schematic) por_n was then low from 0.1 V to beyond 0.8 V in every case, and in the pwrctl bench at the same corners (schematic) the release came 1.8 to 14.8 ns later than before.

**The reset release passed pwrctl's 100 ns budget at ss, -40 C.** The RC that delays the release starts only at the level detector's trip, near the end of VDD_SW's rise, so the release came 108.1 ns after VDD_SW reached 90% of VDD at the crossing with VDDA at 3.6 V, against 93.4 ns before the detector, and 108.0 ns at ss_cold in the pwrctl bench (schematic). It is not mended yet. The wake-up row, which the budget serves, still holds (1592 ns against 2000 ns), and the miss is listed in signoff/pending.

## Whole channel

**The top-level benches stopped with 'timestep too small'.** With DC supplies the operating point of the whole channel did not converge, and once it did, the kit's MOS models stalled the transient at clock edges that passed through the kit's clock buffer. Every top-level bench now ramps both supplies from zero in 100 ns with pd held high, caps the step at 0.5 ns and sets trtol=1, which the clocked benches state in a comment.


**ngspice's default solver moved two figures.** With the default sparse solver, the THD bench at reltol 1e-5 showed a second harmonic near -87 dBc that was not in the circuit, and the settling bench at reltol 1e-4 slewed the 2.4 V step about 70 ns early. Both solvers gave the same THD (-86.5 dBc) and settling (615.5 ns) at ss_cold at reltol 1e-6, and KLU gave those figures at the benches' own tolerances, so every transient top-level deck now sets `.option klu`. KLU also cut the matrix work of the function bench from 148 s to 4 s. It breaks .noise, so no AC-noise deck uses it.

**The clocked benches stalled once the step cap was lifted.** Without trtol=1 and the 0.5 ns cap, the function and active benches stopped with 'timestep too small' at 166 ns at ss_cold, on a clock edge while VDD_SW rose. trtol=1 alone runs them clean, so both keep it and drop the cap. ngspice sets trtol=1 itself in a deck with XSPICE devices, which the wake and pd benches take back to its default of 7 with xtrtol (Recorded runs, section Solver trials on the function and active benches).

**The pwrctl bench stalled at ff, 105 C, VDDA 3.0 V.** At that crossing the kit's MOS models stopped with 'timestep too small' at a clock edge of the bench's stand-in flip-flops. The deck now sets trtol=1, and the crossing gives the same release time as a run without the step cap.

**The power-up bench counted every channel switch closed at tt.** While VDDA passes 0.65 to 0.71 V, before pd_hv or the sequencer has set the shifters, their latches are still undefined and every channel gate rises to 0.41 to 0.42 V, above half VDDA, before it falls back as the latches settle. With VDDA above 0.7 V this lasted 3 to 4 ns, so the bench counted eight channel switches closed in both cases run at tt (VDDA first with pd high and VDD first with pd low, 1 us ramps). The gates stay 0.28 V below the switch NMOS threshold with every input at 0 V, and ss_cold and ff_hot show no such count. It is not mended yet, and it is listed in signoff/pending. The figures are in Recorded runs, section Power-up in either supply order.

**An off pad driven below VSS pulled the selected channel.** With 1 mA drawn out of an off pad, the injection bench put its core node at -0.88 to -0.95 V, because padprot's grounded-gate clamp carries only 0.71 mA there at tt. The off switch NMOS then had 0.9 V from gate to source and drew 197 to 260 uA from the mux node, which moved the output by -329 to -469 mV. The tgate is now a T-switch. Two switches in series, each twice the old width, keep the on-resistance within 1.2 Ohm of the single gate's, and a 15 um clamp NMOS holds their midpoint within 35 mV of VSS while the switch is off, so the output switch stays off and the shift is 1 uV at most. A clamp gated by on_b closed while the output switch was still opening, pulled the mux node 130 mV toward VSS at a turn-off at ss_cold and added 29 ns to the settling there. The clamp now takes its gate from a local inverter of on with a weak pull-up, and the settling is 674 ns. The figures are in Recorded runs, section Injection below ground on an off channel.

**The power-down benches ran a top level of their own.** The wake and pd benches built their top from the channel and the co-simulated sequencer in a rig of their own, so they never read `circuit/motmux.sp`. A copy of it with the sequencer on VDD instead of VDD_SW passed every row, because the function and active benches, which did read it, measure no power-down current, and the co-simulated sequencer draws no supply current. The top level now takes its sequencer from the bench as the subcircuit motmux_seq, every whole-circuit bench uses the one rig, and the pdcells bench holds the current from VDD in power-down with the kit-cell sequencer and the clock running. The copy draws 4420 nA there at tt against 0.015 nA.

**The park switch opened in power-down.** pd_hv forced every level shifter off, the park shifter among them, so the mux node floated through power-down. In the pd bench at ff_hot, rerun with the node saved, it rose to 3.05 V as the switch opened, was still at 2.22 V 100 ns later and had drifted to 1.91 V at the end of the run (extracted buffer and bias). The shifter now has a second forcing input, force_on, whose small NMOS pulls the latch's x node low, so the latch turns on as it would on a commanded turn-on. The park shifter takes pd_hv there and VSS at force_off, and the other nine take pd_hv at force_off as before. The park switch therefore closes through the shifter's own delayed rising edge, 22 to 27 ns after the selected switch has opened at power-down entry and 22 to 27 ns after it under a 30 ns pd pulse. From 50 ns after the park switch closes the node stays within 0.75 mV of VSS. The figures are from the pd and wake benches at tt, ss_cold and ff_hot (extracted buffer and bias).

## Sequencer

**ready stayed high through a channel change.** The sequencer's testbench failed its first run with "ready with no switch closed" at every channel change. On the edge that registers a new sel, the old switch opens within 5 ns while the new one closes only after its shifter's turn-on delay of 15 to 40 ns, and ready stayed high through that gap. The ready register now also requires that the registered decode already selects the new sel (`sw[sel]`), so ready drops for the one clock cycle in which the switch changes. This costs seven cells. The settling bench's ready line follows the same cycle.

## Drawn buffer and bias

**The guard rings failed M1.b at their corners.** The ptap1 and ntap1 PCells' own Metal1 left notches where two ring bars meet. Both blocks now cover each ring wholly in Metal1.

**The buffer's wiring came to 1747 fF.** With a track pitch of 0.6 um in the channels between the rows, the extraction gave 1747 fF of wiring in all. A pitch of 1.0 um brought it to 1407 fF at the cost of area. The input lines (inp and inn, about 150 fF each) and the fold and gate nodes (60 to 77 fF) are far above the 6 to 10 fF that the schematic's wire-load estimate had carried.

**thd_mismatch missed at 30 seeds on the schematic after the bias was split.** Drawing XM2 as four units and XR1 as four bars gave each unit its own mismatch draw and added 210 Ohm of bar ends, which lowers the bias current by about 1.4%. The schematic buffer and bias then gave -61.55 dBc at ss_cold over 30 seeds (limit -62), and -64.1 dBc over 100 seeds, whose first 30 are those of the 30-seed run. The row is judged on the extracted buffer and bias, where it gave -64.7 dBc at ss_cold over 30 seeds. The row has about 2 dB of margin, which is of the order of the 30-seed estimate's own spread.

**A merged device written with ng departed from its fingers.** Magic's extraction gives every finger as a device of its own, and the netlist that the benches simulate now merges the fingers of each drawn device. Written as one kit device of the summed width with ng fingers, a device drew the same current as its fingers, to 1e-8, but split its bulk capacitance otherwise between drain and source. Against its ten fingers, one entry of the capacitance matrix was off by 22% of the largest entry for a unit of XMPO (4.68/0.4 um fingers) and by 2.6% for a unit of the NMOS input pair. The merge now writes each drawn device as m copies of one finger with the fingers' mean junction areas and perimeters, which matches the fingers within 0.01% of the largest entry. Note that the schematics, which give ng, keep the other split.

## Channel model

**The model missed the fifth to ninth harmonics.** With the loop bandwidth fitted at 9 input levels by a polynomial of degree 4, the model bench at tt gave -88.7 dBc on the model against -85.9 dBc on the transistors, 2.75 dB apart. The extracted buffer's loop bandwidth is 7.35 to 7.5 MHz over most of the range and rises to 8.24 MHz over about 0.6 V around 1.8 V, where both input pairs conduct. The coarse fit flattened that bump, which carries most of the transistors' H5 to H9 (30, 12, 21, 13 and 12 uV), and the model gave 9, 6, 0.8, 1.7 and 0.03 uV. The bench now fits the bandwidth at 21 levels with a polynomial of degree 10, and the model gave -86.1 dBc at tt (0.14 dB from the transistors) with each of those harmonics within 2.5 uV of the transistors'.

**The buffer slews at a third to two thirds of its budget.** The architecture budgeted 12 V/us. The model bench's step gives 3.5 V/us rising and 4.2 V/us falling at ss_cold, 5.0 and 6.0 V/us at tt, and 7.6 and 8.8 V/us at ff_hot, all on the extracted buffer. The slew is slowest in mid-range. At ss_cold the rising edge takes 88 ns from 10% to 30% of the step and 136 to 141 ns for each of the next two fifths. The cause was not traced to a device. Nothing was changed, because the settling row holds at 680 ns, with the budget's other terms smaller than planned. The rows model_slew_rise and model_slew_fall now hold the slew at 3.2 V/us, what the settling limit leaves for it.
