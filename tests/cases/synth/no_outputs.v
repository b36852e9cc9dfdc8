// ------------------------------------------------------------------------------
// no_outputs.v    module small without a signal to compare
// ------------------------------------------------------------------------------
module small (
    input wire a
);
endmodule
