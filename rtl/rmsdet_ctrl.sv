// =============================================================================
// rmsdet_ctrl.sv -- tap decoder, DAC bit drivers, enables
// =============================================================================

module rmsdet_ctrl (
    input  logic       en,
    input  logic [3:0] gain,
    input  logic [8:0] ofs,
    output logic       en_on,
    output logic       en_off,
    output logic [15:0] tap,
    output logic [8:0] dac_p_n,
    output logic [8:0] dac_n_n
);

    // Enables for the analog blocks
    assign en_on  = en;
    assign en_off = ~en;

    // One-hot gain tap, all open in power-down
    always_comb begin
        tap = '0;
        if (en)
            tap[gain] = 1'b1;
    end

    // Offset DAC steering, active-low PMOS gates, both open in power-down.
    // The DAC turns |2 ofs - 511| units on, all into the leg of the code's
    // sign, and leaves the rest off, so that neither leg carries current that
    // the code does not need. Bit 0 is always on.
    logic [8:0] magnitude;
    assign magnitude = {ofs[8] ? ofs[7:0] : ~ofs[7:0], 1'b1};
    assign dac_p_n = ~({9{en & ofs[8]}} & magnitude);
    assign dac_n_n = ~({9{en & ~ofs[8]}} & magnitude);

endmodule
