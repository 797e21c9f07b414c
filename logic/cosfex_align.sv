// Bit and word aligner

`timescale 1ns / 1ps

module cosfex_align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  position,
    input  logic [15:0] data_in,
    input  logic [15:0] error_in,
    output logic [15:0] data_out,
    output logic [15:0] error_out
);

    logic [15:0] data_previous;
    logic [15:0] error_previous;
    logic [15:0] data_selected;
    logic [15:0] error_selected;
    logic [15:0] data_selected_previous;
    logic [15:0] error_selected_previous;
    logic [31:0] data_window;
    logic [31:0] error_window;

    // select 16 bits at the offset
    assign data_window    = {data_in, data_previous};
    assign error_window   = {error_in, error_previous};
    assign data_selected  = data_window[position[3:0] +: 16];
    assign error_selected = error_window[position[3:0] +: 16];

    // Positions 0..15 take one word of extra delay, so the output word starts
    // position bits into the window of the two words before it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_previous           <= '0;
            error_previous          <= '0;
            data_selected_previous  <= '0;
            error_selected_previous <= '0;
            data_out                <= '0;
            error_out               <= '0;
        end else begin
            data_previous           <= data_in;
            error_previous          <= error_in;
            data_selected_previous  <= data_selected;
            error_selected_previous <= error_selected;
            data_out                <= position[4] ? data_selected : data_selected_previous;
            error_out               <= position[4] ? error_selected : error_selected_previous;
        end
    end

endmodule
