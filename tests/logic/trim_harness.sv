// =============================================================================
// trim_harness.sv         Trim logic with a behavioural line and checkers
// =============================================================================

`timescale 1ns / 1ps

module trim_harness;

    // =========================================================================
    // Stimulus
    // =========================================================================

    localparam real PERIOD = 2.0;

    logic clk           = 1'b0;
    logic clock_enable  = 1'b1;
    logic rst_n         = 1'b0;
    logic cal_start     = 1'b0;
    logic start_pin     = 1'b0;
    logic stop_pin      = 1'b0;
    logic q15_override  = 1'b0;
    logic q15_forced    = 1'b0;

    real  line_offset   = 1.34;
    real  line_step     = 0.04;
    real  latency       = 1.5;

    // a stopped clock finishes its high phase and rests low
    always #(PERIOD / 2)
        if (clock_enable || clk) clk = ~clk;

    // =========================================================================
    // Device under test
    // =========================================================================

    logic [4:0] trim;
    logic       cal_done;
    logic       cal;
    logic       launch;
    logic       sample;
    logic       q15;

    kahlin_trim dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cal_start (cal_start),
        .q15       (q15),
        .trim      (trim),
        .cal_done  (cal_done),
        .cal       (cal),
        .launch    (launch),
        .sample    (sample)
    );

    // =========================================================================
    // Front end, line and sampler
    // =========================================================================

    // mux then dlclkp on each path, as in the macro
    logic start_path;
    logic stop_path;
    logic launch_latched = 1'b0;
    logic sample_latched = 1'b0;
    logic line_in;
    logic sclk;

    assign start_path = cal ? clk : start_pin;
    assign stop_path  = cal ? clk : stop_pin;

    always @(start_path or launch)
        if (!start_path) launch_latched = launch;
    always @(stop_path or sample)
        if (!stop_path) sample_latched = sample;

    assign line_in = start_path & launch_latched;
    assign sclk    = stop_path & sample_latched;

    // Tap k follows line_in after (k + 1) / 16 of the line delay, taken from
    // the code at the rising edge and kept for the whole pulse.
    logic [15:0] taps = '0;
    real         pulse_delay;

    always @(posedge line_in) begin
        pulse_delay = line_offset + trim * line_step;
        for (int k = 0; k < 16; k++)
            taps[k] <= #((k + 1) * pulse_delay / 16.0) 1'b1;
    end

    always @(negedge line_in)
        for (int k = 0; k < 16; k++)
            taps[k] <= #((k + 1) * pulse_delay / 16.0) 1'b0;

    logic [15:0] q = '0;
    logic        q15_delayed = 1'b0;

    always @(posedge sclk)
        q <= taps;

    always @(q[15])
        q15_delayed <= #(latency) q[15];

    assign q15 = q15_override ? q15_forced : q15_delayed;

    // =========================================================================
    // Result counting
    // =========================================================================

    int passed          = 0;
    int failed          = 0;
    int output_glitches = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic finish();
        check(output_glitches == 0, $sformatf("%0d zero-width output pulses", output_glitches));
        if (failed != 0) $fatal(0, "%0d checks failed", failed);
        $finish(0);
    endtask

    final $display("%0d passed, %0d failed", passed, failed);

    // watchdog for a bench that stops waiting on the logic
    realtime time_limit = 200_000;

    initial begin
        #(time_limit);
        check(1'b0, "watchdog: bench ended within its time limit");
        finish();
    end

    // =========================================================================
    // Trim monitor
    // =========================================================================
    // Outputs are read at every falling clk edge. cycle counts the rising
    // edges since the one that started the trim (cal rising, or trim back to
    // 10000 on a restart). A trim is finished at cycle 280.

    localparam int BIT_CYCLES  = 56;
    localparam int TRIM_CYCLES = 5 * BIT_CYCLES;

    int         cycle             = -1;
    int         trims_started     = 0;
    int         trims_finished    = 0;
    int         schedule_errors   = 0;
    int         line_pulses       = 0;
    int         stop_edges        = 0;
    int         pulse_errors      = 0;
    int         cal_done_rises    = 0;
    logic [4:0] final_code        = '0;
    logic       previous_cal      = 1'b0;
    logic [4:0] previous_trim     = '0;
    realtime    line_rise_time    = -1;
    realtime    sclk_rise_time    = -1;
    bit         line_rise_counted = 1'b0;

    function automatic bit launch_expected(int position);
        return position >= 22 && position <= 50 && (position - 22) % 4 == 0;
    endfunction

    task automatic check_cycle(int count);
        int         bit_index;
        int         position;
        logic [4:0] lower;

        if (count < TRIM_CYCLES) begin
            bit_index = 4 - count / BIT_CYCLES;
            position  = count % BIT_CYCLES;
            lower     = (5'b00001 << bit_index) - 5'b00001;
            if (cal !== 1'b1 || cal_done !== 1'b0)
                schedule_errors++;
            if (launch !== launch_expected(position))
                schedule_errors++;
            if (sample !== (position > 0 && launch_expected(position - 1)))
                schedule_errors++;
            if (trim[bit_index] !== 1'b1 || (trim & lower) !== 5'b00000)
                schedule_errors++;
            if (position != 0 && trim !== previous_trim)
                schedule_errors++;
        end else begin
            if (cal !== 1'b0 || cal_done !== 1'b1 || launch !== 1'b1 || sample !== 1'b1)
                schedule_errors++;
        end
    endtask

    always @(negedge clk) begin
        if (cal === 1'b1 && (previous_cal !== 1'b1
                || (trim === 5'b10000 && previous_trim !== 5'b10000))) begin
            // a line pulse or sclk edge at the starting edge itself is counted
            cycle           = 0;
            schedule_errors = 0;
            line_pulses     = $realtime - line_rise_time < PERIOD / 2 + 0.001;
            stop_edges      = $realtime - sclk_rise_time < PERIOD / 2 + 0.001;
            pulse_errors    = 0;
            trims_started++;
        end else if (cycle >= 0) begin
            cycle++;
        end

        if (cycle >= 0)
            check_cycle(cycle);

        if (cycle == TRIM_CYCLES) begin
            final_code = trim;
            trims_finished++;
            cycle = -1;
        end

        previous_cal  = cal;
        previous_trim = trim;
    end

    always @(negedge rst_n)
        cycle = -1;

    always @(posedge cal_done)
        cal_done_rises++;

    // A rise and a fall of one output in the same time step make a
    // zero-width pulse. Edge watchers see both, where a process waiting on
    // any change would wake once.
    realtime last_rise [9];
    realtime last_fall [9];

    initial
        for (int i = 0; i < 9; i++) begin
            last_rise[i] = -1;
            last_fall[i] = -1;
        end

    task automatic note_edge(int index, bit rising);
        if (rising) begin
            if (last_fall[index] == $realtime) output_glitches++;
            last_rise[index] = $realtime;
        end else begin
            if (last_rise[index] == $realtime) output_glitches++;
            last_fall[index] = $realtime;
        end
    endtask

    for (genvar i = 0; i < 5; i++) begin : trim_watch
        always @(posedge trim[i]) note_edge(i, 1'b1);
        always @(negedge trim[i]) note_edge(i, 1'b0);
    end

    always @(posedge cal_done) note_edge(5, 1'b1);
    always @(negedge cal_done) note_edge(5, 1'b0);
    always @(posedge cal)      note_edge(6, 1'b1);
    always @(negedge cal)      note_edge(6, 1'b0);
    always @(posedge launch)   note_edge(7, 1'b1);
    always @(negedge launch)   note_edge(7, 1'b0);
    always @(posedge sample)   note_edge(8, 1'b1);
    always @(negedge sample)   note_edge(8, 1'b0);

    // one clk pulse on the line and a stop edge 2 ns after it, each sample
    always @(posedge line_in) begin
        line_rise_time    = $realtime;
        line_rise_counted = cycle >= 0;
        if (line_rise_counted) line_pulses++;
    end

    always @(negedge line_in)
        if (line_rise_counted && cycle >= 0
                && ($realtime - line_rise_time < 0.999 || $realtime - line_rise_time > 1.001))
            pulse_errors++;

    always @(posedge sclk) begin
        sclk_rise_time = $realtime;
        if (cycle >= 0 && cal === 1'b1) begin
            stop_edges++;
            if ($realtime - line_rise_time < 1.999 || $realtime - line_rise_time > 2.001)
                pulse_errors++;
        end
    end

    // =========================================================================
    // Test helpers
    // =========================================================================

    // code found by the trim: the largest code whose delay is under 2 ns
    function automatic int expected_code(real offset, real step);
        int code = 0;
        for (int c = 0; c < 32; c++)
            if (offset + c * step < PERIOD) code = c;
        return code;
    endfunction

    task automatic set_line(real offset, real step, real read_latency);
        line_offset = offset;
        line_step   = step;
        latency     = read_latency;
    endtask

    // cal_start high for 4 ns, starting off the clk edges
    task automatic pulse_cal_start();
        @(posedge clk);
        #0.3 cal_start = 1'b1;
        #4.0 cal_start = 1'b0;
    endtask

    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // wait for the trim in progress to finish, then check it
    task automatic check_trim(input string name, input int code);
        int finished_before = trims_finished;
        fork : wait_for_trim
            wait (trims_finished > finished_before);
            #(4 * TRIM_CYCLES * PERIOD);
        join_any
        disable wait_for_trim;

        check(trims_finished > finished_before,  {name, ": finished"});
        check(schedule_errors == 0,              {name, ": cal, cal_done, launch, sample, trim cycle by cycle"});
        check(line_pulses == 40,                 {name, ": 40 line pulses"});
        check(stop_edges == 40,                  {name, ": 40 stop edges"});
        check(pulse_errors == 0,                 {name, ": 1 ns line pulse, stop 2 ns after start"});
        check(final_code == code,                $sformatf("%s: code %0d (expected %0d)", name, final_code, code));
    endtask

    // thermometer code of the sampled taps, -1 for a bubble
    function automatic int thermometer_code(logic [15:0] word);
        int count = 0;
        for (int k = 0; k < 16; k++)
            if (word[k] === 1'b1) count++;
        if (word !== 16'hffff >> (16 - count))
            return -1;
        return count;
    endfunction

endmodule
