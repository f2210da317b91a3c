// motmux sequencer testbench

`timescale 1ns/1ps

module motmux_seq_tb;

    localparam real CLOCK_NS = 62.5;
    localparam real STEP_NS = 0.5;
    localparam real SETTLE_V = 1e-3;

    // channel model, from the blocks' budgets
    localparam real SHIFT_ON_MIN_NS = 15.0;
    localparam real SHIFT_ON_MAX_NS = 40.0;
    localparam real SHIFT_OFF_MIN_NS = 1.0;
    localparam real SHIFT_OFF_MAX_NS = 5.0;
    localparam real POR_OFF_NS = 2.0;
    localparam real POR_MIN_NS = 30.0;
    localparam real POR_MAX_NS = 100.0;
    localparam real BIAS_START_NS = 500.0;
    localparam real INPUT_TAU_NS = 10.0;
    localparam real BUFFER_TAU_NS = 20.0;
    localparam real SLEW_V_PER_NS = 0.012;

    // a restart must finish within the longest count and the power-on reset
    localparam real RESTART_LIMIT_NS = 2500.0;
    localparam int MESSAGES = 20;
    localparam int FAILURE_LIMIT = 100;

    integer seed;
    integer cycles;

    `include "motmux_seq_dut.svh"

    integer failures = 0;
    integer compared = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= MESSAGES) $display("logic: FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    function automatic real uniform(input real low, input real high);
        uniform = low + (high - low) * (($random(seed) & 32'h7fffffff) / 2147483647.0);
    endfunction

    function automatic integer pick(input integer low, input integer high);
        pick = low + (($random(seed) & 32'h7fffffff) % (high - low + 1));
    endfunction

    // edge and input-change times
    integer clock_edges = 0;
    realtime last_edge = -100.0;
    realtime last_async = -100.0;

    always @(posedge clk) begin
        clock_edges = clock_edges + 1;
        last_edge = $realtime;
    end

    always @(rst_n or por_n or pd) last_async = $realtime;

    // reference: edges counted since the last reset release
    integer released_edges = 0;
    logic [2:0] sel_last = 3'd0;
    logic [2:0] sel_before = 3'd0;
    wire reference_reset = !rst_n || !por_n || pd;

    always @(posedge clk or posedge reference_reset) begin
        if (reference_reset) begin
            released_edges <= 0;
        end else begin
            if (released_edges < 1000) released_edges <= released_edges + 1;
            sel_before <= sel_last;
            sel_last <= sel;
        end
    end

    // wake_cycles of zero waits one cycle, since the switch closes no earlier than the edge after en
    wire [4:0] wait_cycles = (wake_cycles == 4'd0) ? 5'd1 : {1'b0, wake_cycles};

    wire expect_en = released_edges >= 3;
    wire expect_connected = released_edges >= 3 + wait_cycles;
    wire [7:0] expect_sw = expect_connected ? (8'd1 << sel_last) : 8'd0;
    wire expect_park = !expect_connected;
    wire expect_ready = (released_edges >= 4 + wait_cycles) && (sel_last == sel_before);

    // power-on reset: pwrctl pulls por_n low as pd rises and releases it once VDD_SW is up
    real por_delay = POR_MAX_NS;
    real pd_low_ns = 0.0;

    always @(posedge pd) begin
        #POR_OFF_NS;
        if (pd) por_n = 1'b0;
    end

    task automatic release_reset();
        if (pd) begin
            pd_low_ns = 0.0;
        end else begin
            if (pd_low_ns == 0.0) por_delay = uniform(POR_MIN_NS, POR_MAX_NS);
            pd_low_ns = pd_low_ns + STEP_NS;
            if (pd_low_ns >= por_delay) por_n = 1'b1;
        end
    endtask

    // level shifters: sw0 to sw7, park, en
    logic [9:0] line_command;
    logic [9:0] line_command_before = 10'd0;
    logic pd_before = 1'b1;
    logic [9:0] line_on = 10'd0;
    real line_timer [0:9];
    real line_delay [0:9];
    real bias_ns = 0.0;

    // analog nodes
    real input_volts [0:7];
    real mux_volts = 0.0;
    real out_volts = 0.0;
    integer closed;
    integer closed_channel;

    assign line_command = {en === 1'b1, park === 1'b1 || pd === 1'b1, sw};

    // shift each line, turn-on delayed and turn-off fast, forced off by pd but park forced on
    // pd_hv lags pd by the pd shifter's delay, taken here as one step.
    task automatic shift_lines();
        for (int line = 0; line < 10; line++) begin
            if (line_command[line] !== line_command_before[line]) begin
                line_timer[line] = 0.0;
                if (line_command[line] === 1'b1) line_delay[line] = uniform(SHIFT_ON_MIN_NS, SHIFT_ON_MAX_NS);
                else line_delay[line] = uniform(SHIFT_OFF_MIN_NS, SHIFT_OFF_MAX_NS);
            end else begin
                line_timer[line] = line_timer[line] + STEP_NS;
            end
            if (pd && pd_before && line != 8) line_on[line] = 1'b0;
            else if (line_timer[line] >= line_delay[line]) line_on[line] = (line_command[line] === 1'b1);
        end
        line_command_before = line_command;
    endtask

    // move the mux node, the bias and the buffer's output by one step
    task automatic move_channel();
        real step_volts;
        closed = 0;
        closed_channel = 0;
        for (int channel = 0; channel < 8; channel++) begin
            if (line_on[channel]) begin
                closed = closed + 1;
                closed_channel = channel;
            end
        end

        if (closed == 1) mux_volts = mux_volts + (input_volts[closed_channel] - mux_volts) * (1.0 - $exp(-STEP_NS / INPUT_TAU_NS));
        else if (closed == 0 && line_on[8]) mux_volts = mux_volts * $exp(-STEP_NS / INPUT_TAU_NS);

        if (line_on[9]) bias_ns = bias_ns + STEP_NS;
        else bias_ns = 0.0;

        if (bias_ns >= BIAS_START_NS) begin
            step_volts = (mux_volts - out_volts) * (1.0 - $exp(-STEP_NS / BUFFER_TAU_NS));
            if (step_volts > SLEW_V_PER_NS * STEP_NS) step_volts = SLEW_V_PER_NS * STEP_NS;
            if (step_volts < -SLEW_V_PER_NS * STEP_NS) step_volts = -SLEW_V_PER_NS * STEP_NS;
            out_volts = out_volts + step_volts;
        end
    endtask

    // count and restart tracking
    logic en_before = 1'b0;
    logic sw_any_before = 1'b0;
    logic ready_before = 1'b0;
    integer en_edge = 0;
    logic pulse_cleared = 1'b0;
    logic restart_pending = 1'b0;
    realtime restart_from = 0.0;
    integer restarts = 0;
    integer counts_checked = 0;
    logic [15:0] counts_seen = 16'd0;

    // wake-up timing at the recommended count
    logic wake_pending = 1'b0;
    realtime wake_from = 0.0;
    real wake_max_ns = 0.0;
    integer wakes = 0;

    task automatic check_step();
        logic sw_any;
        sw_any = (sw !== 8'd0);

        if ($countones(sw) > 1) fail($sformatf("two switch commands, sw = %b", sw));
        if (closed > 1) fail($sformatf("two switches closed, %b", line_on[7:0]));
        if (park === 1'b1 && sw_any) fail($sformatf("park with a switch command, sw = %b", sw));
        if (line_on[8] && closed > 0) fail("park closed with a switch closed");
        if (ready === 1'b1 && closed == 0) fail("ready with no switch closed");
        if (pd && pd_before && ready !== 1'b0) fail("ready not low in power-down");

        // clock cycles from en to the switch command
        if (en === 1'b1 && en_before !== 1'b1) en_edge = clock_edges;
        if (sw_any && !sw_any_before && en === 1'b1) begin
            counts_checked = counts_checked + 1;
            counts_seen[wake_cycles] = 1'b1;
            if (clock_edges - en_edge != wait_cycles)
                fail($sformatf("switch closed %0d cycles after en with wake_cycles = %0d",
                    clock_edges - en_edge, wake_cycles));
        end

        // every pd pulse clears the sequencer and is followed by a new wake-up
        if (pd && !pd_before) pulse_cleared = 1'b0;
        if (pd && en === 1'b0 && sw === 8'd0 && ready === 1'b0) pulse_cleared = 1'b1;
        if (!pd && pd_before) begin
            if (!pulse_cleared) fail("pd pulse did not clear the sequencer");
            restart_pending = 1'b1;
            restart_from = $realtime;
        end
        if (!rst_n) restart_from = $realtime;
        if (restart_pending && ready === 1'b1 && ready_before !== 1'b1) begin
            restart_pending = 1'b0;
            restarts = restarts + 1;
        end
        if (restart_pending && !pd && $realtime - restart_from > RESTART_LIMIT_NS) begin
            fail("no wake-up after a pd pulse");
            restart_pending = 1'b0;
        end

        // reference, away from edges and input changes
        if ($realtime - last_edge >= 2.0 && $realtime - last_async >= 2.0) begin
            compared = compared + 1;
            if (en !== expect_en || park !== expect_park || sw !== expect_sw || ready !== expect_ready)
                fail($sformatf("en %b park %b sw %b ready %b, reference %b %b %b %b",
                    en, park, sw, ready, expect_en, expect_park, expect_sw, expect_ready));
        end

        // wake-up to 1 mV of the selected input
        if (pd || !rst_n) wake_pending = 1'b0;
        if (!pd && pd_before && wake_cycles == 4'd8) begin
            wake_pending = 1'b1;
            wake_from = $realtime;
        end
        if (wake_pending && ready === 1'b1 && closed == 1 && closed_channel == sel
                && (out_volts - input_volts[sel] < SETTLE_V) && (input_volts[sel] - out_volts < SETTLE_V)) begin
            wake_pending = 1'b0;
            wakes = wakes + 1;
            if ($realtime - wake_from > wake_max_ns) wake_max_ns = $realtime - wake_from;
        end

        en_before = en;
        sw_any_before = sw_any;
        pd_before = pd;
        ready_before = ready;
    endtask

    // model and checks on a fixed step, which never meets a clock edge
    initial begin
        for (int line = 0; line < 10; line++) begin
            line_timer[line] = 0.0;
            line_delay[line] = 0.0;
        end
        #0.1;
        forever begin
            release_reset();
            shift_lines();
            move_channel();
            check_step();
            #STEP_NS;
        end
    end

    // stimulus
    integer pulses = 0;
    integer sleeps = 0;
    integer changes = 0;
    integer resets = 0;

    // move off a clock edge by a few ns, so that an asynchronous input never meets one
    task automatic clear_edge();
        real phase;
        phase = $realtime - last_edge;
        if (phase < 2.0 || phase > CLOCK_NS - 2.0) #4.0;
    endtask

    task automatic change_inputs();
        for (int channel = 0; channel < 8; channel++) input_volts[channel] = uniform(0.3, 2.7);
    endtask

    task automatic pulse_pd();
        #(uniform(0.0, CLOCK_NS));
        clear_edge();
        pd = 1'b1;
        #(uniform(5.0, CLOCK_NS - 5.0));
        clear_edge();
        pd = 1'b0;
        pulses = pulses + 1;
    endtask

    task automatic power_down();
        #(uniform(0.0, CLOCK_NS));
        clear_edge();
        pd = 1'b1;
        #(uniform(200.0, 3000.0));
        wake_cycles = (pick(0, 1) == 1) ? 4'd8 : pick(0, 15);
        change_inputs();
        clear_edge();
        pd = 1'b0;
        sleeps = sleeps + 1;
    endtask

    task automatic select_channel();
        @(posedge clk);
        #(uniform(5.0, CLOCK_NS - 5.0));
        sel = pick(0, 7);
        wake_pending = 1'b0;
        changes = changes + 1;
    endtask

    task automatic reset_pulse();
        #(uniform(0.0, CLOCK_NS));
        clear_edge();
        rst_n = 1'b0;
        #(uniform(5.0, 4.0 * CLOCK_NS));
        clear_edge();
        rst_n = 1'b1;
        resets = resets + 1;
    endtask

    task automatic idle();
        repeat (pick(1, 40)) @(posedge clk);
    endtask

    initial begin
        integer choice;
        realtime stop_at;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 16000;
        $display("logic: seed %0d, %0d clock cycles", seed, cycles);
        change_inputs();

        // start from unknown inputs, as the supplies come up
        #0.05;
        pd = 1'b1;
        rst_n = 1'b0;
        por_n = 1'b0;

        // power up in power-down and reset, then wake
        #300.25;
        rst_n = 1'b1;
        #200.0;
        clear_edge();
        pd = 1'b0;

        // stop early once a run has clearly failed, since more failures add nothing
        stop_at = cycles * CLOCK_NS;
        while ($realtime < stop_at && failures < FAILURE_LIMIT) begin
            choice = pick(0, 99);
            if (choice < 12) pulse_pd();
            else if (choice < 22) power_down();
            else if (choice < 60) select_channel();
            else if (choice < 65) reset_pulse();
            else idle();
            if (choice >= 12 && choice < 22 && pick(0, 1) == 1) repeat (40) @(posedge clk);
        end

        if (failures >= FAILURE_LIMIT)
            $display("logic: stopped at %0.1f ns after %0d failures", $realtime, failures);
        else if (restart_pending) fail("run ended before the last pd pulse's wake-up");

        $display("logic: %0d pd pulses, %0d power-downs, %0d channel changes, %0d resets",
            pulses, sleeps, changes, resets);
        $display("logic: %0d wake counts checked, %0d of 16 wake_cycles values, %0d restarts, %0d wake-ups timed",
            counts_checked, $countones(counts_seen), restarts, wakes);
        $display("logic.compared = %0d", compared);
        $display("logic.restarts = %0d", restarts);
        $display("logic.wake_max_ns = %0.1f", wake_max_ns);
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
