// Cosfex lane logic

`timescale 1ns / 1ps

module cosfex_logic (
    input  logic        clk,
    input  logic        rst_n,

    // register bus
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        read,
    output logic [15:0] rdata,

    // transmit
    input  logic        tx_clk2,
    output logic [7:0]  tx_d,

    // receive
    input  logic        rx_clk2,
    input  logic [7:0]  rx_q,
    input  logic [3:0]  rx_e,
    input  logic [15:0] left_data,
    input  logic [15:0] right_data,
    output logic [15:0] rx_data,
    output logic        rx_valid,

    // codes
    output logic [4:0]  driver_code,
    output logic [5:0]  thr_hi,
    output logic [5:0]  thr_lo,
    output logic [5:0]  thr_err,
    output logic [5:0]  delay_code,
    output logic [4:0]  cancel_left,
    output logic [4:0]  cancel_right,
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

    // status
    output logic        trained,
    output logic        idle,
    output logic        overrange,
    output logic        check_failed,
    output logic        timeout
);

endmodule
