// routed.v with the supply port VDD12 an input instead of an inout.
module central (ISO,
    SEL33,
    PAD_IN,
    RXD,
    TXD,
    TXN,
    VDD33,
    VSS,
    VDD12);
 input ISO;
 input SEL33;
 input [7:0] PAD_IN;
 output [7:0] RXD;
 input [7:0] TXD;
 output [7:0] TXN;
 inout VDD33;
 inout VSS;
 input VDD12;

 wire sel33_h;
 wire sel33_hi;
 wire sel33_hn0;
 wire sel33_hn1;
 wire sel33_lo;
 wire [7:0] tx_h;
 wire [7:0] tx_hn;

 FILL4 FILLER_0_0 ();
 FILL4 FILLER_0_102 ();
 FILL2 FILLER_0_106 ();
 FILL4 FILLER_0_110 ();
 FILL4 FILLER_0_114 ();
 FILL2 FILLER_0_118 ();
 FILL4 FILLER_0_12 ();
 FILL4 FILLER_0_16 ();
 FILL4 FILLER_0_20 ();
 FILL4 FILLER_0_24 ();
 FILL4 FILLER_0_28 ();
 FILL4 FILLER_0_32 ();
 FILL4 FILLER_0_38 ();
 FILL4 FILLER_0_4 ();
 FILL4 FILLER_0_42 ();
 FILL4 FILLER_0_46 ();
 FILL4 FILLER_0_50 ();
 FILL4 FILLER_0_54 ();
 FILL4 FILLER_0_58 ();
 FILL4 FILLER_0_62 ();
 FILL4 FILLER_0_66 ();
 FILL2 FILLER_0_70 ();
 FILL4 FILLER_0_74 ();
 FILL4 FILLER_0_78 ();
 FILL4 FILLER_0_8 ();
 FILL4 FILLER_0_82 ();
 FILL4 FILLER_0_86 ();
 FILL4 FILLER_0_90 ();
 FILL4 FILLER_0_94 ();
 FILL4 FILLER_0_98 ();
 FILL4 FILLER_1_0 ();
 FILL4 FILLER_1_102 ();
 FILL4 FILLER_1_106 ();
 FILL4 FILLER_1_110 ();
 FILL4 FILLER_1_114 ();
 FILL2 FILLER_1_118 ();
 FILL4 FILLER_1_12 ();
 FILL4 FILLER_1_16 ();
 FILL4 FILLER_1_20 ();
 FILL4 FILLER_1_24 ();
 FILL4 FILLER_1_28 ();
 FILL4 FILLER_1_4 ();
 FILL1 FILLER_1_74 ();
 FILL4 FILLER_1_78 ();
 FILL4 FILLER_1_8 ();
 FILL4 FILLER_1_82 ();
 FILL4 FILLER_1_86 ();
 FILL4 FILLER_1_90 ();
 FILL4 FILLER_1_94 ();
 FILL4 FILLER_1_98 ();
 FILL4 FILLER_2_0 ();
 FILL4 FILLER_2_102 ();
 FILL2 FILLER_2_106 ();
 FILL4 FILLER_2_110 ();
 FILL4 FILLER_2_114 ();
 FILL2 FILLER_2_118 ();
 FILL4 FILLER_2_12 ();
 FILL4 FILLER_2_16 ();
 FILL4 FILLER_2_20 ();
 FILL4 FILLER_2_24 ();
 FILL4 FILLER_2_28 ();
 FILL4 FILLER_2_32 ();
 FILL4 FILLER_2_38 ();
 FILL4 FILLER_2_4 ();
 FILL4 FILLER_2_42 ();
 FILL4 FILLER_2_8 ();
 FILL4 FILLER_2_86 ();
 FILL4 FILLER_2_90 ();
 FILL4 FILLER_2_94 ();
 FILL4 FILLER_2_98 ();
 FILL4 FILLER_3_0 ();
 FILL4 FILLER_3_106 ();
 FILL4 FILLER_3_110 ();
 FILL4 FILLER_3_114 ();
 FILL2 FILLER_3_118 ();
 FILL4 FILLER_3_12 ();
 FILL1 FILLER_3_16 ();
 FILL4 FILLER_3_4 ();
 FILL4 FILLER_3_57 ();
 FILL4 FILLER_3_61 ();
 FILL1 FILLER_3_65 ();
 FILL2 FILLER_3_69 ();
 FILL1 FILLER_3_71 ();
 FILL4 FILLER_3_74 ();
 FILL2 FILLER_3_78 ();
 FILL4 FILLER_3_8 ();
 FILL1 FILLER_3_86 ();
 FILL4 FILLER_4_0 ();
 FILL4 FILLER_4_110 ();
 FILL4 FILLER_4_114 ();
 FILL2 FILLER_4_118 ();
 FILL4 FILLER_4_12 ();
 FILL4 FILLER_4_16 ();
 FILL4 FILLER_4_20 ();
 FILL4 FILLER_4_24 ();
 FILL4 FILLER_4_28 ();
 FILL4 FILLER_4_32 ();
 FILL4 FILLER_4_38 ();
 FILL4 FILLER_4_4 ();
 FILL4 FILLER_4_42 ();
 FILL4 FILLER_4_46 ();
 FILL4 FILLER_4_50 ();
 FILL4 FILLER_4_54 ();
 FILL4 FILLER_4_58 ();
 FILL4 FILLER_4_62 ();
 FILL2 FILLER_4_66 ();
 FILL4 FILLER_4_8 ();
 FILL4 FILLER_5_0 ();
 FILL4 FILLER_5_114 ();
 FILL2 FILLER_5_118 ();
 FILL4 FILLER_5_12 ();
 FILL2 FILLER_5_16 ();
 FILL1 FILLER_5_18 ();
 FILL4 FILLER_5_4 ();
 FILL4 FILLER_5_59 ();
 FILL4 FILLER_5_63 ();
 FILL4 FILLER_5_67 ();
 FILL1 FILLER_5_71 ();
 FILL4 FILLER_5_8 ();
 FILL4 FILLER_6_0 ();
 FILL4 FILLER_6_101 ();
 FILL2 FILLER_6_105 ();
 FILL1 FILLER_6_107 ();
 FILL4 FILLER_6_110 ();
 FILL4 FILLER_6_114 ();
 FILL2 FILLER_6_118 ();
 FILL4 FILLER_6_12 ();
 FILL1 FILLER_6_16 ();
 FILL4 FILLER_6_4 ();
 FILL4 FILLER_6_78 ();
 FILL4 FILLER_6_8 ();
 FILL2 FILLER_6_82 ();
 FILL1 FILLER_6_84 ();
 FILL4 FILLER_6_93 ();
 FILL4 FILLER_6_97 ();
 FILL4 FILLER_7_0 ();
 FILL4 FILLER_7_106 ();
 FILL4 FILLER_7_110 ();
 FILL4 FILLER_7_114 ();
 FILL2 FILLER_7_118 ();
 FILL4 FILLER_7_4 ();
 FILL2 FILLER_7_51 ();
 FILL1 FILLER_7_53 ();
 FILL4 FILLER_7_62 ();
 FILL4 FILLER_7_66 ();
 FILL2 FILLER_7_70 ();
 FILL2 FILLER_7_82 ();
 FILL1 FILLER_8_0 ();
 FILL1 FILLER_8_107 ();
 FILL2 FILLER_8_118 ();
 FILL1 FILLER_8_60 ();
 FILL2 FILLER_8_80 ();
 FILL4 FILLER_9_0 ();
 FILL2 FILLER_9_106 ();
 FILL4 FILLER_9_110 ();
 FILL4 FILLER_9_114 ();
 FILL2 FILLER_9_118 ();
 FILL2 FILLER_9_4 ();
 FILL4 FILLER_9_41 ();
 FILL2 FILLER_9_45 ();
 FILL4 FILLER_9_50 ();
 FILL4 FILLER_9_54 ();
 FILL4 FILLER_9_58 ();
 FILL4 FILLER_9_62 ();
 FILL4 FILLER_9_66 ();
 FILL2 FILLER_9_70 ();
 FILL4 FILLER_9_74 ();
 FILL1 FILLER_9_86 ();
 TAP TAP_TAPCELL_ROW_0_0 ();
 TAP TAP_TAPCELL_ROW_0_1 ();
 TAP TAP_TAPCELL_ROW_0_2 ();
 TAP TAP_TAPCELL_ROW_1_3 ();
 TAP TAP_TAPCELL_ROW_2_4 ();
 TAP TAP_TAPCELL_ROW_2_5 ();
 TAP TAP_TAPCELL_ROW_3_6 ();
 TAP TAP_TAPCELL_ROW_4_7 ();
 TAP TAP_TAPCELL_ROW_4_8 ();
 TAP TAP_TAPCELL_ROW_5_9 ();
 TAP TAP_TAPCELL_ROW_6_10 ();
 TAP TAP_TAPCELL_ROW_6_11 ();
 TAP TAP_TAPCELL_ROW_7_12 ();
 TAP TAP_TAPCELL_ROW_8_13 ();
 TAP TAP_TAPCELL_ROW_8_14 ();
 TAP TAP_TAPCELL_ROW_9_15 ();
 TAP TAP_TAPCELL_ROW_9_16 ();
 TAP TAP_TAPCELL_ROW_9_17 ();
 LSDN_X1 rx_dn0 (.A(PAD_IN[0]),
    .SEL33(sel33_lo),
    .Y(RXD[0]));
 LSDN_X1 rx_dn1 (.A(PAD_IN[1]),
    .SEL33(sel33_lo),
    .Y(RXD[1]));
 LSDN_X1 rx_dn2 (.A(PAD_IN[2]),
    .SEL33(sel33_lo),
    .Y(RXD[2]));
 LSDN_X1 rx_dn3 (.A(PAD_IN[3]),
    .SEL33(sel33_lo),
    .Y(RXD[3]));
 LSDN_X1 rx_dn4 (.A(PAD_IN[4]),
    .SEL33(sel33_hi),
    .Y(RXD[4]));
 LSDN_X1 rx_dn5 (.A(PAD_IN[5]),
    .SEL33(sel33_hi),
    .Y(RXD[5]));
 LSDN_X1 rx_dn6 (.A(PAD_IN[6]),
    .SEL33(sel33_hi),
    .Y(RXD[6]));
 LSDN_X1 rx_dn7 (.A(PAD_IN[7]),
    .SEL33(sel33_hi),
    .Y(RXD[7]));
 INV_X1 sel_inv0a (.A(sel33_h),
    .Y(sel33_hn0));
 INV_X1 sel_inv0b (.A(sel33_hn0),
    .Y(sel33_lo));
 INV_X1 sel_inv1a (.A(sel33_h),
    .Y(sel33_hn1));
 INV_X1 sel_inv1b (.A(sel33_hn1),
    .Y(sel33_hi));
 LSUP_X1 sel_up (.A(SEL33),
    .Y(sel33_h));
 INV_X1 tx_inv0 (.A(tx_h[0]),
    .Y(tx_hn[0]));
 INV_X1 tx_inv1 (.A(tx_h[1]),
    .Y(tx_hn[1]));
 INV_X1 tx_inv2 (.A(tx_h[2]),
    .Y(tx_hn[2]));
 INV_X1 tx_inv3 (.A(tx_h[3]),
    .Y(tx_hn[3]));
 INV_X1 tx_inv4 (.A(tx_h[4]),
    .Y(tx_hn[4]));
 INV_X1 tx_inv5 (.A(tx_h[5]),
    .Y(tx_hn[5]));
 INV_X1 tx_inv6 (.A(tx_h[6]),
    .Y(tx_hn[6]));
 INV_X1 tx_inv7 (.A(tx_h[7]),
    .Y(tx_hn[7]));
 ISOLO_X1 tx_iso0 (.A(tx_hn[0]),
    .ISO(ISO),
    .Y(TXN[0]));
 ISOLO_X1 tx_iso1 (.A(tx_hn[1]),
    .ISO(ISO),
    .Y(TXN[1]));
 ISOLO_X1 tx_iso2 (.A(tx_hn[2]),
    .ISO(ISO),
    .Y(TXN[2]));
 ISOLO_X1 tx_iso3 (.A(tx_hn[3]),
    .ISO(ISO),
    .Y(TXN[3]));
 ISOLO_X1 tx_iso4 (.A(tx_hn[4]),
    .ISO(ISO),
    .Y(TXN[4]));
 ISOLO_X1 tx_iso5 (.A(tx_hn[5]),
    .ISO(ISO),
    .Y(TXN[5]));
 ISOLO_X1 tx_iso6 (.A(tx_hn[6]),
    .ISO(ISO),
    .Y(TXN[6]));
 ISOLO_X1 tx_iso7 (.A(tx_hn[7]),
    .ISO(ISO),
    .Y(TXN[7]));
 LSUP_X1 tx_up0 (.A(TXD[0]),
    .Y(tx_h[0]));
 LSUP_X1 tx_up1 (.A(TXD[1]),
    .Y(tx_h[1]));
 LSUP_X1 tx_up2 (.A(TXD[2]),
    .Y(tx_h[2]));
 LSUP_X1 tx_up3 (.A(TXD[3]),
    .Y(tx_h[3]));
 LSUP_X1 tx_up4 (.A(TXD[4]),
    .Y(tx_h[4]));
 LSUP_X1 tx_up5 (.A(TXD[5]),
    .Y(tx_h[5]));
 LSUP_X1 tx_up6 (.A(TXD[6]),
    .Y(tx_h[6]));
 LSUP_X1 tx_up7 (.A(TXD[7]),
    .Y(tx_h[7]));
endmodule
