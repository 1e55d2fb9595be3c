// ----------------------------------------------------------------------------
// sequencer_warning.v    Module with one Yosys warning
// ----------------------------------------------------------------------------

// The net 'implied' is never declared, which Yosys reports once.
module warned (
    input  wire a,
    output wire y
);

    assign implied = a;
    assign y = implied;

endmodule
