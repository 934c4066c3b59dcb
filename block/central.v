// Central block of eight lanes, with TXN = !TXD & !ISO and RXD = PAD_IN at the level that SEL33 selects.
module central (TXD, SEL33, ISO, PAD_IN, TXN, RXD);
  input [7:0] TXD;
  input SEL33;
  input ISO;
  input [7:0] PAD_IN;
  output [7:0] TXN;
  output [7:0] RXD;

  wire sel33_h, sel33_hn0, sel33_hn1, sel33_lo, sel33_hi;
  wire [7:0] tx_h, tx_hn;

  LSUP_X1 sel_up (.A(SEL33), .Y(sel33_h));
  INV_X1 sel_inv0a (.A(sel33_h), .Y(sel33_hn0));
  INV_X1 sel_inv0b (.A(sel33_hn0), .Y(sel33_lo));
  INV_X1 sel_inv1a (.A(sel33_h), .Y(sel33_hn1));
  INV_X1 sel_inv1b (.A(sel33_hn1), .Y(sel33_hi));

  LSUP_X1 tx_up0 (.A(TXD[0]), .Y(tx_h[0]));
  INV_X1 tx_inv0 (.A(tx_h[0]), .Y(tx_hn[0]));
  ISOLO_X1 tx_iso0 (.A(tx_hn[0]), .ISO(ISO), .Y(TXN[0]));
  LSDN_X1 rx_dn0 (.A(PAD_IN[0]), .SEL33(sel33_lo), .Y(RXD[0]));

  LSUP_X1 tx_up1 (.A(TXD[1]), .Y(tx_h[1]));
  INV_X1 tx_inv1 (.A(tx_h[1]), .Y(tx_hn[1]));
  ISOLO_X1 tx_iso1 (.A(tx_hn[1]), .ISO(ISO), .Y(TXN[1]));
  LSDN_X1 rx_dn1 (.A(PAD_IN[1]), .SEL33(sel33_lo), .Y(RXD[1]));

  LSUP_X1 tx_up2 (.A(TXD[2]), .Y(tx_h[2]));
  INV_X1 tx_inv2 (.A(tx_h[2]), .Y(tx_hn[2]));
  ISOLO_X1 tx_iso2 (.A(tx_hn[2]), .ISO(ISO), .Y(TXN[2]));
  LSDN_X1 rx_dn2 (.A(PAD_IN[2]), .SEL33(sel33_lo), .Y(RXD[2]));

  LSUP_X1 tx_up3 (.A(TXD[3]), .Y(tx_h[3]));
  INV_X1 tx_inv3 (.A(tx_h[3]), .Y(tx_hn[3]));
  ISOLO_X1 tx_iso3 (.A(tx_hn[3]), .ISO(ISO), .Y(TXN[3]));
  LSDN_X1 rx_dn3 (.A(PAD_IN[3]), .SEL33(sel33_lo), .Y(RXD[3]));

  LSUP_X1 tx_up4 (.A(TXD[4]), .Y(tx_h[4]));
  INV_X1 tx_inv4 (.A(tx_h[4]), .Y(tx_hn[4]));
  ISOLO_X1 tx_iso4 (.A(tx_hn[4]), .ISO(ISO), .Y(TXN[4]));
  LSDN_X1 rx_dn4 (.A(PAD_IN[4]), .SEL33(sel33_hi), .Y(RXD[4]));

  LSUP_X1 tx_up5 (.A(TXD[5]), .Y(tx_h[5]));
  INV_X1 tx_inv5 (.A(tx_h[5]), .Y(tx_hn[5]));
  ISOLO_X1 tx_iso5 (.A(tx_hn[5]), .ISO(ISO), .Y(TXN[5]));
  LSDN_X1 rx_dn5 (.A(PAD_IN[5]), .SEL33(sel33_hi), .Y(RXD[5]));

  LSUP_X1 tx_up6 (.A(TXD[6]), .Y(tx_h[6]));
  INV_X1 tx_inv6 (.A(tx_h[6]), .Y(tx_hn[6]));
  ISOLO_X1 tx_iso6 (.A(tx_hn[6]), .ISO(ISO), .Y(TXN[6]));
  LSDN_X1 rx_dn6 (.A(PAD_IN[6]), .SEL33(sel33_hi), .Y(RXD[6]));

  LSUP_X1 tx_up7 (.A(TXD[7]), .Y(tx_h[7]));
  INV_X1 tx_inv7 (.A(tx_h[7]), .Y(tx_hn[7]));
  ISOLO_X1 tx_iso7 (.A(tx_hn[7]), .ISO(ISO), .Y(TXN[7]));
  LSDN_X1 rx_dn7 (.A(PAD_IN[7]), .SEL33(sel33_hi), .Y(RXD[7]));
endmodule
