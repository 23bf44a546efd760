module small (a,
    y,
    bus);
 input a;
 output y;
 input [1:0] bus;

 wire mid;
 wire \inner.net[0] ;

 kit_inv first (.A(a),
    .Y(mid));
 kit_nand \second$cell  (.A(mid),
    .B(bus[1]),
    .Y(\inner.net[0] ));
 kit_inv third (.A(\inner.net[0] ),
    .Y(y));
endmodule
