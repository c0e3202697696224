// =============================================================================
// trim_harness.sv         Trim logic around the real-number model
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

    real  vdd           = 1.8;
    real  latency       = 1.5;

    // a stopped clock finishes its high phase and rests low
    always #(PERIOD / 2)
        if (clock_enable || clk) clk = ~clk;

    // =========================================================================
    // Device under test
    // =========================================================================

    logic [4:0]  trim;
    logic        cal_done;
    logic        cal;
    logic        launch;
    logic        sample;
    logic        q15;
    wire  [15:0] q;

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

    kahlin_model #(.TABLE("")) model (
        .start  (start_pin),
        .stop   (stop_pin),
        .clk    (clk),
        .cal    (cal),
        .launch (launch),
        .sample (sample),
        .trim   (trim),
        .vdd    (vdd),
        .q      (q)
    );

    // clock gate outputs, where the line and the sampling clock start
    wire line_in = model.line_gate;
    wire sclk    = model.sclk_gate;

    // q15 read path, latency added after the model's own clock-to-Q
    logic q15_delayed = 1'b0;

    always @(q[15])
        q15_delayed <= #(latency) q[15];

    assign q15 = q15_override ? q15_forced : q15_delayed;

    // =========================================================================
    // Synthetic model tables
    // =========================================================================
    // The line (cells 1 to 16) takes offset + code x step, split equally over
    // the cells, at every supply. Both rails follow VDD at a slope of 1, so
    // the gate drive at a code, and with it the line, is the same at every
    // supply. The front end and the leaves are equal, so q15 is high when
    // the line is shorter than 2 ns less the driver, a tap buffer and setup.

    localparam real DRIVE_LOW     = 0.900;
    localparam real DRIVE_SPAN    = 0.512;
    localparam real VC_TAU_NS     = 6.4;
    localparam real FRONT_END_PS  = 150.0;
    localparam real LEAF_PS       = 150.0;
    localparam real DRIVER_PS     = 45.0;
    localparam real TAP_PS        = 35.0;
    localparam real SETUP_PS      = 60.0;
    localparam real CLOCK_TO_Q_PS = 290.0;

    real line_offset = 0.0;
    real line_step   = 0.0;

    // codes 0, 4 .. 28 and 31, as the model bench runs them at 1.8 V
    function automatic int point_code(int index);
        return index < 8 ? 4 * index : 31;
    endfunction

    task automatic write_table(input string path, input real offset, input real step);
        int  file;
        real supply;
        real cell_delay;

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "trim_harness: cannot write %s", path);
        $fdisplay(file, "# synthetic line of %.1f ps + code x %.1f ps", 1000.0 * offset, 1000.0 * step);
        $fdisplay(file, "tau %.3f", VC_TAU_NS);
        for (int s = 0; s < 3; s++) begin
            supply = 1.62 + 0.18 * s;
            $fdisplay(file, "supply %0d %.2f %.6f %.6f %.1f %.1f %.1f",
                      s, supply, supply - DRIVE_LOW + DRIVE_SPAN, supply - DRIVE_LOW, FRONT_END_PS,
                      SETUP_PS, CLOCK_TO_Q_PS);
            for (int p = 0; p < 9; p++) begin
                cell_delay = 1000.0 * (offset + point_code(p) * step) / 16.0;
                $fwrite(file, "point %0d %0d %.6f %.1f", s, point_code(p),
                        DRIVE_LOW - point_code(p) / 32.0 * DRIVE_SPAN, DRIVER_PS);
                for (int k = 0; k < 16; k++) $fwrite(file, " %.6f", cell_delay);
                for (int k = 0; k < 16; k++) $fwrite(file, " %.1f", TAP_PS);
                for (int j = 0; j < 4; j++) $fwrite(file, " %.1f", LEAF_PS);
                $fwrite(file, "\n");
            end
        end
        $fclose(file);
    endtask

    // Tables go to the folder given by +out=. Rails and vc do not change
    // between tables, so a table can be swapped during a trim.
    task automatic set_line(real offset, real step, real read_latency);
        string folder = ".";
        string path;
        void'($value$plusargs("out=%s", folder));
        path = $sformatf("%s/line_%0.0f_%0.0f.table", folder, 1000.0 * offset, 1000.0 * step);
        write_table(path, offset, step);
        model.load_table(path);
        line_offset = offset;
        line_step   = step;
        latency     = read_latency;
    endtask

    // =========================================================================
    // Expected results from the model
    // =========================================================================

    // D pin k against the decision instant of its flip-flop, in ps, for a
    // sampling edge interval ns after the launching edge at a settled code
    function automatic real tap_margin(int k, int code, real interval);
        real entry;
        real arrival;
        real decision;
        entry    = model.across_supply(vdd, model.line_path[0], model.line_path[1], model.line_path[2]);
        arrival  = entry + model.tap_arrival_ps(k, vdd, model.vc_target(code, vdd));
        decision = 1000.0 * (interval + model.supply_figure(2, k / 4) - model.supply_figure(0, 0));
        return decision - arrival;
    endfunction

    // the search run on q15 of the settled model
    function automatic int expected_code();
        int code = 0;
        for (int b = 4; b >= 0; b--)
            if (tap_margin(15, code | (1 << b), PERIOD) >= 0.0) code |= 1 << b;
        return code;
    endfunction

    // taps reached by an interval between the start and stop pins
    function automatic int expected_taps(real interval);
        int count = 0;
        for (int k = 0; k < 16; k++)
            if (tap_margin(k, trim, interval) >= 0.0) count++;
        return count;
    endfunction

    // largest distance of the model's line from offset + code x step, in ps
    function automatic real line_error();
        real error = 0.0;
        real delta;
        for (int c = 0; c < 32; c++) begin
            delta = model.line_delay_ps(c, vdd) - 1000.0 * (line_offset + c * line_step);
            if (delta < 0.0) delta = -delta;
            if (delta > error) error = delta;
        end
        return error;
    endfunction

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

    // Failed checks end the run normally, because run.sh reads them from
    // the count line and keeps a non-zero exit for a crash.
    task automatic finish();
        check(output_glitches == 0, $sformatf("%0d zero-width output pulses", output_glitches));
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
    int         line_rises        = 0;
    int         sclk_rises        = 0;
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
        line_rises++;
        line_rise_time    = $realtime;
        line_rise_counted = cycle >= 0;
        if (line_rise_counted) line_pulses++;
    end

    always @(negedge line_in)
        if (line_rise_counted && cycle >= 0
                && ($realtime - line_rise_time < 0.999 || $realtime - line_rise_time > 1.001))
            pulse_errors++;

    always @(posedge sclk) begin
        sclk_rises++;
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

    // q of the model set to all ones, so that a later code comes from a sample
    task automatic preset_q();
        model.q = 16'hffff;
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
