// One rm_trinv_1 with its ports on the block's pins
module trinv_load (A, EN, ENB, Z);
    input A, EN, ENB;
    output Z;

    rm_trinv_1 trinv (.A(A), .EN(EN), .ENB(ENB), .Z(Z));
endmodule
