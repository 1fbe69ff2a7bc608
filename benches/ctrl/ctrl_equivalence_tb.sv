// the controller as simulated against the one that synthesis sees, with the kit's cell models
module ctrl_equivalence_tb;
    logic clk = 0, rst_n = 0, cs = 0, we = 0;
    logic [15:0] d = 0;
    logic rst_ok_sim, wr_en_sim, wde_sim, rst_ok_kit, wr_en_kit, wde_kit;
    logic [15:0] din_sim, din_kit;
    integer seed = 1, mismatches = 0, samples = 0, writes = 0, step;

    sram_ctrl simulated (.clk, .rst_n, .cs, .we, .d, .rst_ok(rst_ok_sim), .wr_en(wr_en_sim), .wde(wde_sim),
                         .din(din_sim));
    sram_ctrl_kit synthesised (.clk, .rst_n, .cs, .we, .d, .rst_ok(rst_ok_kit), .wr_en(wr_en_kit),
                               .wde(wde_kit), .din(din_kit));

    // compare between input changes, which fall on whole steps
    initial begin
        #0.5;
        forever begin
            samples = samples + 1;
            if ({rst_ok_sim, wr_en_sim, wde_sim, din_sim} !== {rst_ok_kit, wr_en_kit, wde_kit, din_kit})
                mismatches = mismatches + 1;
            if (wr_en_sim === 1'b1) writes = writes + 1;
            #1;
        end
    end

    // random clock phases, commands, data and reset pulses
    initial begin
        for (step = 0; step < 20000; step = step + 1) begin
            #($urandom(seed) % 7 + 1);
            case ($urandom(seed) % 8)
                0, 1, 2: clk = ~clk;
                3: cs = $urandom(seed) % 2;
                4: we = $urandom(seed) % 2;
                5: d = $urandom(seed);
                6: rst_n = ($urandom(seed) % 16) != 0;
                default: ;
            endcase
        end
        $display("samples = %0d", samples);
        $display("write_samples = %0d", writes);
        $display("mismatches = %0d", mismatches);
        $finish;
    end
endmodule
