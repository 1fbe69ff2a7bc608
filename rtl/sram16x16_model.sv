`timescale 1ns/1ps

module sram16x16_model (
    input  logic        CLK, CS, WE, RST_N,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    // corner parameters, from the file named by +model_params
    real t_clk_rwl_ns;
    real c_rrbl_ff;
    real v_trip_replica_v;
    real i_replica_ua;
    real t_sae_ns;
    real t_latch_out_ns;
    real t_rdone_reset_ns;
    real t_clk_wwl_ns;
    real t_read_end_ns;
    real vdd_v;

    real t_rrbl_ns;
    real t_access_ns;

    // parameter file
    function automatic logic [7:0] first_char(input logic [8*80-1:0] text);
        first_char = 8'd0;
        for (int i = 0; i < 80; i++)
            if (text[8*i +: 8] != 8'd0)
                first_char = text[8*i +: 8];
    endfunction

    initial begin
        logic [8*256-1:0] path, line;
        logic [8*80-1:0] name, rest;
        real value;
        int fd, fields, line_number;
        logic [9:0] seen;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "sram16x16_model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "sram16x16_model: cannot open %0s", path);

        seen = '0;
        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;
            name = '0;
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || first_char(name) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "sram16x16_model: %0s line %0d not read as \"name value\"", path, line_number);
            if      (name == "t_clk_rwl_ns")     begin t_clk_rwl_ns     = value; seen[0] = 1; end
            else if (name == "c_rrbl_ff")        begin c_rrbl_ff        = value; seen[1] = 1; end
            else if (name == "v_trip_replica_v") begin v_trip_replica_v = value; seen[2] = 1; end
            else if (name == "i_replica_ua")     begin i_replica_ua     = value; seen[3] = 1; end
            else if (name == "t_sae_ns")         begin t_sae_ns         = value; seen[4] = 1; end
            else if (name == "t_latch_out_ns")   begin t_latch_out_ns   = value; seen[5] = 1; end
            else if (name == "t_rdone_reset_ns") begin t_rdone_reset_ns = value; seen[6] = 1; end
            else if (name == "vdd_v")            begin vdd_v            = value; seen[7] = 1; end
            else if (name == "t_clk_wwl_ns")     begin t_clk_wwl_ns     = value; seen[8] = 1; end
            else if (name == "t_read_end_ns")    begin t_read_end_ns    = value; seen[9] = 1; end
            else $fatal(1, "sram16x16_model: %0s line %0d: unknown name %0s", path, line_number, name);
        end
        $fclose(fd);

        if (!seen[0]) $fatal(1, "sram16x16_model: %0s lacks t_clk_rwl_ns", path);
        if (!seen[1]) $fatal(1, "sram16x16_model: %0s lacks c_rrbl_ff", path);
        if (!seen[2]) $fatal(1, "sram16x16_model: %0s lacks v_trip_replica_v", path);
        if (!seen[3]) $fatal(1, "sram16x16_model: %0s lacks i_replica_ua", path);
        if (!seen[4]) $fatal(1, "sram16x16_model: %0s lacks t_sae_ns", path);
        if (!seen[5]) $fatal(1, "sram16x16_model: %0s lacks t_latch_out_ns", path);
        if (!seen[6]) $fatal(1, "sram16x16_model: %0s lacks t_rdone_reset_ns", path);
        if (!seen[7]) $fatal(1, "sram16x16_model: %0s lacks vdd_v", path);
        if (!seen[8]) $fatal(1, "sram16x16_model: %0s lacks t_clk_wwl_ns", path);
        if (!seen[9]) $fatal(1, "sram16x16_model: %0s lacks t_read_end_ns", path);
        if (t_clk_rwl_ns <= 0 || c_rrbl_ff <= 0 || i_replica_ua <= 0 || t_sae_ns <= 0
            || t_latch_out_ns <= 0 || t_rdone_reset_ns <= 0 || t_clk_wwl_ns <= 0 || t_read_end_ns <= 0
            || v_trip_replica_v <= 0 || vdd_v <= v_trip_replica_v)
            $fatal(1, "sram16x16_model: %0s holds a value out of range", path);

        // access time
        // fF times V over uA is ns, so the replica bitline term needs no scale factor.
        t_rrbl_ns   = c_rrbl_ff * (vdd_v - v_trip_replica_v) / i_replica_ua;
        t_access_ns = t_clk_rwl_ns + t_rrbl_ns + t_sae_ns + t_latch_out_ns;
        $display("sram16x16_model: %0s, access %.4f ns at %.3f V", path, t_access_ns, vdd_v);
    end

    // controller
    logic        rst_ok, wr_en, wde;
    logic [15:0] din;

    sram_ctrl controller (
        .clk(CLK), .rst_n(RST_N), .cs(CS), .we(WE), .d(D),
        .rst_ok(rst_ok), .wr_en(wr_en), .wde(wde), .din(din)
    );

    // row decoder address flip-flops
    logic [3:0] address;
    always_ff @(posedge CLK)
        address <= A;

    // row decoder read-enable flip-flop
    // rdone clears it, through the replica's bus buffer and the clear gates, to end the
    // read, and holds it clear until that delay after rdone has fallen.
    logic rdone, rdone_at_flop;
    logic rd_en;
    always @(rdone)
        rdone_at_flop <= #(t_read_end_ns) rdone;
    wire  read_clear = rdone_at_flop | ~rst_ok;
    always_ff @(posedge CLK or posedge read_clear)
        if (read_clear) rd_en <= 1'b0;
        else            rd_en <= CS & ~WE;

    // array
    logic [15:0] word [0:15];

    // The word is stored when WWL rises, behind the decoder's write delay. A write whose CLK
    // falls earlier gets no word line.
    always @(posedge wr_en) begin
        #(t_clk_wwl_ns);
        if (wr_en === 1'b1 && !$isunknown(address))
            word[address] = din;
    end

    // unknown inputs at a sampled edge
    // The macro's registers take an X as either level, so the word that might have been
    // written, or every word for an unknown address, is made unknown along with Q.
    logic command_unknown, address_unknown;
    always @(posedge CLK)
        if (rst_ok !== 1'b0) begin
            command_unknown = $isunknown(RST_N) || $isunknown(CS) || (CS === 1'b1 && $isunknown(WE));
            address_unknown = $isunknown(A);
            if (command_unknown || (CS === 1'b1 && WE === 1'b1 && address_unknown))
                for (int row = 0; row < 16; row++)
                    if (address_unknown || A === row[3:0])
                        word[row] = 16'hxxxx;
            if (command_unknown)
                Q <= 'x;
        end

    // read: word line, replica bitline, sense enable, latch and output
    logic        rwl, sae;
    logic [15:0] sensed;

    initial begin
        rwl   = 1'b0;
        rdone = 1'b0;
        sae   = 1'b0;
    end

    always @(posedge rd_en)
        if (rd_en === 1'b1) begin : read_chain
            #(t_clk_rwl_ns) rwl = 1'b1;
            sensed = word[address];
            #(t_rrbl_ns) rdone = 1'b1;
            #(t_sae_ns) sae = 1'b1;
            #(t_latch_out_ns) Q = sensed;
            sae = 1'b0;
        end

    // precharge restores the replica bitline once the read enable falls
    always @(negedge rd_en) begin : read_end
        rwl = 1'b0;
        #(t_rdone_reset_ns) rdone = 1'b0;
    end

    // reset ends any read at once
    always @(negedge RST_N) begin
        disable read_chain;
        disable read_end;
        rwl   = 1'b0;
        rdone = 1'b0;
        sae   = 1'b0;
    end

endmodule
