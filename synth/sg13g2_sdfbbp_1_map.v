// Yosys's D flip-flop on sg13g2_sdfbbp_1
//
// dfflibmap of Yosys 0.69 stops on this cell's scan next_state with
// "D flip-flops are not supported", so the scan select is tied to D here,
// with SCE and SCD low and SET_B and RESET_B high.
module \$_DFF_P_ (
    input  D,
    input  C,
    output Q
);
    sg13g2_sdfbbp_1 _TECHMAP_REPLACE_ (
        .CLK(C),
        .D(D),
        .SCD(1'b0),
        .SCE(1'b0),
        .SET_B(1'b1),
        .RESET_B(1'b1),
        .Q(Q),
        .Q_N()
    );
endmodule
