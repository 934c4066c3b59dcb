// Function of the central block: every lane's TXN and RXD over each TXD and PAD_IN pattern, ISO and SEL33.
`timescale 1ns/1ps
module central_tb;
  reg [7:0] TXD;
  reg [7:0] PAD_IN;
  reg SEL33;
  reg ISO;
  wire [7:0] TXN;
  wire [7:0] RXD;
  integer pattern, mode, side, errors, vectors;

  central dut (.TXD(TXD), .SEL33(SEL33), .ISO(ISO), .PAD_IN(PAD_IN), .TXN(TXN), .RXD(RXD));

  initial begin
    errors = 0;
    vectors = 0;
    for (mode = 0; mode < 4; mode = mode + 1)
      for (pattern = 0; pattern < 256; pattern = pattern + 1)
        for (side = 0; side < 2; side = side + 1) begin
          {ISO, SEL33} = mode[1:0];
          TXD = pattern[7:0];
          PAD_IN = side ? ~pattern[7:0] : pattern[7:0];
          #20;
          vectors = vectors + 1;
          if (TXN !== (~TXD & {8{~ISO}}) || RXD !== PAD_IN) begin
            errors = errors + 1;
            if (errors <= 10)
              $display("mismatch ISO=%b SEL33=%b TXD=%b PAD_IN=%b: TXN=%b RXD=%b", ISO, SEL33, TXD, PAD_IN, TXN, RXD);
          end
        end
    $display("vectors %0d errors %0d", vectors, errors);
    $finish;
  end
endmodule
