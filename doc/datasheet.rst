motmux datasheet
================

motmux is an eight-input buffered analog multiplexer hard macro for a microcontroller's SAR ADC on IHP SG13G2. Each of the eight pad inputs passes a secondary protection stage (padprot) and a T-switch onto a common mux node. The T-switch is two transmission gates in series whose midpoint is clamped to VSS while the channel is off, so an unselected pad driven below VSS does not pull the selected channel. A rail-to-rail unity-gain buffer drives the ADC's 5 pF from that node. A wake-up sequencer in the 1.2 V domain releases the bias, counts a pin-set number of clock cycles, closes the selected switch and raises ready. In power-down the sequencer's supply is switched off and the output is high impedance. The analog blocks use the 3.3 V sg13_hv devices, and the logic uses the kit's sg13g2 standard cells.

.. code-block:: text

    in0 --[padprot]--[tgate0]--+
     :        :          :     +-- mux --[buffer]--+-- out (5 pF, SAR ADC)
    in7 --[padprot]--[tgate7]--+   park -^  ^      +-- inn (feedback)
                        ^ on, on_b          |
           [lshift x10: 8 channels, park, enable, break-before-make]
                        ^ sw[7:0], park, en          [bias] <-- en
    clk rst_n sel wake_cycles --> [motmux_seq on VDD_SW] --> [pwrctl: ready isolation] --> ready
    pd --> [pwrctl: pd shifter, VDD_SW switch, power-on reset] --> pd_hv (forces every lshift off but park, which it forces on)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - in0 to in7
     - analog in
     - VDDA
     - channel inputs from the pad ring
   * - out
     - analog out
     - VDDA
     - buffered output to the ADC, high impedance in power-down
   * - clk
     - in
     - VDD
     - 16 MHz clock, which may keep running in power-down
   * - rst_n
     - in
     - VDD
     - asynchronous reset, active low
   * - pd
     - in
     - VDD
     - power-down request, asynchronous, active high
   * - sel0 to sel2
     - in
     - VDD
     - channel select, sampled on the rising clock edge
   * - wake_cycles0 to wake_cycles3
     - in
     - VDD
     - clock cycles from the bias release to the switch closing, 8 by default (0 counts as 1)
   * - ready
     - out
     - VDD
     - high while a switch is closed, low for one clock cycle at a channel change and throughout power-down
   * - VDDA, VDD, VSS
     - supply
     -
     - analog supply, logic supply and one ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Slow (ss_cold)
     - Typical (tt)
     - Fast (ff_hot)
   * - VDDA
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Resistors and capacitors
     - wcs
     - typical
     - bcs

The input range is 0.3 V to VDDA-0.3 V. Every figure below assumes a source of 1 kOhm at each input, the 5 pF of the ADC on out, and a 16 MHz clock.

Electrical characteristics
--------------------------

Every figure in this table comes from the clean-clone CI run of 2026-12-26 on commit be14468, which ran `signoff run` on each configuration in signoff/. The typical figure is the tt corner's, and the minimum and maximum are taken over tt, ss_cold and ff_hot, except for the active current, which the specification sets at tt alone. Where a row takes 30 mismatch seeds, each corner's figure is the row's statistic (mean plus three sigma, or its magnitude for the offset). The view column says what was simulated:

- core: the whole channel, with the buffer and the bias as their extracted layouts (the fingers of each drawn device merged) and padprot, the tgates, the level shifters, pwrctl and the kit's cells as schematics
- extracted: the buffer and the bias alone, as their extracted layouts
- path: the selected channel's padprot and T-switch, seven off channels, and the extracted buffer and bias, without the level shifters and logic
- fit: a parameter of the Verilog-A model, fitted in the model bench to the schematic padprot and tgate and the extracted buffer and bias of the same corner
- model: the model's THD against the transistors' in the same run

.. include:: characteristics.rst

The sequencer's figures come from the same run. The routed sequencer is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate.

