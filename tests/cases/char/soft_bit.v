// One bit of the soft word: two joint groups on one match node, into the combine
module soft_bit (WL, BL1, nBL1, BL2, nBL2, IN1, IN2, M1, M2, M3, OTHER, MATCH);
    input WL, BL1, nBL1, BL2, nBL2, IN1, IN2, M1, M2, M3, OTHER;
    output MATCH;
    wire B, D, Y, N;

    rm_group1 g1 (.WL(WL), .BL1(BL1), .nBL1(nBL1), .IN1(IN1), .B(B), .D(D), .Y(Y));
    rm_group2 g2 (.WL(WL), .BL2(BL2), .nBL2(nBL2), .IN2(IN2), .B(B), .D(D), .Y(Y));
    rm_nand4_1 combine (.A(Y), .B(M1), .C(M2), .D(M3), .Y(N));
    rm_nor2_1 word (.A(N), .B(OTHER), .Y(MATCH));
endmodule
