module himara_ctrl (clk,
    dclk,
    eq,
    lat,
    rst,
    rstn,
    trk,
    dout,
    q);
 input clk;
 output dclk;
 output eq;
 output lat;
 output rst;
 input rstn;
 output trk;
 output [3:0] dout;
 input [15:1] q;

 wire clk_b;
 wire \q_b[1] ;

 sg13g2_inv_1 u_clock (.Y(clk_b),
    .A(clk));
 sg13g2_inv_1 \u_vote[1]  (.Y(\q_b[1] ),
    .A(q[1]));
 sg13g2_tielo u_trk (.L_LO(trk));
 sg13g2_tielo u_rst (.L_LO(rst));
 sg13g2_tielo u_lat (.L_LO(lat));
 sg13g2_tielo u_eq (.L_LO(eq));
 sg13g2_tielo \u_dout[0]  (.L_LO(dout[0]));
 sg13g2_tielo \u_dout[1]  (.L_LO(dout[1]));
 sg13g2_tielo \u_dout[2]  (.L_LO(dout[2]));
 sg13g2_tielo \u_dout[3]  (.L_LO(dout[3]));
 assign dclk = trk;
 sg13g2_decap_4 FILLER_1 ();
endmodule
