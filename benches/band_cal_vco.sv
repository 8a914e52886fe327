// VCO model for band calibration

`timescale 1ns / 1fs

module band_cal_vco #(
    parameter real SETTLE_NS = 300.0,
    parameter real DIVIDE = 32.0,
    parameter real WINDOW_NS = 5120.0
) (
    input  logic       clk_ref,
    input  logic [3:0] band,
    output logic       clk_div
);

    real    tank_hz [0:15];
    integer forced_count [0:15];
    integer ref_count;
    integer stop_cycle;
    logic   loaded;

    logic [3:0] active_code;
    logic [3:0] requested_code;
    real        request_time;

    initial begin
        clk_div = 1'b0;
        loaded = 1'b0;
        ref_count = 0;
        stop_cycle = -1;
        active_code = 4'd0;
        requested_code = 4'd0;
        request_time = 0.0;
        for (int code = 0; code < 16; code++) begin
            tank_hz[code] = 0.0;
            forced_count[code] = 0;
        end
    end

    // Read sixteen tank frequencies, one a line, and count them
    task automatic load_table(input string path, output integer read_count);
        integer file;
        integer status;
        real    value;
        read_count = 0;
        loaded = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("vco: cannot open %s", path);
        end else begin
            for (int code = 0; code < 16; code++) begin
                status = $fscanf(file, "%f", value);
                if (status == 1 && value > 0.0) begin
                    tank_hz[code] = value;
                    read_count++;
                end
            end
            $fclose(file);
            if (read_count == 16)
                loaded = 1'b1;
            else
                $display("vco: %s holds %0d valid frequencies, not 16", path, read_count);
        end
        for (int code = 0; code < 16; code++)
            forced_count[code] = 0;
    endtask

    // Play exactly COUNT divided edges per window at one code
    task automatic force_count(input integer code, input integer count);
        forced_count[code] = count;
    endtask

    // Stop the edges after CYCLES reference cycles, or never with -1
    task automatic stop_at(input integer cycles);
        stop_cycle = (cycles < 0) ? -1 : ref_count + cycles;
    endtask

    always @(posedge clk_ref)
        ref_count <= ref_count + 1;

    wire stopped = stop_cycle >= 0 && ref_count >= stop_cycle;

    // follow a band change after the settling delay
    always @(band) begin
        requested_code = band;
        request_time = $realtime;
    end

    function automatic real half_period_ns(input logic [3:0] code);
        if (forced_count[code] > 0)
            return WINDOW_NS / (2.0 * forced_count[code]);
        return 0.5e9 * DIVIDE / tank_hz[code];
    endfunction

    // The first edge is offset by a fraction of a reference period, so that
    // no divided edge coincides with a reference edge.
    initial begin
        #(7.31);
        forever begin
            if (stopped || !loaded) begin
                @(stopped or loaded);
            end else begin
                if ($realtime >= request_time + SETTLE_NS)
                    active_code = requested_code;
                #(half_period_ns(active_code));
                if (!stopped)
                    clk_div = ~clk_div;
            end
        end
    end

endmodule
