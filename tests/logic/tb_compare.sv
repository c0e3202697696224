// =============================================================================
// tb_compare.sv           Trim logic against an earlier revision's RTL
// =============================================================================

`timescale 1ns / 1ps

module tb_compare;

    localparam int STEPS = 4000;

    logic        clk          = 1'b0;
    logic        clock_enable = 1'b1;
    logic        rst_n        = 1'b0;
    logic        cal_start    = 1'b0;
    logic        q15          = 1'b0;
    logic [8:0]  present;
    logic [8:0]  previous;

    int unsigned state;
    int          seed;
    int          cycles      = 0;
    int          pulses      = 0;
    int          trims       = 0;
    int          differences = 0;

    kahlin_trim present_logic (
        .clk       (clk),
        .rst_n     (rst_n),
        .cal_start (cal_start),
        .q15       (q15),
        .trim      (present[4:0]),
        .cal_done  (present[5]),
        .cal       (present[6]),
        .launch    (present[7]),
        .sample    (present[8])
    );

    kahlin_trim_previous previous_logic (
        .clk       (clk),
        .rst_n     (rst_n),
        .cal_start (cal_start),
        .q15       (q15),
        .trim      (previous[4:0]),
        .cal_done  (previous[5]),
        .cal       (previous[6]),
        .launch    (previous[7]),
        .sample    (previous[8])
    );

    function automatic real random_ns(int unsigned tenths);
        return $urandom(state) % tenths / 10.0;
    endfunction

    // ------------------------------------------------------------------------
    // Clock with random stops
    // ------------------------------------------------------------------------

    // a stopped clock finishes its high phase and rests low
    always #1.0
        if (clock_enable || clk) clk = ~clk;

    always @(posedge clk)
        cycles++;

    initial begin
        #100;
        forever begin
            #(random_ns(50000) + 100.0) clock_enable = 1'b0;
            #(random_ns(1000))          clock_enable = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Comparison
    // ------------------------------------------------------------------------

    // The reset code of trim moved from 00000 to 10000. From reset until the
    // next trim starts, trim may read 10000 here against 00000 in the
    // previous revision, with every other output equal.
    bit reset_code = 1'b1;

    always @(negedge rst_n)
        reset_code = 1'b1;
    always @(posedge present[6])
        reset_code = 1'b0;

    function automatic bit reset_code_only();
        return reset_code && present[8:5] === previous[8:5]
            && present[4:0] === 5'b10000 && previous[4:0] === 5'b00000;
    endfunction

    // Outputs are read 10 ps after every change and every clk edge.
    always @(present or previous or clk)
        #0.01 if (present !== previous && !reset_code_only()) begin
            differences++;
            if (differences <= 5)
                $display("%t: outputs %b, previous revision %b", $realtime, present, previous);
        end

    always @(posedge present[5])
        trims++;

    always @(negedge clk)
        q15 <= $urandom(state) % 3 == 0;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Resets of 0.1 to 20 ns at random instants, cal_start pulses of at least
    // 4 ns both far apart and back to back, and quiet stretches of up to
    // 1.2 us, so that restarts land in every cycle of a trim.

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        state = seed;

        #10.3 rst_n = 1'b1;
        repeat (STEPS) begin
            case ($urandom(state) % 10)
                0: begin
                    #(random_ns(4000)) rst_n = 1'b0;
                    #(random_ns(200) + 0.1) rst_n = 1'b1;
                end
                1, 2, 3: begin
                    #(random_ns(2000)) cal_start = 1'b1;
                    pulses++;
                    #(random_ns(100) + 4.0) cal_start = 1'b0;
                end
                4: begin
                    #(random_ns(30)) cal_start = 1'b1;
                    pulses++;
                    #(random_ns(20) + 4.0) cal_start = 1'b0;
                end
                default:
                    #(random_ns(12000));
            endcase
        end
        #1000;

        $display("seed %0d: %0d clk cycles, %0d cal_start pulses, %0d trims", seed, cycles, pulses, trims);
        $display("differences = %0d", differences);
        $finish;
    end

endmodule
