// ------------------------------------------------------------------------------
// small.v    inverter-only design for the Yosys mapping check
// ------------------------------------------------------------------------------
module small (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire y_a,
    output wire y_b,
    output wire y_c,
    output wire y_d,
    output wire y_pass
);

    // inverted inputs
    assign y_a = ~a;
    assign y_b = ~b;
    assign y_c = ~c;
    assign y_d = ~(~(~d));

    // double inversion folds to a wire
    assign y_pass = ~(~a);

endmodule
