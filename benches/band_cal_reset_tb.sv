// Band calibration reset test

`timescale 1ns / 1fs

module band_cal_reset_tb;

    localparam int RESET_CYCLES = 8;
    localparam int AFTER_CYCLES = 16;

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [3:0] band;
    logic       done;
    logic       error;

    // output bits seen unknown at any sample
    logic [5:0] unknown = '0;

    band_cal dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .clk_div(clk_div),
        .band(band), .done(done), .error(error)
    );

    always #10.0 clk_ref = ~clk_ref;
    always #7.27 clk_div = ~clk_div;

    initial begin
        #(1.0e4);
        $display("watchdog: the reset test ran past 10 us of simulated time");
        $finish;
    end

    task automatic sample(input string when);
        logic [5:0] outputs;
        outputs = {band, done, error};
        for (int index = 0; index < 6; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown[index] = 1'b1;
        $display("%s: band %b done %b error %b", when, band, done, error);
    endtask

    initial begin
        // hold reset with both clocks running
        repeat (RESET_CYCLES) @(posedge clk_ref);
        sample("in reset");

        // release in step with the reference
        rst_n <= 1'b1;
        repeat (AFTER_CYCLES) begin
            @(posedge clk_ref);
            #1.0;
            sample("after reset");
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
