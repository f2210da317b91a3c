Design review
=============

The plan was reviewed before design work from the requirements and the plan
alone. Each finding below was worked through as a concrete case, and the plan
was fixed before the circuits were drawn up. A second reading of the plan
added cases S1 to S4, a reading of the first cut added D1 to D8 and E1 to
E4, and a reading of the drawn core added F1 to F9. The figures in the
failing-case column are the review's own estimates from the plan, not
simulated here. The last column names the bench or run that covers each
case, or says why there is none yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain complementary input pair doubles its gm where both pairs
       conduct. At tt with 2.4 Vpp at 10 kHz the follower's lag then changes
       near mid-supply, which gives -65 to -71 dBc, and a model with one
       bandwidth misses it by 9 to 15 dB.
     - High
     - Constant-gm input stage with a current switch, gm within 15% from
       0.3 V to VDDA-0.3 V. The model's bandwidth is a function of the input
       level.
     - gm_flatness row from the stability bench over every input level, thd
       row, and the model_agreement row (0.11 to 0.30 dB in the clean-clone
       CI run of commit 925d049), whose model fits the loop bandwidth at 21
       input levels.
   * - R2
     - The sequencer's kit flip-flops leak 14 to 20 nA each at ff_hot, so an
       always-on sequencer alone exceeds the 200 nA power-down limit.
     - High
     - The sequencer runs on VDD_SW, which pwrctl switches off in power-down.
       pd_hv forces every shifter off, and a power-on reset restarts the
       sequencer.
     - pd_current row at ff_hot. The synthesised logic's leakage at ff_hot is
       recorded in Recorded runs, section Sequencer leakage (seqleak bench).
   * - R3
     - With the 16 MHz clock running in power-down, each clocked flip-flop
       draws 0.3 to 0.46 uA, so the limit is met only with the clock stopped.
     - High
     - The clock keeps running in the pd and wake benches. With VDD_SW off it
       toggles no powered node.
     - pd_current and wakeup rows, both with the clock running, and the
       pd_current_logic row with the kit-cell sequencer (F1).
   * - R4
     - The summing current sources run at up to twice the input pair's gm,
       which puts the offset near 17 mV at ss_cold with 0.3 V input.
     - High
     - Design target 7 mV at each input. The summing sources are degenerated
       and the geometric program's offset constraint uses the real gm ratios
       and every mismatch term.
     - offset row, 30 seeds at 0.3, 1.5, 1.65, 1.8 and 2.7 V at every
       corner. Recorded runs, section Offset with 300 samples.
   * - R5
     - With VDDA rising before VDD, the latch shifters settle at random, so two
       switches can close and short two pads.
     - Medium
     - Every VDDA-side latch is skewed to power up off, and the datasheet
       requires pd high until both supplies are up.
     - Power-up bench outside CI (make powerup), in Recorded runs, section
       Power-up in either supply order. With VDD first on a slow ramp and
       pd low the power-on reset did not assert. pwrctl now holds it until
       VDD_SW passes about 0.9 V, shown by the porramp bench in Recorded
       runs, section Power-on reset on slow supply ramps.
   * - R6
     - pd asserted in ON with the input at 2.7 V closes the park switch while
       the channel is still closed, drawing about 0.9 mA from the pad.
     - Medium
     - The park switch is a tenth break-before-make line. pd_hv forces its
       shifter on through the shifter's delayed rising edge, so the park
       switch closes after the channel has opened and holds the mux node at
       VSS through power-down.
     - pd bench prints the input disturbance at entry, and its rows
       pd_entry_gap and pd_mux_parked hold the entry gap and the parked mux
       node. The wake bench's row pd_pulse_gap holds the gap under a 30 ns pd
       pulse. settle bench prints the break-before-make gap.
   * - R7
     - At ss, -40 C, VDDA 3.6 V and VDD 1.08 V the shifter's input NMOS may
       not overcome the stronger PMOS latch, so break-before-make fails first.
     - Medium
     - The shifter's flip and turn-off are required at that crossing and at
       ff, 105 C, VDDA 3.0 V, VDD 1.32 V.
     - lshift bench at both crossings, run outside CI and recorded in
       Recorded runs, section Level-shifter supply crossings.
   * - R8
     - A running clock puts 3,200 edges in each 10 kHz period, so each THD run
       takes over 20 minutes.
     - Low
     - The THD, crosstalk and model benches stop the clock once ready is high,
       and say so.
     - CI wall time, recorded in the README.
   * - S1
     - The N-to-P offset step across the input transition has a three-sigma
       value near 4 mV, which gives about -60 dBc, while the thd row runs
       without mismatch and the offset row judges each input alone.
     - High
     - The buffer's THD is simulated with 30 mismatch seeds and held to
       -62 dBc at three sigma, and the input pairs are sized for it.
     - thd_mismatch row of the project (buffer and bias, 30 seeds at each
       of tt, ss_cold and ff_hot).
   * - S2
     - A 30 ns pd pulse between clock edges restarts the analog blocks while
       the sequencer stays in ON with ready high, so the ADC converts an
       unsettled output.
     - High
     - pd asserts the sequencer's reset asynchronously. pwrctl holds por_n low
       from pd_hv until VDD_SW is up and a delay has passed, so even a short
       pulse gives a full restart.
     - pd_pulse row of the project (wake bench, short-pulse case), and the
       logic_bench row, whose testbench checks a restart after every pd
       pulse, many of them shorter than a clock period.
   * - S3
     - THD, settling and wake-up are judged only on the schematic buffer and
       bias, although both are drawn, so a slow tail from layout capacitance
       would go unseen.
     - Medium
     - Once drawn, the top-level benches instantiate the extracted buffer and
       bias and label those figures as extracted.
     - Every row of signoff/motmux.toml that simulates the buffer or the
       bias (thd, thd_mismatch, settling, crosstalk, wakeup, pd_current,
       active_current, offset, function_tt, function, stability, startup,
       startup_dip, pd_pulse, pd_pulse_cells, ready_isolation) runs their
       extracted netlists, and the stability and startup rows of
       signoff/buffer.toml and signoff/bias.toml do too.
   * - S4
     - ready comes straight from the sequencer on VDD_SW, so it floats in
       power-down and the microcontroller's always-on input can read it high.
     - Medium
     - ready passes through an isolation gate on always-on VDD in pwrctl,
       forced low by pd, with its input clamped low in power-down.
     - ready_isolation row of the project (pd bench).

