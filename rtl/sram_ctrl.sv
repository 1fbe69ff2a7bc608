module sram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [15:0] d,
    output logic        rst_ok,
    output logic        wr_en,
    output logic        wde,
    output logic [15:0] din
);

    // reset synchroniser
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_ok = rst_sync[1];

    // The read enable is a custom flip-flop in the row decoder, on the address flip-flops'
    // clock buffer, because a kit flip-flop behind the clock tree reaches the word-line gates
    // after the dummy row. rst_ok holds it clear.

    // command register
    // wde holds the write bitlines until the next edge, long after the word line has fallen
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) wde <= 1'b0;
        else         wde <= cs & we;

    // data register, clocked in write cycles only
    // Its clock is gated as wr_en is, so that read cycles clock neither the 16 flip-flops
    // nor an enable multiplexer in front of each.
    logic data_clk;
`ifdef SYNTHESIS
    // The kit's integrated clock gate is used so that the flow times GATE against CLK rising
    // and finds no latch-to-gate hold path to repair. Size 4 keeps the data clock's edge at
    // the 16 flip-flops as short as the and2_4 before it, which D's hold covers.
    sky130_fd_sc_hd__dlclkp_4 data_clock_gate (.CLK(clk), .GATE(cs & we), .GCLK(data_clk));
`else
    logic data_gate;
    always_latch
        if (!clk) data_gate = cs & we;
    assign data_clk = clk & data_gate;
`endif

    always_ff @(posedge data_clk or negedge rst_ok)
        if (!rst_ok) din <= '0;
        else         din <= d;

    // write enable is the clock-high phase of a write cycle, gated glitch-free
    // RST_N cuts it directly, so that the word line falls before rst_ok, which passes the
    // synchroniser's reset, clears din and wde. Its release cannot raise wr_en once a CLK low
    // phase has latched wr_gate low with rst_ok.
    logic wr_gate;
    always_latch
        if (!clk) wr_gate = cs & we & rst_ok;
    assign wr_en = clk & wr_gate & rst_n;

endmodule
