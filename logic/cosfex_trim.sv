// Slicer offset trim

`timescale 1ns / 1ps

module cosfex_trim #(
    parameter int SAMPLE_WORDS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [4:0]  pipeline,
    input  logic [29:0] initial_trim,
    input  logic [15:0] data_word,
    input  logic [15:0] error_word,
    output logic        busy,
    output logic        done,
    output logic [29:0] trim,
    output logic        force_hi,
    output logic        force_lo
);

    typedef enum logic [1:0] {
        S_IDLE,
        S_WAIT,
        S_COUNT,
        S_DECIDE
    } state_t;

    state_t      state;
    logic [2:0]  slicer;
    logic [2:0]  step;
    logic [5:0]  wait_count;
    logic [3:0]  word_count;
    logic [8:0]  sample_ones;
    logic        first_output;
    logic        positive;
    logic [4:0]  magnitude;
    logic [4:0]  trial;
    logic [15:0] observed;
    logic [15:0] mask;
    logic        output_high;
    logic        next_positive;
    logic [4:0]  next_magnitude;

    // Icarus counts an expression given to $countones wrongly, so it only ever gets a variable
    function automatic logic [4:0] ones(input logic [15:0] bits);
        return 5'($countones(bits));
    endfunction

    // trial magnitude for steps 1..5, bits 4 down to 0
    assign trial = magnitude | (5'd1 << (3'd5 - step));

    // slicers ehi, elo, ohi, olo, err; even bits come first in each byte
    assign observed = (slicer == 3'd4) ? error_word : data_word;
    assign mask     = (slicer == 3'd2 || slicer == 3'd3) ? 16'hAAAA : 16'h5555;

    assign output_high = sample_ones > 9'(SAMPLE_WORDS * 4);

    // next search state from this read
    always_comb begin
        next_positive  = positive;
        next_magnitude = magnitude;
        if (step == 3'd0) begin
            next_positive  = output_high;
            next_magnitude = '0;
        end else if (output_high == first_output) begin
            next_magnitude = trial;
        end
    end

    // {tsign, magnitude}, tsign set only for a positive non-zero code
    function automatic logic [5:0] code(input logic up, input logic [4:0] size);
        return {up && size != 5'd0, size};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_IDLE;
            busy         <= 1'b0;
            done         <= 1'b0;
            trim         <= '0;
            force_hi     <= 1'b0;
            force_lo     <= 1'b0;
            slicer       <= '0;
            step         <= '0;
            wait_count   <= '0;
            word_count   <= '0;
            sample_ones <= '0;
            first_output <= 1'b0;
            positive     <= 1'b0;
            magnitude    <= '0;
        end else if (abort) begin
            state    <= S_IDLE;
            busy     <= 1'b0;
            done     <= 1'b0;
            force_hi <= 1'b0;
            force_lo <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                S_IDLE: begin
                    if (start) begin
                        busy       <= 1'b1;
                        trim       <= initial_trim;
                        trim[5:0]  <= '0;
                        slicer     <= '0;
                        step       <= '0;
                        magnitude  <= '0;
                        force_hi   <= 1'b1;
                        force_lo   <= 1'b0;
                        wait_count <= 6'(pipeline) + 6'd2;
                        state      <= S_WAIT;
                    end
                end

                // let the code reach the words
                S_WAIT: begin
                    if (wait_count == '0) begin
                        sample_ones <= '0;
                        word_count <= '0;
                        state      <= S_COUNT;
                    end else begin
                        wait_count <= wait_count - 6'd1;
                    end
                end

                // majority over several words of samples
                S_COUNT: begin
                    sample_ones <= sample_ones + 9'(ones(observed & mask));
                    word_count <= word_count + 4'd1;
                    if (word_count == 4'(SAMPLE_WORDS - 1))
                        state <= S_DECIDE;
                end

                // search step of the shared trim search
                S_DECIDE: begin
                    if (step == 3'd0)
                        first_output <= output_high;
                    positive  <= next_positive;
                    magnitude <= next_magnitude;

                    if (step == 3'd5) begin
                        trim[6 * slicer +: 6] <= code(next_positive, next_magnitude);
                        if (slicer == 3'd4) begin
                            busy     <= 1'b0;
                            done     <= 1'b1;
                            force_hi <= 1'b0;
                            state    <= S_IDLE;
                        end else begin
                            slicer                      <= slicer + 3'd1;
                            step                        <= '0;
                            trim[6 * (slicer + 1) +: 6] <= '0;
                            force_hi <= slicer == 3'd1 || slicer == 3'd3;
                            force_lo <= slicer == 3'd0 || slicer == 3'd2;
                            wait_count <= 6'(pipeline) + 6'd2;
                            state      <= S_WAIT;
                        end
                    end else begin
                        step <= step + 3'd1;
                        trim[6 * slicer +: 6] <= code(next_positive,
                            next_magnitude | (5'd1 << (3'd4 - step)));
                        wait_count <= 6'(pipeline) + 6'd2;
                        state      <= S_WAIT;
                    end
                end

                default: state <= S_IDLE;
            endcase
        end
    end

endmodule
