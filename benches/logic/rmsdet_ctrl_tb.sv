// =============================================================================
// rmsdet_ctrl_tb.sv -- self-checking testbench of the control logic
// =============================================================================

`timescale 1ns / 1ps

module rmsdet_ctrl_tb;

    logic        en;
    logic [3:0]  gain;
    logic [8:0]  ofs;
    logic        en_on;
    logic        en_off;
    logic [15:0] tap;
    logic [8:0]  dac_p_n;
    logic [8:0]  dac_n_n;

    integer failures = 0;
    integer vectors  = 0;

    rmsdet_ctrl dut (
        .en      (en),
        .gain    (gain),
        .ofs     (ofs),
        .en_on   (en_on),
        .en_off  (en_off),
        .tap     (tap),
        .dac_p_n (dac_p_n),
        .dac_n_n (dac_n_n)
    );

    // Reference model, bit by bit
    task automatic check;
        logic [15:0] want_tap;
        logic [8:0]  want_p;
        logic [8:0]  want_n;
        integer      difference;
        integer      size;
        for (int i = 0; i < 16; i++)
            want_tap[i] = (en === 1'b1) && (gain == i);
        // |2 ofs - 511| units, into the p leg for codes from 256 up
        difference = 2 * ofs - 511;
        size = difference < 0 ? -difference : difference;
        for (int i = 0; i < 9; i++) begin
            want_p[i] = !((en === 1'b1) && difference > 0 && size[i]);
            want_n[i] = !((en === 1'b1) && difference < 0 && size[i]);
        end

        vectors++;
        if (en_on !== en || en_off !== !en || tap !== want_tap
                || dac_p_n !== want_p || dac_n_n !== want_n) begin
            failures++;
            if (failures <= 10)
                $display("mismatch en=%b gain=%0d ofs=%0d: en_on=%b en_off=%b tap=%h dac_p_n=%b dac_n_n=%b, expected tap=%h dac_p_n=%b dac_n_n=%b",
                         en, gain, ofs, en_on, en_off, tap, dac_p_n, dac_n_n, want_tap, want_p, want_n);
        end
    endtask

    // Every code, en both ways
    initial begin
        for (int enable = 0; enable < 2; enable++)
            for (int g = 0; g < 16; g++)
                for (int o = 0; o < 512; o++) begin
                    en   = enable[0];
                    gain = g[3:0];
                    ofs  = o[8:0];
                    #1;
                    check();
                end

        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
