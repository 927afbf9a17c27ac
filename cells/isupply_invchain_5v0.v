module isupply_invchain_5v0 (Y, A);
    output Y;
    input A;
    buf (Y, A);
endmodule
