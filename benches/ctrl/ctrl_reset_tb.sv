`timescale 1ns/1ps

module ctrl_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cs = 1'b0;
    logic        we = 1'b0;
    logic [15:0] d = 'x;
    logic        rst_ok, wr_en, wde;
    logic [15:0] din;

    sram_ctrl dut (
        .clk, .rst_n, .cs, .we, .d,
        .rst_ok, .wr_en, .wde, .din
    );

    always #10 clk = ~clk;

    // unknown output bits
    wire  [18:0] outputs = {rst_ok, wr_en, wde, din};
    logic [18:0] unknown = '0;
    logic        checking = 1'b0;
    int          samples = 0;

    always @(outputs)
        if (checking)
            for (int i = 0; i < 19; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;

    initial forever begin
        #0.5;
        if (checking) begin
            samples++;
            for (int i = 0; i < 19; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end
    end

    task automatic access(input logic select, input logic write, input logic [15:0] data);
        @(negedge clk);
        cs = select;
        we = write;
        d  = data;
        @(posedge clk);
    endtask

    initial begin
        // power-up: registers unknown, data bus undriven, reset held for two edges
        repeat (2) @(posedge clk);
        #1 checking = 1'b1;
        repeat (3) @(posedge clk);

        // release mid-cycle, idle with the data bus still unknown
        #4 rst_n = 1'b1;
        repeat (4) access(1'b0, 1'b0, 'x);

        // accesses, then reset asserted in the middle of a write and of a read
        access(1'b1, 1'b1, 16'ha5a5);
        access(1'b1, 1'b0, 16'h0000);
        access(1'b1, 1'b1, 16'h5a5a);
        #2 rst_n = 1'b0;
        repeat (3) access(1'b1, 1'b1, 16'hffff);
        @(posedge clk) #0.2 rst_n = 1'b1;
        repeat (4) access(1'b1, 1'b0, 16'h0000);
        access(1'b1, 1'b0, 16'h0000);
        #1 rst_n = 1'b0;
        repeat (3) access(1'b1, 1'b0, 'x);
        #7 rst_n = 1'b1;
        repeat (4) access(1'b0, 1'b0, 'x);

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        for (int i = 0; i < 19; i++)
            if (unknown[i])
                $display("unknown output bit %0d (18 rst_ok, 17 wr_en, 16 wde, 15..0 din)", i);
        $finish;
    end

endmodule
