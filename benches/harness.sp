* sram16x16 with its own supply, inputs from kit buffers on the bench supply, outputs into kit inverters
.include spice/wires.sp
.include spice/sram_array.sp
.include spice/sram16x16.sp

vmacro vdd 0 {vdd}
vbench vbench 0 {vdd}

* input buffers
xbclk in_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
xbcs in_cs 0 0 vbench vbench cs sky130_fd_sc_hd__buf_2
xbwe in_we 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xbrst in_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xba0 in_a0 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xba1 in_a1 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xba2 in_a2 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xba3 in_a3 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xbd0 in_d0 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
xbd1 in_d1 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xbd2 in_d2 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xbd3 in_d3 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
xbd4 in_d4 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
xbd5 in_d5 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
xbd6 in_d6 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
xbd7 in_d7 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
xbd8 in_d8 0 0 vbench vbench d8 sky130_fd_sc_hd__buf_2
xbd9 in_d9 0 0 vbench vbench d9 sky130_fd_sc_hd__buf_2
xbd10 in_d10 0 0 vbench vbench d10 sky130_fd_sc_hd__buf_2
xbd11 in_d11 0 0 vbench vbench d11 sky130_fd_sc_hd__buf_2
xbd12 in_d12 0 0 vbench vbench d12 sky130_fd_sc_hd__buf_2
xbd13 in_d13 0 0 vbench vbench d13 sky130_fd_sc_hd__buf_2
xbd14 in_d14 0 0 vbench vbench d14 sky130_fd_sc_hd__buf_2
xbd15 in_d15 0 0 vbench vbench d15 sky130_fd_sc_hd__buf_2

xsram clk cs we rst_n a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sram16x16

* output loads
xlq0 q0 0 0 vbench vbench qb0 sky130_fd_sc_hd__inv_2
xlq1 q1 0 0 vbench vbench qb1 sky130_fd_sc_hd__inv_2
xlq2 q2 0 0 vbench vbench qb2 sky130_fd_sc_hd__inv_2
xlq3 q3 0 0 vbench vbench qb3 sky130_fd_sc_hd__inv_2
xlq4 q4 0 0 vbench vbench qb4 sky130_fd_sc_hd__inv_2
xlq5 q5 0 0 vbench vbench qb5 sky130_fd_sc_hd__inv_2
xlq6 q6 0 0 vbench vbench qb6 sky130_fd_sc_hd__inv_2
xlq7 q7 0 0 vbench vbench qb7 sky130_fd_sc_hd__inv_2
xlq8 q8 0 0 vbench vbench qb8 sky130_fd_sc_hd__inv_2
xlq9 q9 0 0 vbench vbench qb9 sky130_fd_sc_hd__inv_2
xlq10 q10 0 0 vbench vbench qb10 sky130_fd_sc_hd__inv_2
xlq11 q11 0 0 vbench vbench qb11 sky130_fd_sc_hd__inv_2
xlq12 q12 0 0 vbench vbench qb12 sky130_fd_sc_hd__inv_2
xlq13 q13 0 0 vbench vbench qb13 sky130_fd_sc_hd__inv_2
xlq14 q14 0 0 vbench vbench qb14 sky130_fd_sc_hd__inv_2
xlq15 q15 0 0 vbench vbench qb15 sky130_fd_sc_hd__inv_2
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f
