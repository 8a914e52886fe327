// Band calibration testbench

`timescale 1ns / 1fs

module band_cal_tb;

    localparam real REF_PERIOD_NS = 20.0;
    localparam real WINDOW_NS = 256 * REF_PERIOD_NS;
    localparam real DIVIDE = 32.0;
    localparam real TARGET_COUNT = 352.0;
    localparam int SEARCH_LIMIT_CYCLES = 4000;
    localparam int HOLD_CYCLES = 50;

    // Each of the two counts at the final decision can be one count off, so
    // the difference of their distances from the target is known to within
    // two counts.
    localparam real TOLERANCE_COUNTS = 2.0;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       clk_div;
    logic [3:0] band;
    logic       done;
    logic       error;

    integer failures = 0;
    string  tables_dir;
    string  cases_dir;

    band_cal dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .clk_div(clk_div),
        .band(band), .done(done), .error(error)
    );

    band_cal_vco vco (.clk_ref(clk_ref), .band(band), .clk_div(clk_div));

    always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;

    // stop a run that hangs, by simulated time
    initial begin
        #(2.0e6);
        $display("watchdog: the bench ran past 2 ms of simulated time");
        $finish;
    end

    task automatic fail(input string name, input string message);
        failures++;
        $display("FAIL %s: %s", name, message);
    endtask

    // Counts that the played table gives in one window
    function automatic real played_count(input integer code);
        if (vco.forced_count[code] > 0)
            return vco.forced_count[code];
        return vco.tank_hz[code] / DIVIDE * WINDOW_NS * 1.0e-9;
    endfunction

    function automatic real distance(input integer code);
        real count;
        count = played_count(code);
        return (count > TARGET_COUNT) ? count - TARGET_COUNT : TARGET_COUNT - count;
    endfunction

    // nearest code, ties to the lower code
    function automatic integer nearest_code();
        integer best;
        best = 0;
        for (int code = 1; code < 16; code++)
            if (distance(code) < distance(best))
                best = code;
        return best;
    endfunction

    // Accept the nearest code, or a neighbour within the tolerance
    function automatic bit accepted(input integer code, input real tolerance);
        integer best;
        best = nearest_code();
        if (code == best)
            return 1'b1;
        if (code != best - 1 && code != best + 1)
            return 1'b0;
        return distance(code) - distance(best) < tolerance;
    endfunction

    // Reset, start a search and wait for done
    task automatic search(input string name, output bit finished);
        integer cycles;
        rst_n = 1'b0;
        start = 1'b0;
        repeat (4) @(posedge clk_ref);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk_ref);
        start <= 1'b1;
        @(posedge clk_ref);
        start <= 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_LIMIT_CYCLES) begin
            @(posedge clk_ref);
            cycles++;
        end
        finished = (done === 1'b1);
        if (!finished)
            fail(name, $sformatf("no done within %0d reference cycles", SEARCH_LIMIT_CYCLES));
    endtask

    // Check that the outputs hold after done
    task automatic check_hold(input string name);
        logic [3:0] final_band;
        logic       final_error;
        final_band = band;
        final_error = error;
        repeat (HOLD_CYCLES) begin
            @(posedge clk_ref);
            if (band !== final_band || done !== 1'b1 || error !== final_error) begin
                fail(name, "outputs changed after done");
                return;
            end
        end
    endtask

    task automatic load(input string name, input string path);
        integer read_count;
        vco.load_table(path, read_count);
        if (read_count != 16)
            fail(name, $sformatf("table %s holds %0d frequencies", path, read_count));
    endtask

    // Run one search that must end on the nearest code
    task automatic expect_code(input string name, input real tolerance);
        bit finished;
        search(name, finished);
        if (!finished)
            return;
        $display("case %s: band %0d, nearest %0d, error %b", name, band, nearest_code(), error);
        if (^{band, error} === 1'bx)
            fail(name, $sformatf("unknown output, band %b error %b", band, error));
        else if (error)
            fail(name, "error raised on a working VCO");
        else if (!accepted(band, tolerance))
            fail(name, $sformatf("band %0d, %.2f counts from the target, nearest is %0d at %.2f",
                                 band, distance(band), nearest_code(), distance(nearest_code())));
        check_hold(name);
    endtask

    // Run one search that must end with error and done
    task automatic expect_error(input string name);
        bit finished;
        search(name, finished);
        if (!finished)
            return;
        $display("case %s: band %0d, error %b", name, band, error);
        if (error !== 1'b1)
            fail(name, $sformatf("no error, band %0d", band));
        check_hold(name);
    endtask

    task automatic corner_case(input string corner);
        string name;
        name = {"corner_", corner};
        load(name, {tables_dir, "/", corner, ".txt"});
        vco.stop_at(-1);
        expect_code(name, TOLERANCE_COUNTS);
    endtask

    task automatic table_case(input string table_name);
        load(table_name, {cases_dir, "/", table_name, ".txt"});
        vco.stop_at(-1);
        expect_code(table_name, TOLERANCE_COUNTS);
    endtask

    // Counts at codes 5 and 6 of the even table, which are c and c + 1
    task automatic final_case(input integer low, input integer high);
        string name;
        name = $sformatf("final_%0d_%0d", low, high);
        load(name, {cases_dir, "/even_steps.txt"});
        vco.force_count(5, low);
        vco.force_count(6, high);
        vco.stop_at(-1);
        expect_code(name, 0.0);
    endtask

    task automatic stop_case(input string name, input integer cycles);
        load(name, {cases_dir, "/even_steps.txt"});
        vco.stop_at(cycles);
        expect_error(name);
    endtask

    initial begin
        if (!$value$plusargs("tables=%s", tables_dir) || !$value$plusargs("cases=%s", cases_dir)) begin
            $display("band_cal_tb: give +tables=DIR and +cases=DIR");
            $finish;
        end

        // corner tables from the model
        corner_case("tt");
        corner_case("ss_cold");
        corner_case("ss_hot");
        corner_case("ff_cold");

        // band steps of other shapes
        table_case("even_steps");
        table_case("uneven_steps");
        table_case("reversed_step");
        table_case("all_above");
        table_case("all_below");

        // counts one either side of the target at the final decision
        final_case(353, 350);
        final_case(353, 352);
        final_case(354, 351);
        final_case(353, 351);

        // stopped and slow VCOs
        stop_case("stopped", 0);
        stop_case("stops_in_search", 700);
        stop_case("stops_in_final", 1350);
        load("too_slow", {cases_dir, "/too_slow.txt"});
        vco.stop_at(-1);
        expect_error("too_slow");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
