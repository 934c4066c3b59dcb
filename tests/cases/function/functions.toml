# Each truth table lists the output for the input vectors counted up from all zero,
# with the first input as the most significant bit.

[[function]]
name = "INV"
text = "!A"
inputs = ["A"]
truth = "10"
verilog = "~A"
liberty = "!A"
arcs = [{pin = "A", sense = "negative_unate", states = [{}]}]

[[function]]
name = "NAND2"
text = "!(A & B)"
inputs = ["A", "B"]
truth = "1110"
verilog = "~((A & B))"
liberty = "!((A & B))"
arcs = [
  {pin = "A", sense = "negative_unate", states = [{B = 1}]},
  {pin = "B", sense = "negative_unate", states = [{A = 1}]},
]

[[function]]
name = "ISOLO"
text = "A & !ISO"
inputs = ["A", "ISO"]
truth = "0010"
verilog = "(A & ~ISO)"
liberty = "(A & !ISO)"
arcs = [
  {pin = "A", sense = "positive_unate", states = [{ISO = 0}]},
  {pin = "ISO", sense = "negative_unate", states = [{A = 1}]},
]

[[function]]
name = "ISOHI"
text = "A | !ISO_N"
inputs = ["A", "ISO_N"]
truth = "1011"
verilog = "(A | ~ISO_N)"
liberty = "(A | !ISO_N)"
arcs = [
  {pin = "A", sense = "positive_unate", states = [{ISO_N = 1}]},
  {pin = "ISO_N", sense = "negative_unate", states = [{A = 0}]},
]

# A has three side states, B and C one each
[[function]]
name = "OAI21"
text = "!(A & (B + C))"
inputs = ["A", "B", "C"]
truth = "11111000"
verilog = "~((A & (B | C)))"
liberty = "!((A & (B + C)))"
arcs = [
  {pin = "A", sense = "negative_unate", states = [{B = 0, C = 1}, {B = 1, C = 0}, {B = 1, C = 1}]},
  {pin = "B", sense = "negative_unate", states = [{A = 1, C = 0}]},
  {pin = "C", sense = "negative_unate", states = [{A = 1, B = 0}]},
]

# EN is read but never changes the output, so it has no arc
[[function]]
name = "BUF_UNUSED_EN"
text = "A | (EN & !EN)"
inputs = ["A", "EN"]
truth = "0011"
verilog = "(A | (EN & ~EN))"
liberty = "(A | (EN & !EN))"
arcs = [{pin = "A", sense = "positive_unate", states = [{EN = 0}, {EN = 1}]}]

[[function]]
name = "TIE_HIGH"
text = "1"
inputs = []
truth = "1"
verilog = "1'b1"
liberty = "1"
arcs = []

# NOT UNATE
[[refused]]
name = "XOR2"
text = "A ^ B"
inputs = ["A", "B"]

[[refused]]
name = "MUX2"
text = "(A & !S) | (B & S)"
inputs = ["A", "B", "S"]

# GARBLED TEXT
[garbled]
texts = ["", "   ", "A &", "(A | B", "A | B)", "A B", "A'", "2", "A # B", "10", "!", "()", "A & | B"]
