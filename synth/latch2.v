// Two latches, each with its own gate port
//
// The gates are separate ports because a one-cell library has no inverter
// with which to build a master-slave pair from one clock.
module latch2 (
    input  d,
    input  g1,
    input  g2,
    output q
);
    reg first;
    reg second;

    always @* if (g1) first = d;
    always @* if (g2) second = first;

    assign q = second;
endmodule