The distortion, crosstalk and settling figures are simulated with the clock stopped once ready is high. While a channel is connected the sequencer's outputs are static, so the clock reaches the signal path only by coupling through VDD_SW and the shifters' inputs. A running clock would add about 3,200 edges to each 10 kHz period of the distortion run, which CI's time does not allow. Clock feedthrough at 16 MHz is therefore not part of these three figures. The power-down, wake-up and active-current figures are simulated with the clock running.

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
     - Limit
     - View
   * - Testbench failures over 16,000 cycles, RTL and netlist
     - 0
     - 0
     - logic
   * - Unknown outputs after each reset, RTL and netlist
     - 0
     - 0
     - logic
   * - Setup slack, worst path (the 10 ns bound on the asynchronous clears)
     - 8.97 ns
     - 0 ns min
     - routed
   * - Hold slack
     - 0.114 ns
     - 0 ns min
     - routed
   * - Detailed-route violations
     - 0
     - 0
     - routed

Power-up
--------

Hold pd high until both VDDA and VDD are up, in either order. While pd is high every switch stays open, the park switch holds the mux node at VSS, the bias and buffer are off, and ready is low. The power-up bench (Recorded runs, section Power-up in either supply order, commit 35f3025, buffer and bias extracted, the rest schematic) ramped the supplies in both orders over 1 us and 100 us at ss_cold and ff_hot, with each case as its own run. With pd high no channel switch closed in any case, the park switch was closed once VDDA was up, and the largest supply current was 88.9 uA from VDDA. With pd low, the power-on reset holds the sequencer in reset until VDD_SW passes about 0.9 V. It released at 0.89 V to 1.08 V of VDD_SW over both corners, both supply orders and both ramps, and the macro then woke on channel 0 with the park switch opening before the channel closed. On a slow ramp the release can come before VDD has reached its final value, because the trip must stay below the lowest VDD of 1.08 V.

Wake-up and the wake count
--------------------------

Release pd with the clock running. pwrctl switches the sequencer's supply VDD_SW on within 7 ns to 25 ns and holds the sequencer in reset for 65 ns to 108 ns more (the pwrctl bench in Recorded runs, section Power-on reset on slow supply ramps, schematic). The sequencer then synchronises pd in two flip-flops, raises en to start the bias and the buffer, and counts wake_cycles clock cycles. At the count it closes the selected switch, opens the park switch and raises ready on the next clock edge. The default count of 8 gives 500 ns at 16 MHz, in which the bias starts (at most 102 ns) and the buffer powers up. The wake-up figure in the table runs from the falling edge of pd until out is within 1 mV of the selected input. A shorter count shortens the wake-up only while the bias and the buffer still settle within it, which is not characterised.

Channel selection and ready
---------------------------

sel is sampled on the rising clock edge. On the edge that registers a new sel, the old switch opens within a few nanoseconds and the new one closes after its level shifter's turn-on delay, so the two are never closed together (the break-before-make gap in the table). ready drops for that one clock cycle and returns on the next edge, once the new switch is closed.

ready means that the switch is closed, not that out has settled. After a channel change, wait for the settling time in the table (676 ns at ss_cold for a 2.4 V step) from the edge that registered sel before you start a conversion. After a wake-up, out is settled at the wake-up time in the table.

Power-down
----------

Raise pd at any time. pd_hv forces the channel's level shifter off at once and the park shifter on through its turn-on delay, so the switch opens first and the park switch closes the mux node to VSS after it (the park gap in the table). The mux node then stays at VSS through power-down, so every wake-up starts from the same level. The bias and the buffer turn off, out goes high impedance, pwrctl switches VDD_SW off, and an isolation gate on the always-on VDD holds ready low. The clock may keep running. The power-down current in the table is measured from both supplies with the clock running and the inputs at mid-supply, with the sequencer under co-simulation. The current from VDD is also measured with the sequencer as kit-cell transistors and the clock running, which shows that no clocked cell is powered in power-down. A pd pulse of 30 ns between two clock edges restarts the sequencer, and ready stays low until the wake count has run again. The park gap holds under such a pulse too.

Input disturbance and charge
----------------------------

