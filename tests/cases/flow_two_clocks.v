// gate-level stand-in with the ports and the two clock domains of tetlo_bandcal
module tetlo_bandcal (clk_ref, div_out, rst_n, start, target, band, vtune_hold, vtune_high, done, fail);
  input clk_ref, div_out, rst_n, start;
  input [12:0] target;
  output band, vtune_hold, vtune_high, done, fail;

  wire one, zero, ref_rst_n, div_rst_n, start_meta, start_sync, window_enable;
  wire window_meta, window_sync, count, count_next, counted, reach_low, reach_mid, reach_high, reach;

  sky130_fd_sc_hd__conb_1 tie (.HI(one), .LO(zero));

  // reference domain
  sky130_fd_sc_hd__dfrtp_1 ref_reset (.CLK(clk_ref), .D(one), .RESET_B(rst_n), .Q(ref_rst_n));
  sky130_fd_sc_hd__dfrtp_1 start_meta_reg (.CLK(clk_ref), .D(start), .RESET_B(ref_rst_n), .Q(start_meta));
  sky130_fd_sc_hd__dfrtp_1 start_sync_reg (.CLK(clk_ref), .D(start_meta), .RESET_B(ref_rst_n), .Q(start_sync));
  sky130_fd_sc_hd__dfrtp_1 window_enable_reg (.CLK(clk_ref), .D(start_sync), .RESET_B(ref_rst_n), .Q(window_enable));
  sky130_fd_sc_hd__dfrtp_1 counted_reg (.CLK(clk_ref), .D(count), .RESET_B(ref_rst_n), .Q(counted));
  sky130_fd_sc_hd__and4_1 reach_low_gate (.A(target[0]), .B(target[1]), .C(target[2]), .D(target[3]), .X(reach_low));
  sky130_fd_sc_hd__and4_1 reach_mid_gate (.A(target[4]), .B(target[5]), .C(target[6]), .D(target[7]), .X(reach_mid));
  sky130_fd_sc_hd__and4_1 reach_high_gate (.A(target[8]), .B(target[9]), .C(target[10]), .D(target[11]), .X(reach_high));
  sky130_fd_sc_hd__and4_1 reach_gate (.A(reach_low), .B(reach_mid), .C(reach_high), .D(target[12]), .X(reach));
  sky130_fd_sc_hd__dfrtp_1 done_reg (.CLK(clk_ref), .D(reach), .RESET_B(ref_rst_n), .Q(done));
  sky130_fd_sc_hd__dfrtp_1 fail_reg (.CLK(clk_ref), .D(counted), .RESET_B(ref_rst_n), .Q(fail));
  sky130_fd_sc_hd__buf_1 band_buffer (.A(counted), .X(band));
  sky130_fd_sc_hd__buf_1 hold_buffer (.A(window_enable), .X(vtune_hold));
  sky130_fd_sc_hd__buf_1 high_buffer (.A(start_sync), .X(vtune_high));

  // divider domain
  sky130_fd_sc_hd__dfrtp_1 div_reset (.CLK(div_out), .D(one), .RESET_B(rst_n), .Q(div_rst_n));
  sky130_fd_sc_hd__dfrtp_1 window_meta_reg (.CLK(div_out), .D(window_enable), .RESET_B(div_rst_n), .Q(window_meta));
  sky130_fd_sc_hd__dfrtp_1 window_sync_reg (.CLK(div_out), .D(window_meta), .RESET_B(div_rst_n), .Q(window_sync));
  sky130_fd_sc_hd__xor2_1 count_gate (.A(window_sync), .B(count), .X(count_next));
  sky130_fd_sc_hd__dfrtp_1 count_reg (.CLK(div_out), .D(count_next), .RESET_B(div_rst_n), .Q(count));
endmodule
