module tiny (clk,
    ready,
    d,
    q);
 input clk;
 output ready;
 input [1:0] d;
 output [1:0] q;

 wire clknet_0_clk;
 wire \state[0] ;
 wire net1;

 sky130_fd_sc_hd__clkbuf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfxtp_1 \q[0]$_DFF_P_  (.D(d[0]),
    .Q(q[0]),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__dfxtp_1 \q[1]$_DFF_P_  (.D(d[1]),
    .Q(q[1]),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__conb_1 tie (.HI(net1));
 sky130_fd_sc_hd__and2_1 _3_ (.A(net1),
    .B(\state[0] ),
    .X(ready));
 sky130_fd_sc_hd__inv_1 _4_ (.A(q[0]),
    .Y(\state[0] ));
endmodule