The mux node holds about 1.05 pF. At a channel change the newly selected input must charge it from the old channel's level. On a rising change from 0.3 V to 2.7 V the new source delivers about 2.7 pC and the pad after its 1 kOhm source dips by about 1.3 V at first. On a falling change from 2.7 V to 0.3 V the new source takes up about 1.4 pC and its pad rises by 0.6 V to 0.76 V. The old input sees a smaller kick from its opening switch in both directions. At power-down entry the selected input sees the disturbance in the table as its switch opens and the park switch closes. The figures are from the settle and pd benches of the run above (core). A source with a hold capacitor, or the ADC's own sampling, must tolerate them.

On a falling change the new channel's well leaves VDDA for the low input while the mux node is still high, so the junction between the switch PMOS and its well on the mux side can be forward-biased briefly. The settle bench prints the largest forward bias and the PSP model's junction current of both switch PMOS. In the CI run above (core) the bias stays below 0.1 V at every corner (91 mV for a few nanoseconds at ss_cold), far from conduction. The model's forward junction current peaks at 0.9 fA at ss_cold, and tt and ff_hot show only reverse leakage of 23 fA or less, so the source sees no current through the junction beyond the charge above.

Injection below VSS on an unselected pad
----------------------------------------

An unselected pad may be driven below VSS, for example by ringing on a cable. padprot's grounded-gate clamp then holds the pad's core node near -0.9 V at 1 mA. The input switch of that channel's T-switch conducts into the core node, but the clamp holds the midpoint within about 35 mV of VSS, so the output switch stays off. The injection row in the table gives the output's shift with 1 mA drawn out of an unselected pad (path view). With a single transmission gate the same test moved the output by -329 mV to -469 mV (Recorded runs, section Injection below ground on an off channel).

Supply and passive crossings
----------------------------

The supplies are independent and the passives have their own corners, so each block's shortest benches were also run at four crossings, with `make crossings` (Recorded runs, section Block benches at the crossings, buffer and bias extracted, the rest schematic): VDDA 3.6 V with VDD 1.08 V at ss -40 C, VDDA 3.0 V with VDD 1.32 V at ff 105 C, and each extreme corner with the other set of passives. The worst switch on-resistance is 381 Ohm and the worst phase margin 67.5 deg. Two budgets of the design plan are missed there, while every row holds. At ff, 105 C with VDDA at 3.0 V the input stage's gm varies by 19.2% over the input range, against 15%, and the buffer's THD with two seeds is -67.3 dBc. At ss, -40 C with VDDA at 3.6 V the power-on reset is released 108 ns after VDD_SW is up, against pwrctl's 100 ns, which the wake-up figure in the table already contains.

Offset over 300 samples
-----------------------

The 30-seed offset row estimates three sigma to about 1 mV, so the offset bench was also run with 300 seeds at ff_hot, the worst corner, with `make offset300` (Recorded runs, section Offset with 300 samples). That run simulated the schematic, before the buffer and the bias were drawn. It gave a sigma of 2.15 mV to 2.34 mV and a mean plus three sigma of 6.54 mV to 7.28 mV over the five inputs, against the 9 mV limit. The 30-seed distribution of the run above is shown below.

Distortion against frequency and amplitude
------------------------------------------

The Verilog-A model (`model/motmux.va`) carries the long spectra. Its parameters are fitted at each corner to the blocks of that corner, and its THD agrees with the transistors' within 0.30 dB at 10 kHz and 2.4 Vpp in the run above. `make spectra` ran the fitted model on commit 899672e (Recorded runs, section Long spectra of the model). The THD at 2.4 Vpp is -99.5 dBc to -87.8 dBc at 1 kHz and rises by about 6 dB an octave above 20 kHz, to -65.1 dBc at 100 kHz (ss_cold). Over amplitude at 10 kHz it is -82.8 dBc or lower from 0.5 Vpp to 2.8 Vpp. At 2.8 Vpp the input passes the fitted range at tt and ss_cold, so those two figures are extrapolations.

Channel model
-------------

