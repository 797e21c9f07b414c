// Logic bench top
`timescale 1ps/1ps

module cosfex_bench_top (
    input  logic        rst_n,
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        read,
    input  logic        rx_run,
    input  logic [47:0] rx_words,
    input  logic [7:0]  rx_epoch,
    input  logic [31:0] neighbour_words,
    output logic [15:0] rdata,
    output logic [40:0] observe,
    output logic [82:0] codes
);

    // bench clocks: clk and tx_clk2 rise together from 1 ns, rx_clk2 runs while rx_run is high
    logic clk = 1'b0;
    logic tx_clk2 = 1'b0;
    logic rx_clk2 = 1'b0;

    initial begin
        #1000;
        forever begin
            clk = 1'b1;
            tx_clk2 = 1'b1;
            #250 tx_clk2 = 1'b0;
            #250 clk = 1'b0;
            tx_clk2 = 1'b1;
            #250 tx_clk2 = 1'b0;
            #250;
        end
    end

    always begin
        wait (rx_run === 1'b1);
        rx_clk2 = 1'b1;
        #250 rx_clk2 = 1'b0;
        #250;
    end

    // RX words from the harness, up to four a refill, the next one after each falling edge of
    // rx_clk2. Each is taken 1 ps after the edge, once the harness has written a new refill
    // at that edge.
    logic [11:0] rx_word = '0;
    logic [7:0]  epoch_seen = '0;
    logic [2:0]  word_index = '0;

    always @(negedge rx_clk2) begin
        #1;
        if (rx_run === 1'b1) begin
            if (rx_epoch != epoch_seen) begin
                epoch_seen = rx_epoch;
                word_index = '0;
            end
            if (word_index < 3'd4) begin
                rx_word    = rx_words[12 * word_index +: 12];
                word_index = word_index + 3'd1;
            end
        end
    end

    // logic under test
    logic [7:0]  tx_d;
    logic [15:0] rx_data;
    logic        rx_valid;
    logic [4:0]  driver_pd_code, driver_pu_code, termination_code, cancel_left, cancel_right;
    logic [5:0]  thr_hi, thr_lo, thr_err, delay_code;
    logic [5:0]  trim_ehi, trim_elo, trim_ohi, trim_olo, trim_err;
    logic        cal, force_hi, force_lo, rx_clock_enable, rx_divider_reset, cancel_range;
    logic        trained, idle, overrange, check_failed, timeout;

    cosfex_logic logic_top (
        .clk, .rst_n, .addr, .wdata, .write, .read, .rdata,
        .tx_clk2, .tx_d, .rx_clk2, .rx_q(rx_word[7:0]), .rx_e(rx_word[11:8]),
        .left_data(neighbour_words[15:0]), .right_data(neighbour_words[31:16]),
        .rx_data, .rx_valid, .driver_pd_code, .driver_pu_code, .termination_code, .thr_hi, .thr_lo, .thr_err, .delay_code,
        .cancel_left, .cancel_right, .cancel_range, .trim_ehi, .trim_elo, .trim_ohi, .trim_olo, .trim_err,
        .cal, .force_hi, .force_lo, .rx_clock_enable, .rx_divider_reset,
        .trained, .idle, .overrange, .check_failed, .timeout
    );

    // TX words taken by the serialiser, the newest in the low byte
    logic [15:0] tx_history = 16'd0;

    always @(negedge tx_clk2) tx_history <= {tx_history[7:0], tx_d};

    // codes as they were before the last rising edge of clk, so the harness reads them only when
    // they change
    logic [82:0] codes_before = '0;

    always @(posedge clk) codes_before <= codes;

    assign observe = {codes != codes_before, rx_divider_reset, rx_clock_enable, timeout, check_failed,
                      overrange, idle, trained, rx_valid, rx_data, tx_history};
    assign codes = {cancel_range, force_lo, force_hi, cal, trim_err, trim_olo, trim_ohi, trim_elo, trim_ehi,
                    cancel_right, cancel_left, delay_code, thr_err, thr_lo, thr_hi, termination_code,
                    driver_pu_code, driver_pd_code};

endmodule