Review of the first cut
-----------------------

The landed first cut was read device by device and bench by bench, with its
clean-clone CI run. The cases below are that reading's, and the last column
names what now covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The wake bench read the lowest ready from 2430 ns, while pd was still
       high and the isolation gate held ready low, so a sequencer that ignored
       the pulse still passed the pd_pulse row.
     - High
     - ready is read only after pd has fallen. It must stay low through the
       reset release, the synchroniser and the wake count, and be high again
       afterwards.
     - pd_pulse row (wake bench, sequencer under d_cosim) and pd_pulse_cells
       row (active bench, kit-cell sequencer). Recorded runs, section The pd
       pulse row against a sequencer that ignores pd.
   * - D2
     - The settling measurement took the last sample as the final value, so
       an output that never moved read as settled in 0 ns, and a dead output
       read as excellent crosstalk.
     - High
     - Every settling window names its target and fails more than 9 mV from
       it or when it has not settled 100 ns before its end. Each wake window
       is judged alone. The crosstalk measurement requires ready high and the
       output within 9 mV of the selected input.
     - settling, wakeup and crosstalk rows. Tests of the measurement module
       (an output that never moves, one that settles to the wrong level, a
       dead crosstalk output, ready low).
   * - D3
     - The phase margin was taken at three of the thirteen input levels, so
       the hand-over where both pairs conduct was left out.
     - Medium
     - The figure is the lowest margin over every level, and a level with no
       unity-gain crossing fails.
     - stability row.
   * - D4
     - The offset mismatch run covered tt alone and one mid-supply level,
       while the sizing program's worst three sigma lies at ff_hot.
     - Medium
     - The offset row runs at tt, ss_cold and ff_hot at 0.3, 1.5, 1.65, 1.8
       and 2.7 V.
     - offset row. Recorded runs, section Offset with 300 samples.
   * - D5
     - The bias's start-up kick was charged only while en was low, so a bias
       that stopped during a supply dip while enabled could stay off until the
       next power-down.
     - High
     - The start-up bench dips VDDA to 2.4 V and back while enabled and
       requires recovery within 500 ns. The bias rides through the dip at
       every corner, its current sagging to 75 to 85%, so it was not
       changed. The kick still re-arms only in power-down, so an outage
       that drains the multiplier's nodes while enabled is not covered.
     - startup_dip row of the project (18 to 22 ns), and the crossings
       in Recorded runs, section Block benches at the crossings.
   * - D6
     - The buffer's input pairs and summing sources were 4.6 to 6 times the
       geometric program's areas, set by hand for the N-to-P offset step and
       the cascode headroom at ff_hot, which the program did not know.
     - Medium
     - Both constraints are in the program, the netlist carries its sizes,
       and the sizing report lists the program's and the netlist's sizes.
     - Sizing tests compare the report with circuit/buffer.sp.
   * - D7
     - CI took 280 CPU-minutes, about 140 minutes on two cores against CI's
       limit of 120.
     - High
     - The benches in which the sequencer does not act drive the shifters
       from kit cells, the wake and pd benches run the synthesised sequencer
       under d_cosim, idle time is cut, and the clocked decks use the KLU
       solver.
     - CI's own cost, printed at the end of every run and recorded in the
       README. Each bench's time is in Recorded runs, section Bench times.
   * - D8
     - About 1 mA injected below ground on an unselected pad turns its open
       switch NMOS on and pulls the mux node by 25 to 75 mV.
     - Medium
     - A T-switch with its midpoint clamped to VSS while open, with an
       injection bench. Made, with the clamp's gate driven by a local
       inverter of on so that the clamp closes after the switches open.
     - The project's injection row, which holds the output's shift within
       1 mV at every corner. Recorded runs, section Injection below ground
       on an off channel.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The function bench alone took 30 minutes at ss_cold.
     - High
     - Each channel dwells 250 ns, and the deck runs on the KLU solver.
     - CI's cost and Recorded runs, section Bench times.
   * - E2
     - A running clock keeps the wake and pd benches' step count whatever
       form the sequencer takes.
     - Medium
     - Their sequencer runs under d_cosim, which leaves the analog devices
       alone to be solved, and the idle time between windows is cut.
     - Recorded runs, section Bench times.
   * - E3
     - The logic rows waited behind the layout and the model.
     - Low
     - The logic's bench, reset test and flow depend only on the corners
       being closed.
     - logic_bench, logic_reset, logic_setup_slack, logic_hold_slack and
       logic_route rows, built before the layout.
   * - E4
     - A fault that patches a drawn block's schematic stops being caught once
       signoff simulates the extracted netlist.
     - Medium
     - A fault in a drawn block patches its layout script too.
     - The bias start-up fault patches layout/bias.py and circuit/bias.sp
       together and draws the bias again, caught by the startup row of
       signoff/bias.toml.

