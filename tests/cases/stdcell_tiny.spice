.subckt tiny_cells clk rst_n d_1 d_0 q y vddl vss
X_1_ _0_ d_0 d_1 vddl vss sg13g2_nand2_1
X_2_ y _0_ vddl vss sg13g2_inv_1
X_3_ q clk y rst_n vddl vss sg13g2_dfrbpq_1
.ends tiny_cells
