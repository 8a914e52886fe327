// Band calibration

`timescale 1ns / 1ps

module band_cal #(
    parameter int SETTLE_CYCLES = 32,
    parameter int WINDOW_CYCLES = 256,
    parameter int TARGET_COUNT = 352,
    parameter int MIN_COUNT = 176,
    parameter int TIMEOUT_CYCLES = 64
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clk_div,
    output logic [3:0] band,
    output logic       done,
    output logic       error
);

    localparam int COUNT_BITS = 11;
    localparam int CYCLE_BITS = 9;
    localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;
    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(TARGET_COUNT);
    localparam logic [COUNT_BITS-1:0] MINIMUM = COUNT_BITS'(MIN_COUNT);
    localparam logic [CYCLE_BITS-1:0] SETTLE_LAST = CYCLE_BITS'(SETTLE_CYCLES - 1);
    localparam logic [CYCLE_BITS-1:0] WINDOW_LAST = CYCLE_BITS'(WINDOW_CYCLES - 1);
    localparam logic [CYCLE_BITS-1:0] TIMEOUT_LAST = CYCLE_BITS'(TIMEOUT_CYCLES - 1);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] WINDOW = 3'd2;
    localparam logic [2:0] WAIT   = 3'd3;
    localparam logic [2:0] DECIDE = 3'd4;
    localparam logic [2:0] FINISH = 3'd5;

    localparam logic [1:0] SEARCH     = 2'd0;
    localparam logic [1:0] FINAL_LOW  = 2'd1;
    localparam logic [1:0] FINAL_HIGH = 2'd2;

    // Divided clock domain

    // The divided domain needs no reset synchroniser: gate is low when rst_n
    // rises, so none of these flops changes on the first edges after release.
    logic                  gate;
    logic                  gate_meta, gate_sync, gate_last;
    logic [COUNT_BITS-1:0] edge_count;
    logic [COUNT_BITS-1:0] held_count;
    logic                  capture_toggle;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;
        end
    end

    // count edges while the synchronised gate is high, saturating
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            edge_count <= '0;
        else if (gate_sync && !gate_last)
            edge_count <= 1;
        else if (gate_sync && edge_count != COUNT_FULL)
            edge_count <= edge_count + 1'b1;
    end

    // capture on the synchronised stop and signal it by a toggle
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            held_count <= '0;
            capture_toggle <= 1'b0;
        end else if (!gate_sync && gate_last) begin
            held_count <= edge_count;
            capture_toggle <= ~capture_toggle;
        end
    end

    // Reference domain

    logic                  toggle_meta, toggle_sync, toggle_seen;
    logic [2:0]            state;
    logic [1:0]            phase;
    logic [1:0]            bit_index;
    logic [3:0]            code;
    logic [3:0]            found;
    logic [CYCLE_BITS-1:0] cycles;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] low_count;
    logic                  start_last;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
        end else begin
            toggle_meta <= capture_toggle;
            toggle_sync <= toggle_meta;
        end
    end

    // distances of two counts from the target
    logic [COUNT_BITS-1:0] low_distance, high_distance;

    always_comb begin
        low_distance = (low_count > TARGET)
            ? low_count - TARGET
            : TARGET - low_count;
        high_distance = (count > TARGET)
            ? count - TARGET
            : TARGET - count;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            phase <= SEARCH;
            bit_index <= 2'd3;
            code <= 4'd0;
            found <= 4'd0;
            cycles <= '0;
            count <= '0;
            low_count <= '0;
            gate <= 1'b0;
            toggle_seen <= 1'b0;
            start_last <= 1'b0;
            done <= 1'b0;
            error <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                IDLE, FINISH: begin
                    // begin a search on a rising start, from the MSB
                    if (start && !start_last) begin
                        state <= SETTLE;
                        phase <= SEARCH;
                        bit_index <= 2'd3;
                        code <= 4'b1000;
                        found <= 4'd0;
                        cycles <= '0;
                        done <= 1'b0;
                        error <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (cycles == SETTLE_LAST) begin
                        state <= WINDOW;
                        cycles <= '0;
                        gate <= 1'b1;
                        toggle_seen <= toggle_sync;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                WINDOW: begin
                    if (cycles == WINDOW_LAST) begin
                        state <= WAIT;
                        cycles <= '0;
                        gate <= 1'b0;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                // Read the held count only once its toggle has passed both
                // reference flops, because the counter keeps running for two
                // or three divided edges after the window closes.
                WAIT: begin
                    if (toggle_sync != toggle_seen) begin
                        state <= DECIDE;
                        toggle_seen <= toggle_sync;
                        count <= held_count;
                    end else if (cycles == TIMEOUT_LAST) begin
                        // flag a missing capture, band back to code 0
                        state <= FINISH;
                        code <= 4'd0;
                        done <= 1'b1;
                        error <= 1'b1;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                DECIDE: begin
                    cycles <= '0;
                    if (count < MINIMUM) begin
                        // flag a count too low for a running VCO
                        state <= FINISH;
                        code <= 4'd0;
                        done <= 1'b1;
                        error <= 1'b1;
                    end else begin
                        case (phase)
                            // A count above the target means the band is
                            // above 4.4 GHz, and a higher code lowers it, so
                            // the trial bit stays set.
                            SEARCH: begin
                                if (bit_index == 2'd0) begin
                                    phase <= FINAL_LOW;
                                    state <= SETTLE;
                                    if (count > TARGET) begin
                                        found <= code;
                                    end else begin
                                        found <= code & 4'b1110;
                                        code <= code & 4'b1110;
                                    end
                                end else begin
                                    state <= SETTLE;
                                    bit_index <= bit_index - 1'b1;
                                    if (count > TARGET)
                                        code <= code | (4'd1 << (bit_index - 1'b1));
                                    else
                                        code <= (code & ~(4'd1 << bit_index)) | (4'd1 << (bit_index - 1'b1));
                                end
                            end

                            // count c + 1 next, unless c is the last code
                            FINAL_LOW: begin
                                low_count <= count;
                                if (found == 4'd15) begin
                                    state <= FINISH;
                                    done <= 1'b1;
                                end else begin
                                    phase <= FINAL_HIGH;
                                    state <= SETTLE;
                                    code <= found + 1'b1;
                                end
                            end

                            // keep c + 1 only where its count is strictly nearer
                            default: begin
                                state <= FINISH;
                                done <= 1'b1;
                                if (high_distance >= low_distance)
                                    code <= found;
                            end
                        endcase
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign band = code;

endmodule
