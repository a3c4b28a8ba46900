// One comparison element from its two joint groups, which share B, D and the match node Y
module group_pair (WL, BL1, nBL1, BL2, nBL2, IN1, IN2, Y);
    input WL, BL1, nBL1, BL2, nBL2, IN1, IN2;
    output Y;
    wire B, D;

    rm_group1 group1 (.WL(WL), .BL1(BL1), .nBL1(nBL1), .IN1(IN1), .B(B), .D(D), .Y(Y));
    rm_group2 group2 (.WL(WL), .BL2(BL2), .nBL2(nBL2), .IN2(IN2), .B(B), .D(D), .Y(Y));
endmodule
