// =============================================================================
// rmsdet_ctrl_reset_tb.sv -- unknown outputs after power-up
// =============================================================================

`timescale 1ns / 1ps

module rmsdet_ctrl_reset_tb;

    logic        en;
    logic [3:0]  gain;
    logic [8:0]  ofs;
    logic        en_on;
    logic        en_off;
    logic [15:0] tap;
    logic [8:0]  dac_p_n;
    logic [8:0]  dac_n_n;

    integer unknown_outputs = 0;
    integer cases           = 0;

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

    // One power-up: inputs unknown, then floating, then driven
    task automatic power_up(input logic enable, input logic [3:0] code, input logic [8:0] offset);
        logic [35:0] outputs;
        en = 1'bx; gain = 'x; ofs = 'x;
        #5;
        en = 1'bz; gain = 'z; ofs = 'z;
        #5;
        en = enable; gain = code; ofs = offset;
        #5;

        cases++;
        outputs = {en_on, en_off, tap, dac_p_n, dac_n_n};
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown output bit %0d after en=%b gain=%0d ofs=%0d", i, enable, code, offset);
            end
    endtask

    // Input classes
    initial begin
        power_up(1'b0, 4'd0, 9'd0);
        power_up(1'b0, 4'd8, 9'd256);
        power_up(1'b0, 4'd15, 9'd511);
        for (int g = 0; g < 16; g++) begin
            power_up(1'b1, g[3:0], 9'd0);
            power_up(1'b1, g[3:0], 9'd256);
            power_up(1'b1, g[3:0], 9'd511);
        end

        $display("cases = %0d", cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
