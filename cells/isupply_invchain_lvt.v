module isupply_invchain_lvt (Y, A);
    output Y;
    input A;
    buf (Y, A);
endmodule
