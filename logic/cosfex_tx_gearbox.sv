// TX gearbox, 16 bits at 1 GHz to 8 bits at 2 GHz

`timescale 1ns / 1ps

module cosfex_tx_gearbox (
    input  logic        clk,
    input  logic        tx_clk2,
    input  logic        rst_n,
    input  logic [15:0] word,
    output logic [7:0]  tx_d
);

    logic       toggle;
    logic       toggle_seen;
    logic       middle_next;
    logic [7:0] high_byte;

    // mark each clk cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;
    end

    // The tx_clk2 rising edge that coincides with clk's is never used to sample clk-domain
    // flops. The falling edges of tx_clk2 see the toggle settled and mark which rising edge
    // comes in the middle of a clk cycle, where word is stable.
    always_ff @(negedge tx_clk2 or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            middle_next <= 1'b0;
        end else begin
            toggle_seen <= toggle;
            middle_next <= toggle != toggle_seen;
        end
    end

    // low byte in the middle of the cycle, high byte at the next clk edge
    always_ff @(posedge tx_clk2 or negedge rst_n) begin
        if (!rst_n) begin
            tx_d      <= '0;
            high_byte <= '0;
        end else if (middle_next) begin
            tx_d      <= word[7:0];
            high_byte <= word[15:8];
        end else begin
            tx_d <= high_byte;
        end
    end

endmodule
