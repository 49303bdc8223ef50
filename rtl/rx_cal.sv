module rx_cal (
    input  logic       clk_logic,
    input  logic       en,
    input  logic       dec,
    output logic [5:0] trim,
    output logic       half,
    output logic       sel,
    output logic       done,
    output logic       det,
    output logic       trim_limit
);

    localparam int SETTLE_CYCLES = 3;
    localparam int TRIM_BITS     = 6;

    typedef enum logic [1:0] {
        SETTLE,
        SEARCH,
        FINISHED
    } state_t;

    logic [1:0] enable_sync;
    logic       running;
    state_t     state;
    logic [2:0] count;

    // enable synchroniser
    // en low clears it at once; its output releases the registers below on a
    // clk_logic edge, so a new rising edge always restarts from the reset code.
    always_ff @(posedge clk_logic or negedge en) begin
        if (!en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign running = enable_sync[1];

    always_ff @(posedge clk_logic or negedge running) begin
        if (!running) begin
            state <= SETTLE;
            count <= 3'd0;
            trim  <= 6'b100000;
            half  <= 1'b0;
            sel   <= 1'b0;
            done  <= 1'b0;
            det   <= 1'b0;
            trim_limit <= 1'b0;
        end else begin
            case (state)

                // settle
                SETTLE: begin
                    if (count == 3'(SETTLE_CYCLES - 1)) begin
                        state <= SEARCH;
                        count <= 3'(TRIM_BITS - 1);
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                // successive approximation, msb first
                // The last decision also moves the comparator to the threshold
                // tap, so the threshold cycle overlaps the settling after bit 0.
                SEARCH: begin
                    if (dec)
                        trim[count] <= 1'b0;
                    if (count == 3'd0) begin
                        half  <= 1'b1;
                        sel   <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        trim[count - 3'd1] <= 1'b1;
                        count <= count - 3'd1;
                    end
                end

                // detection
                // A search that ends at either end of the code range can't tell
                // an offset past the range from one within an LSB of its end.
                FINISHED: begin
                    done <= 1'b1;
                    det  <= dec;
                    trim_limit <= (trim == 6'd0) || (trim == 6'd63);
                end

                default: state <= SETTLE;
            endcase
        end
    end

endmodule
