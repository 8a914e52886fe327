// Band calibration testbench

`timescale 1ns / 1fs

module band_cal_tb;

    localparam real REF_PERIOD_NS = 20.0;
    localparam real WINDOW_NS = 256 * REF_PERIOD_NS;
    localparam real DIVIDE = 32.0;
    localparam int TARGET_COUNT = 352;
    localparam int MIN_COUNT = 176;
    localparam int SEARCH_LIMIT_CYCLES = 4000;
    localparam int HOLD_CYCLES = 50;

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
    string  case_name = "setup";
    bit     band_flagged = 1'b0;
    integer gate_edges = 0;
    integer counts [0:15];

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

    // Count divided edges inside the window gate
    always @(posedge dut.gate)
        gate_edges = 0;

    always @(posedge clk_div)
        if (dut.gate === 1'b1)
            gate_edges++;

    // compare each window of a running VCO with its known count
    always @(negedge dut.gate)
        if (rst_n === 1'b1 && !vco.stopped && gate_edges != vco.forced_count[band])
            fail(case_name, $sformatf("window at band %0d holds %0d divided edges, not %0d",
                                      band, gate_edges, vco.forced_count[band]));

    // check that band reads 0 whenever error is high
    always @(posedge clk_ref)
        if (error === 1'b1 && band !== 4'd0 && !band_flagged) begin
            band_flagged = 1'b1;
            fail(case_name, $sformatf("band %0d while error is high", band));
        end

    // The VCO plays a whole number of divided periods in each window, and no
    // divided edge lands on a reference edge, so the synchronised counter
    // reads exactly that number and the bench needs no tolerance.
    task automatic play_whole_counts();
        for (int code = 0; code < 16; code++)
            vco.force_count(code, $rtoi(vco.tank_hz[code] / DIVIDE * WINDOW_NS * 1.0e-9 + 0.5));
    endtask

    function automatic integer distance(input integer count);
        return (count > TARGET_COUNT) ? count - TARGET_COUNT : TARGET_COUNT - count;
    endfunction

    // Expected {band, done, error} of a search over the sixteen counts
    function automatic logic [5:0] reference_search();
        integer code;
        integer trial;
        code = 0;

        // set trial bits from the MSB, keeping those whose count is above the target
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            if (counts[trial] < MIN_COUNT)
                return {4'd0, 1'b1, 1'b1};
            if (counts[trial] > TARGET_COUNT)
                code = trial;
        end

        // count c again, then keep c + 1 only where it is strictly nearer
        if (counts[code] < MIN_COUNT)
            return {4'd0, 1'b1, 1'b1};
        if (code == 15)
            return {4'(code), 1'b1, 1'b0};
        if (counts[code + 1] < MIN_COUNT)
            return {4'd0, 1'b1, 1'b1};
        if (distance(counts[code + 1]) < distance(counts[code]))
            code = code + 1;
        return {4'(code), 1'b1, 1'b0};
    endfunction

    // Reset, start a search and wait for done
    task automatic search(input string name, output bit finished);
        integer cycles;
        case_name = name;
        band_flagged = 1'b0;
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
        play_whole_counts();
    endtask

    // Run one search and compare its outputs with the reference
    task automatic expect_outcome(input string name, input logic [5:0] expected);
        bit finished;
        search(name, finished);
        if (!finished)
            return;
        $display("case %s: band %0d done %b error %b, expected band %0d done %b error %b",
                 name, band, done, error, expected[5:2], expected[1], expected[0]);
        if (^{band, done, error} === 1'bx)
            fail(name, $sformatf("unknown output, band %b done %b error %b", band, done, error));
        else if ({band, done, error} !== expected)
            fail(name, $sformatf("band %0d done %b error %b, expected band %0d done %b error %b",
                                 band, done, error, expected[5:2], expected[1], expected[0]));
        check_hold(name);
    endtask

    // Search the counts the VCO now plays
    task automatic expect_played(input string name);
        for (int code = 0; code < 16; code++)
            counts[code] = vco.forced_count[code];
        vco.stop_at(-1);
        expect_outcome(name, reference_search());
    endtask

    task automatic corner_case(input string corner);
        string name;
        name = {"corner_", corner};
        load(name, {tables_dir, "/", corner, ".txt"});
        expect_played(name);
    endtask

    task automatic table_case(input string table_name);
        load(table_name, {cases_dir, "/", table_name, ".txt"});
        expect_played(table_name);
    endtask

    // Counts at codes 5 and 6 of the even table, which are c and c + 1
    task automatic final_case(input integer low, input integer high);
        string name;
        name = $sformatf("final_%0d_%0d", low, high);
        load(name, {cases_dir, "/even_steps.txt"});
        vco.force_count(5, low);
        vco.force_count(6, high);
        expect_played(name);
    endtask

    // Every code at one count
    task automatic level_case(input string name, input integer count);
        load(name, {cases_dir, "/even_steps.txt"});
        for (int code = 0; code < 16; code++)
            vco.force_count(code, count);
        expect_played(name);
    endtask

    // One count at code 8, which the search reads first
    task automatic first_read_case(input string name, input integer count);
        load(name, {cases_dir, "/even_steps.txt"});
        vco.force_count(8, count);
        expect_played(name);
    endtask

    // Judge a stop against counts of 0, since each stop comes before the last window
    task automatic stop_case(input string name, input integer cycles);
        load(name, {cases_dir, "/even_steps.txt"});
        for (int code = 0; code < 16; code++)
            counts[code] = 0;
        vco.stop_at(cycles);
        expect_outcome(name, reference_search());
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

        // counts at the minimum
        level_case("level_175", 175);
        level_case("level_176", 176);
        first_read_case("first_read_175", 175);
        first_read_case("first_read_176", 176);

        // stopped and slow VCOs
        stop_case("stopped", 0);
        stop_case("stops_in_search", 700);
        stop_case("stops_in_final", 1350);
        table_case("too_slow");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
