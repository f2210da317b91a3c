// motmux sequencer reset test

`timescale 1ns/1ps

module motmux_seq_reset_tb;

    localparam real CLOCK_NS = 62.5;
    localparam int MESSAGES = 20;

    integer seed;
    integer cycles;
    string source;

    `include "motmux_seq_dut.svh"

    function automatic integer pick(input integer low, input integer high);
        pick = low + (($random(seed) & 32'h7fffffff) % (high - low + 1));
    endfunction

    // count unknown output bits twice a cycle, before and after each rising edge
    integer unknowns = 0;
    integer samples = 0;
    logic checking = 1'b0;

    task automatic sample(input string when);
        logic [10:0] outputs;
        outputs = {en, park, ready, sw};
        samples = samples + 1;
        for (int bit_index = 0; bit_index < 11; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknowns = unknowns + 1;
                if (unknowns <= MESSAGES)
                    $display("logic: FAIL at %0.1f ns (%s): en %b park %b ready %b sw %b",
                        $realtime, when, en, park, ready, sw);
            end
        end
    endtask

    initial begin
        forever begin
            @(posedge clk);
            #2.0;
            if (checking) sample("after the edge");
            #(CLOCK_NS - 3.0);
            if (checking) sample("before the edge");
        end
    end

    // stimulus between edges
    task automatic between_edges();
        @(posedge clk);
        #(pick(5, 55));
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 2000;
        if (!$value$plusargs("reset=%s", source)) source = "rst_n";
        $display("logic: reset by %s alone, seed %0d, %0d clock cycles", source, seed, cycles);

        // assert one reset, the others inactive, then check from the next ns on
        #1.0;
        rst_n = (source == "rst_n") ? 1'b0 : 1'b1;
        por_n = (source == "por_n") ? 1'b0 : 1'b1;
        pd = (source == "pd") ? 1'b1 : 1'b0;
        if (source != "rst_n" && source != "por_n" && source != "pd") begin
            $display("logic: unknown reset source %s", source);
            $fatal(1);
        end
        #1.0;
        checking = 1'b1;
        sample("in reset");

        // release it, then exercise every input
        repeat (3) @(posedge clk);
        between_edges();
        rst_n = 1'b1;
        por_n = 1'b1;
        pd = 1'b0;
        repeat (cycles) begin
            case (pick(0, 9))
                0: begin between_edges(); pd = 1'b1; #(pick(5, 300)); pd = 1'b0; end
                1: begin between_edges(); rst_n = 1'b0; #(pick(5, 100)); rst_n = 1'b1; end
                2: begin between_edges(); por_n = 1'b0; #(pick(5, 100)); por_n = 1'b1; end
                3: begin between_edges(); wake_cycles = pick(0, 15); end
                default: begin between_edges(); sel = pick(0, 7); end
            endcase
        end

        $display("logic.reset_samples = %0d", samples);
        $display("logic.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