Review of the drawn core
------------------------

The landed macro was read netlist by netlist and bench by bench with its
clean-clone CI run, looking for what a passing row could hide, and the
settling and wake-up waveforms at ss_cold were read. F6 to F9 are later work
and stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The wake and pd benches wired their own top level, so they never read
       circuit/motmux.sp, and a copy of it with the sequencer on VDD instead
       of VDD_SW passed every row.
     - High
     - circuit/motmux.sp is the only top level. It instantiates motmux_seq,
       which each bench supplies as the kit-cell netlist, the d_cosim
       wrapper (bench/seq_cosim.sp) or a stand-in with static outputs
       (bench/seq_static.sp). Every whole-circuit bench uses the one rig in
       bench/harness.sp.
     - pd_current_logic row (pdcells bench, kit-cell sequencer on the top
       level, clock running). The copy with the sequencer on VDD fails it
       with 4420 nA at tt (Recorded runs, section Sequencer powered in
       power-down).
   * - F2
     - pd_hv forced the park shifter off with the others, so the mux node
       floated in power-down (2.87 V at entry, 1.91 V 2.9 us later at
       ff_hot) while the datasheet said it was held at VSS.
     - Medium
     - pd_hv forces the park shifter on through its delayed rising edge, so
       park closes after the channel switch has opened, on entry and under a
       pd pulse.
     - pd_entry_gap, pd_mux_parked and pd_pulse_gap rows, and the lshift
       bench's forced-on case.
   * - F3
     - No row held the input stage's gm within 15% over the input range, and
       at ff, 105 C with VDDA at 3.0 V it is 20.4%.
     - Medium
     - An own row at the three corners from the stability bench. The
       crossing has three recorded attempts.
     - gm_flatness row. Recorded runs, section Block benches at the
       crossings, and signoff/pending.
   * - F4
     - The crossings and the power-up records predate the T-switch, the
       reset's level detector and the parked mux node, and the records named
       a pending power-up state that was not listed.
     - Low
     - Both run again on the present circuit, each section dated with its
       commit. The power-up cases run as separate runs on the cores.
     - Recorded runs, sections Power-up in either supply order and Block
       benches at the crossings.
   * - F5
     - Three wordings of the slew condition, the wake measure's settling
       time one print step early, device comments that did not match
       pwrctl's XM19 and lshift's XM17 and XM18, the stopped clock of the
       thd, crosstalk and settling rows unstated, and a forward-biased well
       junction on a falling channel change.
     - Low
     - One wording (between 30% and 70% of a step from 0.3 V to VDDA-0.3 V),
       the settling time taken at the sample after the last excursion, the
       comments as the devices are, and the datasheet states the stopped
       clock. The settle bench adds a falling change and prints the
       junction's forward bias and current.
     - tests/test_measure.py (settling known answer), the settle bench's
       fall_junction_forward_mv and fall_junction_peak_na, and the
       datasheet's sections Electrical characteristics and Input disturbance
       and charge.
   * - F6
     - thd_mismatch has the thinnest margin of the specification, 2.7 dB at
       ss_cold extracted, with 30 samples estimating three sigma to about
       1 dB.
     - Medium
     - Later work: a goal of -66 dBc at three sigma extracted, from the
       input pairs' N-to-P offset step.
     - Open. thd_mismatch row.
   * - F7
     - ready rises one clock cycle after a channel change, while the output
       needs up to 675 ns at ss_cold to settle.
     - Medium
     - Later work: a mode in which ready waits a settling count. The
       datasheet says to wait the settling time.
     - Open. Datasheet, section Channel selection and ready.
   * - F8
     - The slew rate is about a third of the plan's 12 V/us, and slew takes
       most of the settling and wake-up times.
     - Low
     - Later work: slew toward the plan's figure.
     - Open. model_slew_rise and model_slew_fall rows.
   * - F9
     - `make sizing` from the committed sweeps gave other sizes on another
       machine (XMB1 and XMB2 10.806 against 10.682 um).
     - High
     - Later work: sizes reproducible to the netlist's grid, with CI
       rerunning the sizing.
     - Open. The sixteen-input variant's sizing.
