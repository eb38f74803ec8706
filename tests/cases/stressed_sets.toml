# -----------------------------------------------------------------------------
# stressed_sets.toml
# Hand-derived stressed vectors of every PMOS of the eight cells
# -----------------------------------------------------------------------------

# Each PMOS maps to a Liberty expression over the cell inputs. It is true in
# the vectors where the gate sits more than half the supply below the higher
# channel terminal, as read from the kit netlist.

# XP0 to VDD, XP1 and XP4 in parallel to net3, XP2 to Y. Node net1 with net3
# floats high when A1 and A2 are high and C1 is high.
[sg13g2_a221oi_1]
XP0 = "!A1"
XP3 = "!A2"
XP1 = "!B1 & (!A1 | !A2 | C1)"
XP4 = "!B2 & (!A1 | !A2 | C1)"
XP2 = "!C1 & !(A1 & A2) & !(B1 & B2)"

# XP0 at VDD, XP1 in the middle, XP2 at Y. Node net3 with net2 floats high
# when A and C are high.
[sg13g2_nor3_1]
XP0 = "!A"
XP1 = "!B & (!A | C)"
XP2 = "!A & !B & !C"

# Select inverter XP0 drives Sb, XP1-XP2 and XP3-XP4 drive net6 = !X, XP5
# drives X.
[sg13g2_mux2_1]
XP0 = "!S"
XP1 = "!S"
XP3 = "S"
XP2 = "!A0 & (!S | !A1)"
XP4 = "!A1 & (S | !A0)"
XP5 = "(!S & A0) | (S & A1)"

# NAND stage XP0 and XP1 drives net1, XP4 pulls Y up from net1, XP2-XP3
# pull Y up when A and B are low.
[sg13g2_xnor2_1]
XP0 = "!A"
XP1 = "!B"
XP4 = "A & B"
XP2 = "!A"
XP3 = "!A & !B"

[sg13g2_nand4_1]
XP0 = "!A"
XP1 = "!B"
XP2 = "!C"
XP3 = "!D"

# XP0 drives net1 = !A, XP1 drives X from net1
[sg13g2_buf_8]
XP0 = "!A"
XP1 = "A"

[sg13g2_inv_1]
XP0 = "!A"

[sg13g2_nand2_1]
XP0 = "!A"
XP1 = "!B"
