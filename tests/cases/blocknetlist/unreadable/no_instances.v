// lanes.v without its instances.
module lanes (ISO,
    TXD,
    TXN);
 input ISO;
 input [1:0] TXD;
 output [1:0] TXN;

 wire [1:0] tx_h;
 wire [1:0] tx_hn;

endmodule
