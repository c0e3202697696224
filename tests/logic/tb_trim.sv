// =============================================================================
// tb_trim.sv              Trim search, restart, abort and clock stop
// =============================================================================

`timescale 1ns / 1ps

module tb_trim;

    trim_harness h ();

    // Line delay = offset + code x step, in ns. A code is kept while the line
    // is at most 1.86 ns, which is 2 ns less the driver, a tap buffer and setup.
    localparam int LINES     = 5;
    localparam int LATENCIES = 4;

    real offsets   [LINES]     = '{1.610, 1.200, 1.122, 1.910, 0.960};
    real steps     [LINES]     = '{0.100, 0.040, 0.025, 0.030, 0.020};
    int  codes     [LINES]     = '{2, 16, 29, 0, 31};
    real latencies [LATENCIES] = '{0.5, 1.5, 2.5, 3.5};
    int  decision_cycles [2]   = '{55, 279};

    int         rises_before;
    int         starts_before;
    logic [4:0] frozen_trim;
    logic       cal_fell;
    int         rise_cycle;
    int         expected_rises;
    int         line_rises_before;
    int         sclk_rises_before;

    always @(negedge h.cal)
        cal_fell = 1'b1;

    // clk edges from the last rising cal_start to cal and to cal_done
    int edges_since_cal_start = 0;
    int edges_to_cal          = 0;
    int edges_to_cal_done     = 0;
    int start_latency         = 0;

    // start, then stop one interval later, both high for 1 ns
    task automatic measure_interval(input real interval, input string name);
        int expected;
        expected = h.expected_taps(interval);
        h.preset_q();
        #0.7 h.start_pin = 1'b1;
        #(interval) h.stop_pin = 1'b1;
        #1.0 h.stop_pin  = 1'b0;
        #1.0 h.start_pin = 1'b0;
        h.check(expected > 0 && expected < 16 && h.thermometer_code(h.q) == expected,
                $sformatf("%s: code %0d (expected %0d)", name, h.thermometer_code(h.q), expected));
    endtask

    always @(posedge h.cal_start)
        edges_since_cal_start = 0;
    always @(posedge h.clk)
        edges_since_cal_start++;
    always @(posedge h.cal)
        edges_to_cal = edges_since_cal_start;
    always @(posedge h.cal_done)
        edges_to_cal_done = edges_since_cal_start;

    initial begin

        // ---------------------------------------------------------------------
        // Power-up trim
        // ---------------------------------------------------------------------
        h.set_line(offsets[1], steps[1], 1.5);
        #10.3 h.rst_n = 1'b1;
        h.check_trim("power-up trim", codes[1]);

        // ---------------------------------------------------------------------
        // Every line at every read latency
        // ---------------------------------------------------------------------
        for (int line = 0; line < LINES; line++) begin
            h.set_line(offsets[line], steps[line], latencies[0]);
            h.check(h.line_error() < 0.01,
                    $sformatf("line %0d: model line within 0.01 ps of offset + code x step", line));
            h.check(h.expected_code() == codes[line],
                    $sformatf("line %0d: model decides at code %0d (expected %0d)",
                              line, h.expected_code(), codes[line]));
            for (int index = 0; index < LATENCIES; index++) begin
                h.set_line(offsets[line], steps[line], latencies[index]);
                h.wait_cycles(5);
                h.pulse_cal_start();
                h.check_trim($sformatf("code %0d, q15 latency %.1f ns", codes[line], latencies[index]),
                             codes[line]);
            end
        end

        // ---------------------------------------------------------------------
        // Measurement mode
        // ---------------------------------------------------------------------
        h.set_line(offsets[1], steps[1], 1.5);
        h.wait_cycles(5);
        h.pulse_cal_start();
        h.check_trim("trim before measurement", codes[1]);
        h.wait_cycles(3);

        // preset, so that code 0 can only come from a real sample
        h.preset_q();
        #0.7 h.stop_pin = 1'b1;
        #1.0 h.stop_pin = 1'b0;
        #0.5;
        h.check(h.thermometer_code(h.q) == 0, "stop with no start: code 0");

        h.wait_cycles(2);
        measure_interval(1.0, "1 ns interval");
        h.check(h.launch === 1'b1 && h.sample === 1'b1 && h.cal === 1'b0 && h.cal_done === 1'b1,
                "measurement mode: both gates open, cal low, cal_done high");
        start_latency = edges_to_cal;

        // ---------------------------------------------------------------------
        // Restart in the middle of a trim
        // ---------------------------------------------------------------------
        h.set_line(offsets[2], steps[2], 2.5);
        h.wait_cycles(5);
        h.pulse_cal_start();
        wait (h.cycle == 150);
        h.set_line(offsets[0], steps[0], 2.5);
        rises_before  = h.cal_done_rises;
        starts_before = h.trims_started;
        cal_fell      = 1'b0;
        h.pulse_cal_start();
        h.wait_cycles(6);
        h.check(h.trims_started == starts_before + 1 && h.trim === 5'b10000,
                "restart: trim back to 10000");
        h.check(!cal_fell && h.cal_done === 1'b0, "restart: cal stays high, cal_done low");
        h.check_trim("restart", codes[0]);
        h.check(h.cal_done_rises == rises_before + 1, "restart: cal_done rises once, at the end");

        // Restarts with cal_start rising in the cycles around the first
        // decision and around the end of a trim. A restart inside the trim[4]
        // slot changes no output, so these are judged by cal_done alone. Its
        // last rise comes 280 cycles plus the start latency after cal_start.
        // A restart that takes effect after cycle 280 lets the first trim end
        // as well, which counts here while cal_start rises before cycle 280.
        h.check(start_latency > 0 && start_latency < 8,
                $sformatf("start latency %0d clk edges from cal_start to cal", start_latency));
        foreach (decision_cycles[index])
            for (int offset = -3; offset <= 3; offset++) begin
                rise_cycle = decision_cycles[index] + offset;
                h.set_line(offsets[2], steps[2], 1.5);
                h.wait_cycles(5);
                h.pulse_cal_start();
                wait (h.cycle == decision_cycles[index] - 3);
                repeat (offset + 3) @(negedge h.clk);
                h.set_line(offsets[1], steps[1], 1.5);
                rises_before = h.cal_done_rises;
                #0.3 h.cal_start = 1'b1;
                #4.0 h.cal_start = 1'b0;
                h.wait_cycles(2 * h.TRIM_CYCLES);
                expected_rises = (rise_cycle + start_latency - 1 <= h.TRIM_CYCLES
                                  || rise_cycle >= h.TRIM_CYCLES) ? 1 : 2;
                h.check(h.cal_done === 1'b1 && h.cal === 1'b0 && h.trim === codes[1]
                        && h.cal_done_rises == rises_before + expected_rises
                        && edges_to_cal_done == start_latency + h.TRIM_CYCLES,
                        $sformatf("cal_start rising in cycle %0d: code %0d, %0d cal_done rises, the last after %0d edges",
                                  rise_cycle, h.trim, h.cal_done_rises - rises_before, edges_to_cal_done));
            end

        // ---------------------------------------------------------------------
        // Reset during a trim
        // ---------------------------------------------------------------------
        h.set_line(offsets[0], steps[0], 3.5);
        h.wait_cycles(5);
        h.pulse_cal_start();
        wait (h.cycle == 200);
        rises_before = h.cal_done_rises;
        #0.7 h.rst_n = 1'b0;
        #1.0;
        h.check(h.trim === 5'b10000 && h.cal === 1'b0 && h.cal_done === 1'b0
                && h.launch === 1'b0 && h.sample === 1'b0,
                "reset during a trim: outputs at their reset values");
        #9.0 h.rst_n = 1'b1;
        h.check_trim("trim after the reset", codes[0]);
        h.check(h.cal_done_rises == rises_before + 1,
                "reset during a trim: cal_done low until the next trim ends");

        // cal_start held high through reset gives only the power-up trim
        h.set_line(offsets[1], steps[1], 0.5);
        starts_before = h.trims_started;
        #0.3 h.rst_n     = 1'b0;
        #2.0 h.cal_start = 1'b1;
        #9.0 h.rst_n     = 1'b1;
        h.check_trim("cal_start high through reset", codes[1]);
        h.cal_start = 1'b0;
        h.wait_cycles(20);
        h.check(h.trims_started == starts_before + 1 && h.cycle == -1,
                "cal_start high through reset: one trim");

        // ---------------------------------------------------------------------
        // clk stopped during a trim
        // ---------------------------------------------------------------------
        h.set_line(offsets[2], steps[2], 1.5);
        h.wait_cycles(5);
        h.pulse_cal_start();
        wait (h.cycle == 100);
        h.clock_enable = 1'b0;
        rises_before   = h.cal_done_rises;
        frozen_trim    = h.trim;
        #2000;
        h.check(h.cal_done === 1'b0 && h.cal === 1'b1 && h.cal_done_rises == rises_before
                && h.trim === frozen_trim,
                "clk stopped: trim held, cal_done low");
        h.clock_enable = 1'b1;
        h.check_trim("trim after clk resumes", codes[2]);

        // ---------------------------------------------------------------------
        // No clk
        // ---------------------------------------------------------------------
        // The trimmed macro converts with clk stopped. Then rst_n is pulsed
        // with clk still stopped, and the logic must hold its reset state
        // until clk starts, when the power-up trim runs.
        h.wait_cycles(5);
        h.clock_enable = 1'b0;
        #20;
        measure_interval(1.5, "no clk: 1.5 ns interval");
        h.set_line(offsets[0], steps[0], 2.5);
        #20;
        line_rises_before = h.line_rises;
        sclk_rises_before = h.sclk_rises;
        starts_before     = h.trims_started;
        h.rst_n = 1'b0;
        #10 h.rst_n = 1'b1;
        #2000;
        h.check(h.trim === 5'b10000 && h.cal === 1'b0 && h.cal_done === 1'b0
                && h.launch === 1'b0 && h.sample === 1'b0,
                "no clk: outputs held at their reset values");
        h.check(h.line_rises == line_rises_before && h.sclk_rises == sclk_rises_before
                && h.trims_started == starts_before,
                "no clk: no line pulse, no stop edge, no trim");
        h.clock_enable = 1'b1;
        h.check_trim("power-up trim once clk starts", codes[0]);

        h.finish();
    end

endmodule
