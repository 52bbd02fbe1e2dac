`timescale 1ns / 1ps

module lna_ctrl_reset_tb;

    logic       clk;
    logic       en;
    logic       rst_n;
    logic       cmp;
    logic [1:0] gain = 2'b01;
    logic [4:0] code;
    logic       half;
    logic       pre_en;
    logic       latch_clk;
    logic [2:0] steer;
    logic       done;

    logic       clock_on = 1'b0;
    logic       sampling = 1'b0;
    int         unknown = 0;

    lna_ctrl dut (.*);

    always #50 if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    // cmp is left unknown until the first firing because the latch has no reset
    always @(posedge latch_clk) cmp <= #20 (code > 5'd9);

    function automatic int unknown_bits();
        logic [11:0] outputs;
        int          count;
        outputs = {code, half, pre_en, latch_clk, steer, done};
        count = 0;
        for (int position = 0; position < 12; position++)
            if ($isunknown(outputs[position]))
                count++;
        return count;
    endfunction

    always #1 if (sampling) unknown += unknown_bits();

    initial begin
        #10 en = 1'b0;
        rst_n = 1'b0;
        #1 sampling = 1'b1;

        // en from its pin
        #200 clock_on = 1'b1;
        rst_n = 1'b1;
        #537 en = 1'b1;
        #2500;
        for (int setting = 0; setting < 4; setting++) begin
            gain = 2'(setting);
            #20;
        end
        en = 1'b0;
        #400;

        // en tied high, released by the power-on reset
        rst_n = 1'b0;
        #100 en = 1'b1;
        #443 rst_n = 1'b1;
        #2500;
        rst_n = 1'b0;
        #400;
        $display("reset_unknown = %0d", unknown);
        $finish(0);
    end

endmodule
