`timescale 1ns / 1ps

module lna_ctrl #(
    // the mirror overshoots for about 0.6 us after en at ss, so the search waits five cycles
    parameter int WAIT_CYCLES = 5
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [1:0] gain,
    output logic [4:0] code,
    output logic       half,
    output logic       pre_en,
    output logic       latch_clk,
    output logic [2:0] steer,
    output logic       done
);

    logic [1:0] en_sync;
    logic [2:0] settle;
    logic       search;
    logic       fire;
    logic [4:0] trial;
    logic [4:0] decided;
    logic       run;

    // the power-on reset and en each hold the logic in reset
    assign run = en & rst_n;

    // cmp high means the trial current is too high, so the trial bit is cleared
    assign decided = cmp ? (code & ~trial) : code;

    // synchroniser, settling wait and search
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            en_sync <= 2'b00;
            settle  <= '0;
            search  <= 1'b0;
            fire    <= 1'b0;
            trial   <= 5'b10000;
            code    <= 5'b10000;
            half    <= 1'b0;
            pre_en  <= 1'b0;
            done    <= 1'b0;
        end else begin
            en_sync <= {en_sync[0], 1'b1};

            if (en_sync[1] && !search && !done) begin
                pre_en <= 1'b1;
                settle <= settle + 1'b1;
                if (settle == 3'(WAIT_CYCLES - 1))
                    search <= 1'b1;
            end

            if (search) begin
                fire <= !fire;
                if (fire) begin
                    if (trial[0]) begin
                        code   <= decided;
                        search <= 1'b0;
                        half   <= 1'b1;
                        pre_en <= 1'b0;
                        done   <= 1'b1;
                    end else begin
                        code  <= decided | (trial >> 1);
                        trial <= trial >> 1;
                    end
                end
            end
        end
    end

    // fire is high for the second cycle of each bit and changes just after a
    // rising edge, while ~clk is already low, so the gated pulse cannot glitch
    assign latch_clk = fire & ~clk;

    // gain decoder
    always_comb begin
        case (gain)
            2'b00:   steer = 3'b111;
            2'b01:   steer = 3'b011;
            default: steer = 3'b001;
        endcase
    end

endmodule
