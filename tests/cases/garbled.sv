// =============================================================================
// garbled.sv -- a module that does not parse
// =============================================================================

module garbled_case (
    input  logic a,
    output logic y
);
    assign y = a &;
endmodule
