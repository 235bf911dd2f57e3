module sequencer (acc_en,
    clamp,
    clk,
    ftr_en,
    hdr_en,
    iso,
    ready,
    rst_n,
    sleep);
 output acc_en;
 output clamp;
 input clk;
 output ftr_en;
 output hdr_en;
 output iso;
 output ready;
 input rst_n;
 input sleep;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire reset_meta;
 wire reset_n;
 wire net1;
 wire net2;
 wire \step[0] ;
 wire \step_next[0] ;
 wire \step_next[1] ;
 wire net;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire net8;
 wire net9;

 sky130_fd_sc_hd__nor2b_1 _07_ (.A(net4),
    .B_N(net2),
    .Y(\step_next[0] ));
 sky130_fd_sc_hd__and2_1 _08_ (.A(net2),
    .B(net4),
    .X(_01_));
 sky130_fd_sc_hd__nand2_1 _09_ (.A(net2),
    .B(net4),
    .Y(_02_));
 sky130_fd_sc_hd__inv_1 _10_ (.A(net2),
    .Y(_03_));
 sky130_fd_sc_hd__o21a_1 _11_ (.A1(net4),
    .A2(\step[0] ),
    .B1(net2),
    .X(\step_next[1] ));
 sky130_fd_sc_hd__nand2b_1 _12_ (.A_N(reset_n),
    .B(net2),
    .Y(_04_));
 sky130_fd_sc_hd__o21ai_0 _13_ (.A1(net4),
    .A2(\step[0] ),
    .B1(net2),
    .Y(_00_));
 sky130_fd_sc_hd__dfrtp_1 \acc_en$_DFF_PN0_  (.D(_00_),
    .Q(net3),
    .RESET_B(net9),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dlygate4sd3_1 hold10 (.A(sleep),
    .X(net8));
 sky130_fd_sc_hd__dlygate4sd3_1 hold11 (.A(reset_n),
    .X(net9));
 sky130_fd_sc_hd__buf_2 input2 (.A(rst_n),
    .X(net1));
 sky130_fd_sc_hd__buf_2 input3 (.A(net8),
    .X(net2));
 sky130_fd_sc_hd__dfstp_1 \iso$_DFF_PN1_  (.D(_01_),
    .Q(net6),
    .SET_B(net9),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__buf_2 output4 (.A(net3),
    .X(acc_en));
 sky130_fd_sc_hd__buf_2 output5 (.A(net4),
    .X(clamp));
 sky130_fd_sc_hd__buf_2 output6 (.A(net5),
    .X(ftr_en));
 sky130_fd_sc_hd__buf_2 output7 (.A(net5),
    .X(hdr_en));
 sky130_fd_sc_hd__buf_2 output8 (.A(net6),
    .X(iso));
 sky130_fd_sc_hd__buf_2 output9 (.A(net7),
    .X(ready));
 sky130_fd_sc_hd__dfbbp_1 \power_on$_DFFSR_PNP_  (.D(_02_),
    .Q(net5),
    .Q_N(_05_),
    .RESET_B(_04_),
    .SET_B(net2),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \ready$_DFF_PN0_  (.D(_03_),
    .Q(net7),
    .RESET_B(net9),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \reset_meta$_DFF_PN0_  (.D(net),
    .Q(reset_meta),
    .RESET_B(net1),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__conb_1 \reset_meta$_DFF_PN0__1  (.HI(net));
 sky130_fd_sc_hd__dfrtp_1 \reset_n$_DFF_PN0_  (.D(reset_meta),
    .Q(reset_n),
    .RESET_B(net1),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \step[0]$_DFF_PN0_  (.D(\step_next[0] ),
    .Q(\step[0] ),
    .RESET_B(net9),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfstp_1 \step[1]$_DFF_PN1_  (.D(\step_next[1] ),
    .Q(net4),
    .SET_B(net9),
    .CLK(clknet_1_0__leaf_clk));
endmodule
