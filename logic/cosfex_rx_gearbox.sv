// RX gearbox and clock-crossing FIFO

`timescale 1ns / 1ps

module cosfex_rx_gearbox #(
    parameter int START_FILL = 3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    input  logic        slip_hold,
    input  logic        slip_skip,

    input  logic        rx_clk2,
    input  logic [7:0]  rx_q,
    input  logic [3:0]  rx_e,

    output logic [15:0] word,
    output logic [15:0] error_word,
    output logic        running,
    output logic        full_error,
    output logic        empty_error
);

    logic        hold_q;
    logic [1:0]  write_release;
    logic        write_rst_n;
    logic        half;
    logic [7:0]  low_q;
    logic [3:0]  low_e;
    logic [3:0]  write_pointer;
    logic [3:0]  write_gray;
    logic [23:0] entry [8];

    logic [3:0]  gray_sync1;
    logic [3:0]  gray_sync2;
    logic [3:0]  synced_pointer;
    logic [3:0]  read_pointer;
    logic [3:0]  fill;
    logic [23:0] read_entry;

    // hold request on clk, set at once by reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            hold_q <= 1'b1;
        else
            hold_q <= hold;
    end

    // release the write side on its own clock
    always_ff @(posedge rx_clk2 or posedge hold_q) begin
        if (hold_q)
            write_release <= '0;
        else
            write_release <= {write_release[0], 1'b1};
    end
    assign write_rst_n = write_release[1];

    // pair bytes and write one word every other rx_clk2 edge
    always_ff @(posedge rx_clk2 or negedge write_rst_n) begin
        if (!write_rst_n) begin
            half          <= 1'b0;
            low_q         <= '0;
            low_e         <= '0;
            write_pointer <= '0;
            write_gray    <= '0;
            for (int index = 0; index < 8; index++)
                entry[index] <= '0;
        end else begin
            half <= !half;
            if (!half) begin
                low_q <= rx_q;
                low_e <= rx_e;
            end else begin
                entry[write_pointer[2:0]] <= {rx_e, low_e, rx_q, low_q};
                write_pointer <= write_pointer + 4'd1;
                write_gray    <= (write_pointer + 4'd1) ^ ((write_pointer + 4'd1) >> 1);
            end
        end
    end

    // Gray pointer into clk
    function automatic logic [3:0] binary(input logic [3:0] gray);
        logic [3:0] value;
        value[3] = gray[3];
        for (int bit_index = 2; bit_index >= 0; bit_index--)
            value[bit_index] = value[bit_index + 1] ^ gray[bit_index];
        return value;
    endfunction

    assign synced_pointer = binary(gray_sync2);
    assign fill       = synced_pointer - read_pointer;
    assign read_entry = entry[read_pointer[2:0]];

    // read one word every cycle once the fill is reached
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_sync1   <= '0;
            gray_sync2   <= '0;
            read_pointer <= '0;
            running      <= 1'b0;
            word         <= '0;
            error_word   <= '0;
            full_error   <= 1'b0;
            empty_error  <= 1'b0;
        end else if (hold_q) begin
            gray_sync1   <= '0;
            gray_sync2   <= '0;
            read_pointer <= '0;
            running      <= 1'b0;
            word         <= '0;
            error_word   <= '0;
            full_error   <= 1'b0;
            empty_error  <= 1'b0;
        end else begin
            gray_sync1 <= write_gray;
            gray_sync2 <= gray_sync1;

            if (!running && fill >= 4'(START_FILL))
                running <= 1'b1;

            // A slip repeats or drops one word, so the stream moves by a word against clk
            if (running) begin
                read_pointer <= read_pointer + (slip_hold ? 4'd0 : slip_skip ? 4'd2 : 4'd1);
                word         <= read_entry[15:0];
                for (int bit_index = 0; bit_index < 4; bit_index++) begin
                    error_word[2 * bit_index]         <= read_entry[16 + bit_index];
                    error_word[2 * bit_index + 1]     <= 1'b0;
                    error_word[8 + 2 * bit_index]     <= read_entry[20 + bit_index];
                    error_word[8 + 2 * bit_index + 1] <= 1'b0;
                end
            end

            // flag a fill outside 1..6 entries as seen through the synchroniser
            full_error  <= running && fill >= 4'd7 && fill <= 4'd11;
            empty_error <= running && (fill == 4'd0 || fill >= 4'd12);
        end
    end

endmodule
