// lanes.v with TXN declared again as a wire of three bits.
module lanes (ISO,
    TXD,
    TXN);
 input ISO;
 input [1:0] TXD;
 output [1:0] TXN;

 wire [2:0] TXN;
 wire [1:0] tx_h;
 wire [1:0] tx_hn;

 INV_X1 tx_inv0 (.A(tx_h[0]),
    .Y(tx_hn[0]));
 INV_X1 tx_inv1 (.A(tx_h[1]),
    .Y(tx_hn[1]));
 ISOLO_X1 tx_iso0 (.A(tx_hn[0]),
    .ISO(ISO),
    .Y(TXN[0]));
 ISOLO_X1 tx_iso1 (.A(tx_hn[1]),
    .ISO(ISO),
    .Y(TXN[1]));
 LSUP_X1 tx_up0 (.A(TXD[0]),
    .Y(tx_h[0]));
 LSUP_X1 tx_up1 (.A(TXD[1]),
    .Y(tx_h[1]));
endmodule
