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

    // datasheet limits at the same corner and supply
    real t_setup_a_ns, t_hold_a_ns;
    real t_setup_cs_ns, t_hold_cs_ns;
    real t_setup_we_ns, t_hold_we_ns;
    real t_setup_d_ns, t_hold_d_ns;
    real t_recovery_rst_n_ns, t_removal_rst_n_ns;
    real t_recovery_rdone_ns;
    real t_clock_high_write_ns;
    real t_clock_high_read_ns;
    real t_clock_low_ns;
    bit  clock_high_read_given, clock_low_given;

    real t_rrbl_ns;
    real t_access_ns;
    real t_clk_sae_ns;
    real t_clk_rdone_fall_ns;
    real t_high_read_min_ns, t_high_write_min_ns, t_cycle_read_min_ns;

    // parameter file
    localparam int FIELDS = 24;
    localparam int REQUIRED = 22;
    string field_name [FIELDS] = '{
        "t_clk_rwl_ns", "c_rrbl_ff", "v_trip_replica_v", "i_replica_ua", "t_sae_ns", "t_latch_out_ns",
        "t_rdone_reset_ns", "t_clk_wwl_ns", "t_read_end_ns", "vdd_v",
        "t_setup_a_ns", "t_hold_a_ns", "t_setup_cs_ns", "t_hold_cs_ns", "t_setup_we_ns", "t_hold_we_ns",
        "t_setup_d_ns", "t_hold_d_ns", "t_recovery_rst_n_ns", "t_removal_rst_n_ns", "t_recovery_rdone_ns",
        "t_clock_high_write_ns",
        "t_clock_high_read_ns", "t_clock_low_ns"};
    real field_value [FIELDS];
    bit  field_seen [FIELDS];

    function automatic int field_index(input string name);
        field_index = -1;
        for (int i = 0; i < FIELDS; i++)
            if (field_name[i] == name)
                field_index = i;
    endfunction

    function automatic real field(input string name);
        field = field_value[field_index(name)];
    endfunction

    initial begin
        string path, line, name, rest;
        real value;
        int fd, fields, line_number, index;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "sram16x16_model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "sram16x16_model: cannot open %0s", path);

        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;
            name = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.len() == 0 || name[0] == "#")
                continue;
            if (fields != 2)
                $fatal(1, "sram16x16_model: %0s line %0d not read as \"name value\"", path, line_number);
            index = field_index(name);
            if (index < 0)
                $fatal(1, "sram16x16_model: %0s line %0d: unknown name %0s", path, line_number, name);
            field_value[index] = value;
            field_seen[index] = 1;
        end
        $fclose(fd);

        for (int i = 0; i < REQUIRED; i++)
            if (!field_seen[i])
                $fatal(1, "sram16x16_model: %0s lacks %0s", path, field_name[i]);

        t_clk_rwl_ns          = field("t_clk_rwl_ns");
        c_rrbl_ff             = field("c_rrbl_ff");
        v_trip_replica_v      = field("v_trip_replica_v");
        i_replica_ua          = field("i_replica_ua");
        t_sae_ns              = field("t_sae_ns");
        t_latch_out_ns        = field("t_latch_out_ns");
        t_rdone_reset_ns      = field("t_rdone_reset_ns");
        t_clk_wwl_ns          = field("t_clk_wwl_ns");
        t_read_end_ns         = field("t_read_end_ns");
        vdd_v                 = field("vdd_v");
        t_setup_a_ns          = field("t_setup_a_ns");
        t_hold_a_ns           = field("t_hold_a_ns");
        t_setup_cs_ns         = field("t_setup_cs_ns");
        t_hold_cs_ns          = field("t_hold_cs_ns");
        t_setup_we_ns         = field("t_setup_we_ns");
        t_hold_we_ns          = field("t_hold_we_ns");
        t_setup_d_ns          = field("t_setup_d_ns");
        t_hold_d_ns           = field("t_hold_d_ns");
        t_recovery_rst_n_ns   = field("t_recovery_rst_n_ns");
        t_removal_rst_n_ns    = field("t_removal_rst_n_ns");
        t_recovery_rdone_ns   = field("t_recovery_rdone_ns");
        t_clock_high_write_ns = field("t_clock_high_write_ns");
        clock_high_read_given = field_seen[field_index("t_clock_high_read_ns")];
        clock_low_given       = field_seen[field_index("t_clock_low_ns")];
        t_clock_high_read_ns  = field("t_clock_high_read_ns");
        t_clock_low_ns        = field("t_clock_low_ns");

        if (t_clk_rwl_ns <= 0 || c_rrbl_ff <= 0 || i_replica_ua <= 0 || t_sae_ns <= 0
            || t_latch_out_ns <= 0 || t_rdone_reset_ns <= 0 || t_clk_wwl_ns <= 0 || t_read_end_ns <= 0
            || v_trip_replica_v <= 0 || vdd_v <= v_trip_replica_v
            || t_clock_high_write_ns <= 0 || t_recovery_rdone_ns <= 0
            || (clock_high_read_given && t_clock_high_read_ns <= 0)
            || (clock_low_given && t_clock_low_ns <= 0))
            $fatal(1, "sram16x16_model: %0s holds a value out of range", path);
        if (t_setup_a_ns + t_hold_a_ns <= 0 || t_setup_cs_ns + t_hold_cs_ns <= 0
            || t_setup_we_ns + t_hold_we_ns <= 0 || t_setup_d_ns + t_hold_d_ns <= 0
            || t_recovery_rst_n_ns + t_removal_rst_n_ns <= 0)
            $fatal(1, "sram16x16_model: %0s gives a setup and hold window of zero width or less", path);

        // access time
        // fF times V over uA is ns, so the replica bitline term needs no scale factor.
        t_rrbl_ns   = c_rrbl_ff * (vdd_v - v_trip_replica_v) / i_replica_ua;
        t_access_ns = t_clk_rwl_ns + t_rrbl_ns + t_sae_ns + t_latch_out_ns;
        $display("sram16x16_model: %0s, access %.4f ns at %.3f V", path, t_access_ns, vdd_v);

        // clock limits
        // The read's CLK high is its own CLK to sae unless a searched figure is given. The model
        // ends a read when its own rdone path lets go of the read-enable flip-flop, so the cycle
        // and the write's CLK high never go below its own delays, and no access is lost silently.
        t_clk_sae_ns        = t_clk_rwl_ns + t_rrbl_ns + t_sae_ns;
        t_clk_rdone_fall_ns = t_clk_rwl_ns + t_rrbl_ns + t_read_end_ns + t_rdone_reset_ns;
        t_high_read_min_ns  = clock_high_read_given ? t_clock_high_read_ns : t_clk_sae_ns;
        t_high_write_min_ns = (t_clock_high_write_ns > t_clk_wwl_ns) ? t_clock_high_write_ns : t_clk_wwl_ns;
        t_cycle_read_min_ns = t_clk_rdone_fall_ns
                              + ((t_recovery_rdone_ns > t_read_end_ns) ? t_recovery_rdone_ns : t_read_end_ns);
        $display("sram16x16_model: CLK high %.4f ns for a read, %.4f ns for a write, cycle after a read %.4f ns",
                 t_high_read_min_ns, t_high_write_min_ns, t_cycle_read_min_ns);
        if (!clock_low_given)
            $display("sram16x16_model: %0s gives no t_clock_low_ns, so CLK low is not checked", path);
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
    logic spoiled;
    always @(posedge wr_en) begin
        #(t_clk_wwl_ns);
        if (wr_en === 1'b1 && !$isunknown(address))
            word[address] = spoiled ? 16'hxxxx : din;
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

    // timing checks
    // Each sampled input must be steady from its setup before CLK rising to its hold after it
    // (either figure may be negative), RST_N's release likewise with recovery and removal. The
    // access of the edge concerned is spoiled: Q goes unknown at once and the read returns X,
    // and a write that may have been taken leaves its word unknown, or every word when A moved.
    localparam int PIN_A = 0, PIN_CS = 1, PIN_WE = 2, PIN_D = 3, PIN_RST_N = 4;
    string pin_name [5] = '{"A", "CS", "WE", "D", "RST_N"};
    real   change_ns [5] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9, -1.0e9};

    realtime edge_ns = -1.0e9, fall_ns = -1.0e9, read_edge_ns = -1.0e9;
    logic    rst_ok_at_edge = 1'b0;
    logic    edge_access = 1'b0, edge_read = 1'b0, edge_write = 1'b0;
    logic    edge_cs = 1'b0, edge_we = 1'b0;
    logic [3:0] edge_address;
    int      release_edges = 0;

    int violations = 0;
    logic [8*160-1:0] violation_text = '0;

    function automatic real setup_of(input int pin);
        case (pin)
            PIN_A:   setup_of = t_setup_a_ns;
            PIN_CS:  setup_of = t_setup_cs_ns;
            PIN_WE:  setup_of = t_setup_we_ns;
            PIN_D:   setup_of = t_setup_d_ns;
            default: setup_of = t_recovery_rst_n_ns;
        endcase
    endfunction

    function automatic real hold_of(input int pin);
        case (pin)
            PIN_A:   hold_of = t_hold_a_ns;
            PIN_CS:  hold_of = t_hold_cs_ns;
            PIN_WE:  hold_of = t_hold_we_ns;
            PIN_D:   hold_of = t_hold_d_ns;
            default: hold_of = t_removal_rst_n_ns;
        endcase
    endfunction

    function automatic string figure_of(input int pin, input bit early);
        string figure;
        if (pin == PIN_RST_N)
            figure = early ? "recovery" : "removal";
        else
            figure = early ? "setup" : "hold";
        figure_of = {figure, " of ", pin_name[pin]};
    endfunction

    // whether the edge at edge_ns takes the pin
    function automatic bit sampled(input int pin);
        case (pin)
            PIN_CS:  sampled = 1'b1;
            PIN_A:   sampled = edge_cs === 1'b1;
            PIN_WE:  sampled = edge_cs === 1'b1;
            PIN_D:   sampled = edge_cs === 1'b1 && edge_we === 1'b1;
            default: sampled = 1'b1;
        endcase
    endfunction

    task automatic report(input string figure, input real measured_ns, input real limit_ns);
        violations++;
        $sformat(violation_text, "sram16x16_model: %0s violated at %.3f ns: %.3f ns against %.3f ns",
                 figure, $realtime, measured_ns, limit_ns);
        $display("%0s", violation_text);
    endtask

    task automatic spoil(input bit may_write, input bit any_word);
        spoiled = 1'b1;
        Q = 'x;
        if (may_write)
            for (int row = 0; row < 16; row++)
                if (any_word || $isunknown(edge_address) || edge_address === row[3:0])
                    word[row] = 16'hxxxx;
    endtask

    task automatic spoil_pin(input int pin);
        case (pin)
            PIN_A:     spoil(edge_write, 1'b1);
            PIN_CS:    spoil(edge_we !== 1'b0, 1'b0);
            PIN_WE:    spoil(edge_cs !== 1'b0, 1'b0);
            PIN_D:     spoil(edge_write, 1'b0);
            default: begin
                // either of two edges may take the first command after the release
                spoil(1'b0, 1'b0);
                release_edges = 2;
            end
        endcase
    endtask

    // A change inside the window from setup before the edge to hold after it breaks the figure
    // whose end of the window is nearer, so a negative hold can be broken before the edge.
    task automatic check_window(input int pin, input real after_ns);
        real setup_ns, hold_ns;
        setup_ns = setup_of(pin);
        hold_ns  = hold_of(pin);
        if ((rst_ok_at_edge || pin == PIN_RST_N) && sampled(pin) && after_ns > -setup_ns && after_ns < hold_ns) begin
            if (after_ns + setup_ns < hold_ns - after_ns)
                report(figure_of(pin, 1'b1), -after_ns, setup_ns);
            else
                report(figure_of(pin, 1'b0), after_ns, hold_ns);
            spoil_pin(pin);
        end
    endtask

    task automatic input_changed(input int pin);
        change_ns[pin] = $realtime;
        check_window(pin, $realtime - edge_ns);
    endtask

    always @(A)             input_changed(PIN_A);
    always @(CS)            input_changed(PIN_CS);
    always @(WE)            input_changed(PIN_WE);
    always @(D)             input_changed(PIN_D);
    always @(posedge RST_N) input_changed(PIN_RST_N);

    always @(posedge CLK) begin
        real low_ns, cycle_ns;

        // the edge's own command, as the registers take it
        edge_ns        = $realtime;
        rst_ok_at_edge = rst_ok !== 1'b0;
        edge_cs        = CS;
        edge_we        = WE;
        edge_address   = A;
        edge_access    = rst_ok_at_edge && CS !== 1'b0;
        edge_read      = edge_access && WE !== 1'b1;
        edge_write     = edge_access && WE !== 1'b0;
        spoiled        = 1'b0;
        low_ns         = edge_ns - fall_ns;
        cycle_ns       = edge_ns - read_edge_ns;

        // the first command after a release inside the recovery and removal window
        if (release_edges > 0) begin
            release_edges--;
            if (release_edges == 0 && CS !== 1'b0)
                spoil(WE !== 1'b0, 1'b0);
        end

        // changes at or before this edge; those after it are checked as they come
        for (int pin = PIN_A; pin <= PIN_RST_N; pin++)
            check_window(pin, change_ns[pin] - edge_ns);

        if (edge_access) begin
            if (clock_low_given && low_ns < t_clock_low_ns) begin
                report("minimum CLK low", low_ns, t_clock_low_ns);
                spoil(edge_write, 1'b0);
            end
            if (cycle_ns < t_cycle_read_min_ns) begin
                report("minimum cycle after a read", cycle_ns, t_cycle_read_min_ns);
                spoil(edge_write, 1'b0);
            end
        end

        if (edge_read)
            read_edge_ns = edge_ns;
    end

    always @(negedge CLK) begin
        real high_ns;
        fall_ns = $realtime;
        high_ns = fall_ns - edge_ns;
        if (edge_read && high_ns < t_high_read_min_ns) begin
            report("minimum CLK high of a read", high_ns, t_high_read_min_ns);
            spoil(1'b0, 1'b0);
        end
        if (edge_write && high_ns < t_high_write_min_ns) begin
            report("minimum CLK high of a write", high_ns, t_high_write_min_ns);
            spoil(1'b1, 1'b0);
        end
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
            #(t_latch_out_ns) Q = spoiled ? 16'hxxxx : sensed;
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
