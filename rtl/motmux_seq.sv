// motmux wake-up sequencer

module motmux_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       por_n,
    input  logic       pd,
    input  logic [2:0] sel,
    input  logic [3:0] wake_cycles,
    output logic       en,
    output logic       park,
    output logic [7:0] sw,
    output logic       ready
);

    // pd, rst_n and the supply's power-on reset all clear the sequencer at once,
    // so even a pd pulse between two clock edges restarts it from OFF
    logic reset_n;
    assign reset_n = rst_n & por_n & ~pd;

    // release reset on a clock edge
    logic [1:0] release_sync;
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};
    end

    logic running;
    assign running = release_sync[1];

    // state: OFF (nothing set), WAIT (en), ON (en and connected)
    logic       connected;
    logic [3:0] count;
    logic       connect_next;

    assign connect_next = running & en & (connected | (count >= wake_cycles));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en    <= 1'b0;
            count <= 4'd0;
        end else if (!running) begin
            en    <= 1'b0;
            count <= 4'd0;
        end else if (!en) begin
            en    <= 1'b1;
            count <= 4'd1;
        end else if (!connect_next) begin
            count <= count + 4'd1;
        end
    end

    // register the select decode with the state
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            connected <= 1'b0;
            sw        <= 8'd0;
        end else begin
            connected <= connect_next;
            sw        <= connect_next ? (8'd1 << sel) : 8'd0;
        end
    end

    // raise ready a cycle after the switch command, once the shifter has closed it
    // A channel change drops ready for that cycle too, because the old switch opens
    // at once and the new one closes only after the shifter's turn-on delay.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) ready <= 1'b0;
        else          ready <= connected & connect_next & sw[sel];
    end

    assign park = ~connected;

endmodule
