// Trim controller
//
// Counts OUT's rising edges over windows of WINDOW pump cycles, scans the
// trim codes outward from code 4, and applies the middle code of the
// longest run of codes that divide. SETTLE and WINDOW are counts of pump
// cycles.

`timescale 1ns / 1ps

module trim_controller #(
    parameter integer SETTLE = 192,
    parameter integer WINDOW = 96
) (
    input  wire pump,
    input  wire out,
    input  wire reset,
    output wire trim0,
    output wire trim1,
    output wire trim2,
    output reg  done,
    output reg  fail
);

    // Size the counters
    localparam integer COUNT_BITS = 16;
    localparam integer CYCLE_BITS = 16;
    localparam [CYCLE_BITS-1:0] SETTLE_CYCLES = SETTLE[CYCLE_BITS-1:0];
    localparam [CYCLE_BITS-1:0] WINDOW_CYCLES = WINDOW[CYCLE_BITS-1:0];
    localparam [COUNT_BITS-1:0] FEWEST_EDGES = WINDOW[COUNT_BITS:1] - 1'b1;
    localparam [COUNT_BITS-1:0] MOST_EDGES = WINDOW[COUNT_BITS:1] + 1'b1;

    // Name the states
    localparam [2:0] SCAN_SETTLE  = 3'd0;
    localparam [2:0] SCAN_COUNT   = 3'd1;
    localparam [2:0] CHOOSE       = 3'd2;
    localparam [2:0] FINAL_SETTLE = 3'd3;
    localparam [2:0] FINAL_COUNT  = 3'd4;
    localparam [2:0] FINISHED     = 3'd5;

    // Count OUT's rising edges in Gray code
    //
    // The count crosses into the pump's domain through two flops. A Gray
    // code changes one bit an edge, so a sample is never a mix of two counts.
    reg [COUNT_BITS-1:0] out_binary;
    reg [COUNT_BITS-1:0] out_gray;
    always @(posedge out or posedge reset) begin
        if (reset) begin
            out_binary <= 0;
            out_gray <= 0;
        end else begin
            out_binary <= out_binary + 1'b1;
            out_gray <= (out_binary + 1'b1) ^ ((out_binary + 1'b1) >> 1);
        end
    end

    // Synchronise the count to the pump
    reg [COUNT_BITS-1:0] gray_first;
    reg [COUNT_BITS-1:0] gray_second;
    always @(posedge pump or posedge reset) begin
        if (reset) begin
            gray_first <= 0;
            gray_second <= 0;
        end else begin
            gray_first <= out_gray;
            gray_second <= gray_first;
        end
    end

    // Decode the Gray count
    function [COUNT_BITS-1:0] gray_to_binary(input [COUNT_BITS-1:0] gray);
        integer bit_index;
        begin
            gray_to_binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
            for (bit_index = COUNT_BITS - 2; bit_index >= 0; bit_index = bit_index - 1)
                gray_to_binary[bit_index] = gray_to_binary[bit_index+1] ^ gray[bit_index];
        end
    endfunction

    wire [COUNT_BITS-1:0] edge_count = gray_to_binary(gray_second);

    // Judge a window's edge count
    function divides(input [COUNT_BITS-1:0] edges);
        begin
            divides = (edges >= FEWEST_EDGES) && (edges <= MOST_EDGES);
        end
    endfunction

    // Take the code of a scan step, outward from code 4
    function [2:0] scan_code(input [2:0] scan_step);
        begin
            case (scan_step)
                3'd0: scan_code = 3'd4;
                3'd1: scan_code = 3'd3;
                3'd2: scan_code = 3'd5;
                3'd3: scan_code = 3'd2;
                3'd4: scan_code = 3'd6;
                3'd5: scan_code = 3'd1;
                3'd6: scan_code = 3'd7;
                default: scan_code = 3'd0;
            endcase
        end
    endfunction

    // Choose the middle code of the longest run of dividing codes
    //
    // A tie takes the lower run. A run of even length takes its middle
    // code nearer code 4, which can never tie, since the two middles are
    // adjacent codes. Bit 3 of the result is set when some code divides.
    function [3:0] choose(input [7:0] verdicts);
        integer start;
        integer length;
        integer best_start;
        integer best_length;
        integer lower_middle;
        integer upper_middle;
        integer lower_distance;
        integer upper_distance;
        begin
            best_start = 0;
            best_length = 0;
            length = 0;
            for (start = 0; start < 8; start = start + 1) begin
                if (verdicts[start])
                    length = length + 1;
                else
                    length = 0;
                if (length > best_length) begin
                    best_length = length;
                    best_start = start - length + 1;
                end
            end
            lower_middle = best_start + (best_length - 1) / 2;
            upper_middle = best_start + best_length / 2;
            lower_distance = lower_middle > 4 ? lower_middle - 4 : 4 - lower_middle;
            upper_distance = upper_middle > 4 ? upper_middle - 4 : 4 - upper_middle;
            if (best_length == 0)
                choose = 4'b0100;
            else if (upper_distance < lower_distance)
                choose = {1'b1, upper_middle[2:0]};
            else
                choose = {1'b1, lower_middle[2:0]};
        end
    endfunction

    // Hold the scan and the choice
    reg [2:0] state;
    reg [2:0] code;
    reg [2:0] step;
    reg [7:0] dividing;
    reg [CYCLE_BITS-1:0] settled;
    reg [CYCLE_BITS-1:0] counted;
    reg [COUNT_BITS-1:0] window_start;

    wire [COUNT_BITS-1:0] window_edges = edge_count - window_start;
    wire window_ended = counted == WINDOW_CYCLES;
    wire [3:0] choice = choose(dividing);

    assign trim0 = code[0];
    assign trim1 = code[1];
    assign trim2 = code[2];

    always @(posedge pump or posedge reset) begin
        if (reset) begin
            state <= SCAN_SETTLE;
            code <= 3'd4;
            step <= 0;
            dividing <= 0;
            settled <= 1;
            counted <= 1;
            window_start <= 0;
            done <= 0;
            fail <= 0;
        end else begin
            case (state)

                // Settle a scanned code, ending early on a complete window that divides
                SCAN_SETTLE: begin
                    settled <= settled + 1'b1;
                    counted <= counted + 1'b1;
                    if (window_ended || settled == SETTLE_CYCLES) begin
                        window_start <= edge_count;
                        counted <= 1;
                    end
                    if (settled == SETTLE_CYCLES || (window_ended && divides(window_edges)))
                        state <= SCAN_COUNT;
                end

                // Count a scanned code and go on to the next
                SCAN_COUNT: begin
                    counted <= counted + 1'b1;
                    if (window_ended) begin
                        dividing[code] <= divides(window_edges);
                        window_start <= edge_count;
                        counted <= 1;
                        settled <= 1;
                        if (step == 3'd7) begin
                            state <= CHOOSE;
                        end else begin
                            step <= step + 1'b1;
                            code <= scan_code(step + 1'b1);
                            state <= SCAN_SETTLE;
                        end
                    end
                end

                // Apply the choice, or hold code 4 when no code is left
                CHOOSE: begin
                    settled <= 1;
                    if (choice[3]) begin
                        code <= choice[2:0];
                        state <= FINAL_SETTLE;
                    end else begin
                        code <= 3'd4;
                        done <= 1;
                        fail <= 1;
                        state <= FINISHED;
                    end
                end

                // Settle the chosen code fully
                FINAL_SETTLE: begin
                    settled <= settled + 1'b1;
                    if (settled == SETTLE_CYCLES) begin
                        window_start <= edge_count;
                        counted <= 1;
                        state <= FINAL_COUNT;
                    end
                end

                // Count the chosen code once more, and drop it when it misses
                FINAL_COUNT: begin
                    counted <= counted + 1'b1;
                    if (window_ended) begin
                        if (divides(window_edges)) begin
                            done <= 1;
                            state <= FINISHED;
                        end else begin
                            dividing[code] <= 0;
                            state <= CHOOSE;
                        end
                    end
                end

                default: begin
                end

            endcase
        end
    end

endmodule
