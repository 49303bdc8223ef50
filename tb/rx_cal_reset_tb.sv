`timescale 1ns / 1ps

module rx_cal_reset_tb;

    localparam int CYCLE_LIMIT = 1000;

    logic       clk_logic = 1'b0;
    logic       en;
    logic       dec;
    logic [7:0] pattern = 8'h3c;

    // en and dec start unknown, and every register starts unknown too
    logic [5:0] trim;
    logic       half;
    logic       sel;
    logic       done;
    logic       det;
    logic       trim_limit;

    // a second copy whose en is low from time 0, so no en edge resets it
    logic       en_tied = 1'b0;
    logic [5:0] tied_trim;
    logic       tied_half;
    logic       tied_sel;
    logic       tied_done;
    logic       tied_det;
    logic       tied_trim_limit;

    int unknowns = 0;
    int checks   = 0;
    int cycles   = 0;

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

    rx_cal tied (
        .clk_logic(clk_logic),
        .en(en_tied),
        .dec(dec),
        .trim(tied_trim),
        .half(tied_half),
        .sel(tied_sel),
        .done(tied_done),
        .det(tied_det),
        .trim_limit(tied_trim_limit)
    );

    always #50 clk_logic = ~clk_logic;

    always @(posedge clk_logic) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "rx_cal_reset_tb: cycle limit of %0d reached", CYCLE_LIMIT);
    end

    // bit by bit, because Icarus 13 misreads $isunknown on a concatenation
    function automatic int unknown_bits(input logic [10:0] outputs);
        int count = 0;
        for (int index = 0; index < 11; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic check_outputs(input string context_name, input logic include_tied);
        logic [10:0] outputs;
        int found;

        outputs = {trim, half, sel, done, det, trim_limit};
        found = unknown_bits(outputs);
        if (include_tied)
            found += unknown_bits({tied_trim, tied_half, tied_sel, tied_done, tied_det, tied_trim_limit});
        checks++;
        if (found > 0) begin
            unknowns += found;
            $display("unknown outputs at %0d ns, %s: trim %b half %b sel %b done %b det %b trim_limit %b, tied copy trim %b half %b sel %b done %b det %b trim_limit %b",
                     $time, context_name, trim, half, sel, done, det, trim_limit,
                     tied_trim, tied_half, tied_sel, tied_done, tied_det, tied_trim_limit);
        end
    endtask

    // dec changes half a cycle away from the logic edge
    task automatic run_cycles(input int count, input string context_name);
        repeat (count) begin
            @(negedge clk_logic);
            pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
            dec = pattern[0];
            #1 check_outputs(context_name, 1'b1);
        end
    endtask

    task automatic drop_enable(input string context_name);
        @(negedge clk_logic);
        #20 en = 1'b0;
        #1 check_outputs(context_name, 1'b1);
    endtask

    initial begin
        // en driven low after power-up, clock running
        #20 en = 1'b0;
        #1 check_outputs("en just driven low", 1'b0);
        run_cycles(10, "en held low");

        // en falls during the synchroniser, settling, search and detection
        for (int drop_edge = 1; drop_edge <= 16; drop_edge++) begin
            @(negedge clk_logic);
            #20 en = 1'b1;
            run_cycles(drop_edge, "calibration");
            drop_enable($sformatf("en just fell after edge %0d", drop_edge));
            run_cycles(3, "en held low");
        end

        if (checks == 0)
            $fatal(1, "rx_cal_reset_tb: no output was checked");
        $display("rx_cal_reset_tb: %0d checks in %0d logic cycles", checks, cycles);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