`model/motmux.va` is a Verilog-A model of one selected channel for OpenVAF (`make model` compiles it into `build/model/motmux.osdi`, which ngspice loads with `pre_osdi`). Its ports are pad (the input after your source), mux, out, on (the switch control, on above von) and vss. Every parameter is an instance parameter. The model bench writes the fitted set for a corner into `parameters.json` in its run folder (`signoff sim signoff/motmux.toml model --corner ss_cold`), and `motmux.model.model_deck` shows an instance line that uses it. The model holds:

- padprot's series resistance and the switch's on-resistance as a polynomial in the switch's mean terminal voltage
- the mux node's capacitance as a polynomial in its voltage
- the buffer's offset, gain and DC error polynomial
- a first-order loop with a bandwidth that depends on the input level, limited to the rising and falling slew rates

It was fitted from 0.3 V to VDDA-0.3 V, and outside that range each polynomial goes on along its tangent. The model makes no noise and has no supply or temperature dependence of its own, so use the parameter set of the corner that you need. The fitted parameters are held to these ranges at every corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Reason
   * - Switch on-resistance at mid-supply
     - at most 300 Ohm
     - The crosstalk budget takes the selected path at 1 kOhm, 500 Ohm and 300 Ohm at mid-supply.
   * - Switch on-resistance, worst over the input range
     - at most 340 Ohm
     - The switch is sized for 340 Ohm, and the settling budget's input RC takes the path at 1.8 kOhm.
   * - Loop bandwidth, lowest over the input range
     - at least 5.9 MHz
     - Settling to 1 mV of a 2.4 V step takes 7.8 time constants, which must fit in the 210 ns that the 1 us limit leaves after 40 ns of logic and 750 ns of slew.
   * - Slew rate, rising and falling, between 30% and 70% of a step from 0.3 V to VDDA-0.3 V
     - at least 3.2 V/us
     - The 0.3 V to 2.7 V channel change of the settling limit must slew within the 750 ns of the settling budget.
   * - Systematic offset at mid-supply
     - -1 mV to 1 mV
     - A ninth of the 9 mV offset limit, which leaves the rest to mismatch.

Open items
----------

These are not met, and are listed in signoff/pending with their reasons:

- At ff, 105 C with VDDA at 3.0 V, outside the signed-off corners, the input stage's gm varies by 19.2% (extracted, Recorded runs, section Block benches at the crossings, commit 35f3025) against the plan's 15%, because XMPTAIL leaves saturation above 2.3 V. Every row still holds there. Four mends were tried and none was taken.
- At ss, -40 C with VDDA at 3.6 V, outside the signed-off corners, the power-on reset is released 108 ns after VDD_SW is up against pwrctl's 100 ns budget (schematic pwrctl, same section and commit, and 108 ns at ss_cold in the pwrctl bench). The wake-up row still holds.
- In the power-up bench at tt, outside its corners (Recorded runs, section Power-up in either supply order, commit 35f3025, extracted buffer and bias with the other blocks as schematics), every channel switch's gate rises to 0.42 V for 3 to 4 ns while VDDA passes 0.7 V, which the bench counts as closed, although the gates stay 0.28 V below the switch NMOS threshold.

The sixteen-input variant is not built yet.

Figures
-------

.. figure:: settling.png

   Settling of a 0.3 V to 2.7 V channel change at each corner (core, the run above, drawn by `doc/datasheet_png.py`).

.. figure:: offset.png

   Offset of the 30 mismatch seeds at the five inputs at each corner (extracted buffer and bias, the run above, drawn by `doc/datasheet_png.py`).

.. figure:: model_thd.png

   THD of the model against frequency at 2.4 Vpp and against amplitude at 10 kHz (model, `make spectra` on commit 899672e, drawn by `doc/spectra_png.py`).

.. figure:: model_spectrum.png

   Harmonics of the model at 10 kHz and 2.4 Vpp over 64 periods (model, the same run).

.. figure:: buffer_layout.png

   The drawn buffer, 49,787 um2 (drawn by `doc/layout_png.py` from `make layout`).

.. figure:: bias_layout.png

   The drawn bias, 1,511 um2 (the same generator).

.. figure:: sequencer_layout.png

   The routed sequencer (the same generator, from `make sequencer_layout`).
