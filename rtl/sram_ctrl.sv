module sram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [15:0] d,
    input  logic        rdone,
    output logic        rd_en,
    output logic        wr_en,
    output logic        wde,
    output logic [15:0] din
);

    // reset synchroniser
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_ok = rst_sync[1];

    // command registers
    // wde holds the write bitlines until the next edge, long after the word line has fallen
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) wde <= 1'b0;
        else         wde <= cs & we;

    // rd_en comes straight from its flop, with no gate after CLK. rdone clears it to end
    // the read and holds it clear while high, so a read whose edge comes before rdone has
    // fallen gets no enable.
    wire read_clear = rdone | ~rst_ok;
    always_ff @(posedge clk or posedge read_clear)
        if (read_clear) rd_en <= 1'b0;
        else            rd_en <= cs & ~we;

    // data register
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok)       din <= '0;
        else if (cs && we) din <= d;

    // write enable is the clock-high phase of a write cycle, gated glitch-free
    logic wr_gate;
    always_latch
        if (!clk) wr_gate = cs & we & rst_ok;
    assign wr_en = clk & wr_gate;

endmodule
