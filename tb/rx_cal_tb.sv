`timescale 1ns / 1ps

module rx_cal_tb;

    localparam int LSB_NA       = 200;
    localparam int THRESHOLD_NA = 1000;
    localparam int LIGHT_NA     = 2000;
    localparam int RESET_CODE   = 32;
    localparam int DONE_EDGE    = 12;
    localparam int DETECT_EDGES = 16;
    localparam int CYCLE_LIMIT  = 100000;

    logic       clk       = 1'b0;
    logic       clk_logic = 1'b0;
    logic       en        = 1'b0;
    logic       dec;
    logic [5:0] trim;
    logic       half;
    logic       sel;
    logic       done;
    logic       det;
    logic       trim_limit;

    // analog path, in nA
    // offset_na is the input-referred offset as a current drawn out of pd, which
    // raises the amplifier output like a photocurrent does.
    int offset_na = 0;
    int light_na  = 0;
    int bit_error_na [6] = '{0, 0, 0, 0, 0, 0};

    // offsets at and beyond both ends of the dac range
    int range_ends [12] = '{-6401, -6200, -6199, -6600, -10000, -50000,
                            6200, 6201, 6400, 6401, 10000, 50000};
    logic ideal_dac = 1'b1;

    int failures     = 0;
    int calibrations = 0;
    int cycles       = 0;
    logic [7:0] pattern = 8'h5b;

    rx_cal dut (
        .clk_logic(clk_logic),
        .en(en),
        .dec(dec),
        .trim(trim),
        .half(half),
        .sel(sel),
        .done(done),
        .det(det),
        .trim_limit(trim_limit)
    );

    // clocks
    // The strobe is the rising clk edge, and the logic clock follows it by 10 ns.
    always #50 clk = ~clk;
    always @(clk) clk_logic <= #10 clk;

    always @(posedge clk_logic) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "rx_cal_tb: cycle limit of %0d reached", CYCLE_LIMIT);
    end

    // trim dac and comparator
    // A set bit steers its sink to pd against the fixed 32-unit source, so a
    // higher code draws more current out of pd and raises the output.
    function automatic int dac_na(input logic [5:0] code, input logic half_cell);
        int current = -32 * LSB_NA;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (code[bit_index])
                current += (LSB_NA << bit_index) + bit_error_na[bit_index];
        if (half_cell)
            current += LSB_NA / 2;
        return current;
    endfunction

    function automatic logic decision(input int input_na, input logic [5:0] code,
                                      input logic half_cell, input logic tap);
        return input_na + dac_na(code, half_cell) > (tap ? THRESHOLD_NA : 0);
    endfunction

    // Icarus 13 reports a known concatenation as unknown in $isunknown, so the
    // reduction xor stands in for it.
    always @(posedge clk) begin
        if ((^{trim, half, sel}) === 1'bx)
            dec <= 1'bx;
        else
            dec <= decision(offset_na + light_na, trim, half, sel);
    end

    // expected code
    // The highest code whose decision is still 0, found by trying every code.
    function automatic logic [5:0] expected_code(input int offset);
        logic [5:0] code = 6'd0;
        for (int trial = 0; trial < 64; trial++)
            if (!decision(offset, 6'(trial), 1'b0, 1'b0))
                code = 6'(trial);
        return code;
    endfunction

    function automatic logic in_range(input int offset);
        return !decision(offset, 6'd0, 1'b0, 1'b0) && decision(offset, 6'd63, 1'b0, 1'b0);
    endfunction

    task automatic report_mismatch(input string message);
        failures++;
        $display("mismatch at %0d ns, offset %0d nA: %s", $time, offset_na, message);
    endtask

    task automatic check_reset(input string context_name);
        if (trim !== 6'(RESET_CODE) || half !== 1'b0 || sel !== 1'b0 || done !== 1'b0 || det !== 1'b0
            || trim_limit !== 1'b0)
            report_mismatch($sformatf("%s: trim %b half %b sel %b done %b det %b trim_limit %b, not the reset state",
                           context_name, trim, half, sel, done, det, trim_limit));
    endtask

    // en changes half a cycle away from both clock edges
    task automatic raise_enable();
        @(negedge clk);
        #5 en = 1'b1;
    endtask

    task automatic drop_enable();
        @(negedge clk);
        #5 en = 1'b0;
        #1 check_reset("en just fell");
    endtask

    // outputs after logic edge number edge from en rising
    task automatic check_step(input int edge_number, input logic [5:0] expected);
        logic [5:0] trial;
        int position;

        if (edge_number <= 5) begin
            if (trim !== 6'(RESET_CODE))
                report_mismatch($sformatf("edge %0d: trim %b, the reset code must hold through synchroniser and settling",
                               edge_number, trim));
        end else if (edge_number <= 11) begin
            position = 11 - edge_number;
            trial = expected;
            for (int bit_index = 0; bit_index < position; bit_index++)
                trial[bit_index] = (bit_index == position - 1);
            if (trim !== trial)
                report_mismatch($sformatf("edge %0d: trim %b, expected %b", edge_number, trim, trial));
        end else if (trim !== expected) begin
            report_mismatch($sformatf("edge %0d: trim %b, expected %b", edge_number, trim, expected));
        end

        if (half !== (edge_number >= 11) || sel !== (edge_number >= 11))
            report_mismatch($sformatf("edge %0d: half %b sel %b", edge_number, half, sel));
        if (done !== (edge_number >= DONE_EDGE))
            report_mismatch($sformatf("edge %0d: done %b", edge_number, done));
        if (edge_number < DONE_EDGE && det !== 1'b0)
            report_mismatch($sformatf("edge %0d: det %b before done", edge_number, det));
        if (trim_limit !== (edge_number >= DONE_EDGE && (expected == 6'd0 || expected == 6'd63)))
            report_mismatch($sformatf("edge %0d: trim_limit %b with code %b", edge_number, trim_limit, expected));
    endtask

    // en rises, the search runs to done or until edge stop_edge
    task automatic calibrate(input int offset, input int stop_edge);
        logic [5:0] expected;

        offset_na = offset;
        light_na = 0;
        expected = expected_code(offset);
        raise_enable();
        for (int edge_number = 1; edge_number <= stop_edge; edge_number++) begin
            @(posedge clk_logic);
            #1 check_step(edge_number, expected);
        end
        if (stop_edge >= DONE_EDGE)
            calibrations++;
    endtask

    // det follows every strobe once done is set
    task automatic check_detection(input logic [5:0] code);
        int toggles = 0;
        logic previous;

        previous = dec;
        for (int strobe = 0; strobe < DETECT_EDGES; strobe++) begin
            @(negedge clk);
            pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
            light_na = pattern[0] ? LIGHT_NA : 0;
            @(posedge clk_logic);
            #1;
            if (dec !== previous)
                toggles++;
            previous = dec;
            if (det !== dec)
                report_mismatch($sformatf("strobe %0d after done: det %b, dec %b", strobe, det, dec));
            if (trim !== code || half !== 1'b1 || sel !== 1'b1 || done !== 1'b1
                || trim_limit !== (code == 6'd0 || code == 6'd63))
                report_mismatch($sformatf("strobe %0d after done: trim %b half %b sel %b done %b trim_limit %b moved",
                               strobe, trim, half, sel, done, trim_limit));
        end
        if (in_range(offset_na) && toggles < DETECT_EDGES / 4)
            report_mismatch($sformatf("dec toggled only %0d times under the light pattern", toggles));
        light_na = 0;
    endtask

    // whole calibration from reset, then detection
    task automatic run_case(input int offset);
        logic [5:0] expected;
        int residual;

        expected = expected_code(offset);
        calibrate(offset, DONE_EDGE);
        if (in_range(offset) && ideal_dac) begin
            residual = offset + dac_na(trim, half);
            if (residual > LSB_NA / 2 || residual < -LSB_NA / 2)
                report_mismatch($sformatf("residual %0d nA with half cell", residual));
        end
        check_detection(expected);
        drop_enable();
        repeat (2) @(posedge clk_logic);
        #1 check_reset("en held low");
    endtask

    // en falls at edge drop_edge of one calibration, then a new one runs
    task automatic run_interrupted(input int first_offset, input int drop_edge, input int second_offset);
        calibrate(first_offset, drop_edge);
        drop_enable();
        repeat (3) begin
            @(posedge clk_logic);
            #1 check_reset("en held low after interruption");
        end
        run_case(second_offset);
    endtask

    task automatic sweep(input string label);
        int earlier_failures = failures;

        for (int offset = -7013; offset <= 7013; offset += 37)
            run_case(offset);
        for (int code = 0; code < 64; code += 1) begin
            run_case(-dac_na(6'(code), 1'b0) - 1);
            run_case(-dac_na(6'(code), 1'b0));
            run_case(-dac_na(6'(code), 1'b0) + 1);
        end
        $display("%s: %0d mismatches", label, failures - earlier_failures);
    endtask

    initial begin
        int earlier_failures;

        // reset with en low from power-up
        repeat (3) @(posedge clk_logic);
        #1 check_reset("en low from power-up");

        // offsets across the range, ideal dac
        sweep("ideal dac sweep");

        // fixed bit errors, monotonic dac
        bit_error_na = '{4, -3, 6, -5, 10, -30};
        ideal_dac = 1'b0;
        sweep("dac with bit errors sweep");
        bit_error_na = '{0, 0, 0, 0, 0, 0};
        ideal_dac = 1'b1;

        // beyond the dac range
        earlier_failures = failures;
        foreach (range_ends[index])
            run_case(range_ends[index]);
        $display("ends of the range: %0d mismatches", failures - earlier_failures);

        // en dropped at every edge of a calibration, then a new one
        earlier_failures = failures;
        for (int drop_edge = 1; drop_edge <= DONE_EDGE + 2; drop_edge++) begin
            run_interrupted(-2930, drop_edge, 4410);
            run_interrupted(5050, drop_edge, -1270);
        end
        $display("en dropped during calibration: %0d mismatches", failures - earlier_failures);

        // en low for 20 ns between two logic edges
        earlier_failures = failures;
        calibrate(3330, 8);
        @(negedge clk);
        #5 en = 1'b0;
        #1 check_reset("short en low pulse");
        #20 en = 1'b1;
        offset_na = -610;
        for (int edge_number = 1; edge_number <= DONE_EDGE; edge_number++) begin
            @(posedge clk_logic);
            #1 check_step(edge_number, expected_code(-610));
        end
        calibrations++;
        check_detection(expected_code(-610));
        drop_enable();
        $display("short en low pulse: %0d mismatches", failures - earlier_failures);

        $display("rx_cal_tb: %0d calibrations in %0d logic cycles", calibrations, cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
