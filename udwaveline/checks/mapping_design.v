// ----------------------------------------------------------------------------
// mapping_design.v  4-bit magnitude comparator for the mapping check
// ----------------------------------------------------------------------------
// The outputs depend on every input bit and on no constant, so the mapped
// netlist needs no tie cell, which the library does not have.
module mapping_design (a, b, greater, equal, less);
    input  [3:0] a;
    input  [3:0] b;
    output       greater;
    output       equal;
    output       less;

    assign greater = a > b;
    assign equal   = a == b;
    assign less    = !(greater | equal);
endmodule
