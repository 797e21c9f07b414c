// Logic stand-in with known unknown outputs

`timescale 1ns / 1ps

module cosfex_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        read,
    output logic [15:0] rdata,
    input  logic        tx_clk2,
    output logic [7:0]  tx_d,
    input  logic        rx_clk2,
    input  logic [7:0]  rx_q,
    input  logic [3:0]  rx_e,
    input  logic [15:0] left_data,
    input  logic [15:0] right_data,
    output logic [15:0] rx_data,
    output logic        rx_valid,
    output logic [4:0]  driver_pd_code,
    output logic [4:0]  driver_pu_code,
    output logic [4:0]  termination_code,
    output logic [5:0]  thr_hi,
    output logic [5:0]  thr_lo,
    output logic [5:0]  thr_err,
    output logic [5:0]  delay_code,
    output logic [4:0]  cancel_left,
    output logic [4:0]  cancel_right,
    output logic        cancel_range,
    output logic [5:0]  trim_ehi,
    output logic [5:0]  trim_elo,
    output logic [5:0]  trim_ohi,
    output logic [5:0]  trim_olo,
    output logic [5:0]  trim_err,
    output logic        cal,
    output logic        force_hi,
    output logic        force_lo,
    output logic        rx_clock_enable,
    output logic        rx_divider_reset,
    output logic        trained,
    output logic        idle,
    output logic        overrange,
    output logic        check_failed,
    output logic        timeout
);

    // every output from a reset flip-flop, but trim_olo, tx_d[3:0] and timeout never set
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0; rx_data <= '0; rx_valid <= 1'b0; driver_pd_code <= 5'd16;
            driver_pu_code <= 5'd16; termination_code <= 5'd15;
            thr_hi <= 6'd40; thr_lo <= 6'd24; thr_err <= 6'd48; delay_code <= 6'd32;
            cancel_left <= '0; cancel_right <= '0; cancel_range <= 1'b0; trim_ehi <= '0; trim_elo <= '0;
            trim_ohi <= '0; trim_err <= '0; cal <= 1'b0; force_hi <= 1'b0;
            force_lo <= 1'b0; rx_clock_enable <= 1'b0; rx_divider_reset <= 1'b1;
            trained <= 1'b0; idle <= 1'b0; overrange <= 1'b0; check_failed <= 1'b0;
        end
    end

    always_ff @(posedge tx_clk2 or negedge rst_n) begin
        if (!rst_n)
            tx_d[7:4] <= '0;
    end

endmodule
