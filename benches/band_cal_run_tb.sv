// Band calibration, one search

`timescale 1ns / 1fs

module band_cal_run_tb;

    localparam int SEARCH_LIMIT_CYCLES = 4000;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       clk_div;
    logic [3:0] band;
    logic       done;
    logic       error;

    string  table_path;
    integer read_count;
    integer cycles;

    band_cal dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .clk_div(clk_div),
        .band(band), .done(done), .error(error)
    );

    band_cal_vco vco (.clk_ref(clk_ref), .band(band), .clk_div(clk_div));

    always #10.0 clk_ref = ~clk_ref;

    initial begin
        #(2.0e5);
        $display("watchdog: the search ran past 200 us of simulated time");
        $finish;
    end

    initial begin
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("band_cal_run_tb: give +table=FILE");
            $finish;
        end
        vco.load_table(table_path, read_count);
        if (read_count != 16) begin
            $display("band_cal_run_tb: %s holds %0d frequencies", table_path, read_count);
            $finish;
        end

        // reset, then start in step with the reference
        repeat (4) @(posedge clk_ref);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk_ref);
        start <= 1'b1;
        @(posedge clk_ref);
        start <= 1'b0;

        // wait for done, then read the outputs
        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_LIMIT_CYCLES) begin
            @(posedge clk_ref);
            cycles++;
        end
        $display("band = %0d", band);
        $display("done = %0d", done);
        $display("error = %0d", error);
        $finish;
    end

endmodule
