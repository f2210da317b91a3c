// sequencer under test

// every reset input starts unknown, as at power-up
logic clk = 1'b0;
logic rst_n = 1'bx;
logic por_n = 1'bx;
logic pd = 1'bx;
logic [2:0] sel = 3'd0;
logic [3:0] wake_cycles = 4'd8;
wire en, park, ready;
wire [7:0] sw;

motmux_seq dut (
    .clk(clk), .rst_n(rst_n), .por_n(por_n), .pd(pd), .sel(sel),
    .wake_cycles(wake_cycles), .en(en), .park(park), .sw(sw), .ready(ready)
);

always #(CLOCK_NS / 2.0) clk = ~clk;
