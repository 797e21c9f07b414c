// PRBS word generator

`timescale 1ns / 1ps

module cosfex_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  select,
    input  logic        load,
    input  logic        enable,
    output logic [15:0] word
);

    logic [30:0] history;
    logic [46:0] stream;

    // Bit j of the next word follows x^7+x^6+1, x^15+x^14+1 or x^31+x^28+1 on the
    // stream, history[30] being the latest bit sent
    function automatic logic [46:0] extend(input logic [30:0] past, input logic [1:0] polynomial);
        logic [46:0] bits;
        bits = {16'd0, past};
        for (int j = 0; j < 16; j++) begin
            case (polynomial)
                2'd0:    bits[31 + j] = bits[24 + j] ^ bits[25 + j];
                2'd1:    bits[31 + j] = bits[16 + j] ^ bits[17 + j];
                default: bits[31 + j] = bits[j] ^ bits[3 + j];
            endcase
        end
        return bits;
    endfunction

    assign stream = extend(history, select);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '1;
            word    <= '0;
        end else if (load) begin
            history <= '1;
            word    <= '0;
        end else if (enable) begin
            history <= stream[46:16];
            word    <= stream[46:31];
        end
    end

endmodule
