// Bit and word aligner

`timescale 1ns / 1ps

module cosfex_align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  position,
    input  logic [15:0] data_in,
    input  logic [15:0] error_in,
    output logic [15:0] data_out,
    output logic [15:0] error_out
);

    logic [15:0] data_previous;
    logic [15:0] error_previous;
    logic [15:0] data_selected [2];
    logic [15:0] error_selected [2];

    // Position p takes 16 bits from bit p[3:0] of the window over the last two input words and
    // delays them by two words for p 0..15, one for 16..31 and none for 32..47, so each step
    // of p takes the stream one bit later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_previous     <= '0;
            error_previous    <= '0;
            data_selected[0]  <= '0;
            data_selected[1]  <= '0;
            error_selected[0] <= '0;
            error_selected[1] <= '0;
            data_out          <= '0;
            error_out         <= '0;
        end else begin
            logic [15:0] data_now;
            logic [15:0] error_now;
            data_now  = 16'({data_in, data_previous} >> position[3:0]);
            error_now = 16'({error_in, error_previous} >> position[3:0]);

            data_previous     <= data_in;
            error_previous    <= error_in;
            data_selected[0]  <= data_now;
            data_selected[1]  <= data_selected[0];
            error_selected[0] <= error_now;
            error_selected[1] <= error_selected[0];
            case (position[5:4])
                2'd0: begin
                    data_out  <= data_selected[1];
                    error_out <= error_selected[1];
                end
                2'd1: begin
                    data_out  <= data_selected[0];
                    error_out <= error_selected[0];
                end
                default: begin
                    data_out  <= data_now;
                    error_out <= error_now;
                end
            endcase
        end
    end

endmodule
