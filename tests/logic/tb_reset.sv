// =============================================================================
// tb_reset.sv             No unknown output after reset
// =============================================================================

`timescale 1ns / 1ps

module tb_reset;

    trim_harness h ();

    // Every output is read at every clk edge and on every change, from the
    // first clk edge after rst_n is released to the end of the run.
    // Icarus 13 gives $isunknown = 1 for a concatenation of hierarchical
    // names, so the outputs are gathered on a local wire first.
    wire [8:0] outputs = {h.trim, h.cal_done, h.cal, h.launch, h.sample};

    bit armed           = 1'b0;
    int unknown_outputs = 0;
    int reads           = 0;
    int code;

    always @(h.clk or outputs)
        if (armed) begin
            reads++;
            if ($isunknown(outputs))
                unknown_outputs++;
        end

    initial begin
        h.set_line(1.122, 0.025, 2.5);
        code = h.expected_code();
        h.check(code == 29, $sformatf("model decides at code %0d (expected 29)", code));

        // reset held over several clk edges, released off the edges
        #9.0;
        h.check(outputs === 9'b10000_0000, "in reset: trim 10000, other outputs low");
        #0.3 h.rst_n = 1'b1;
        @(posedge h.clk) armed = 1'b1;
        h.check_trim("power-up trim", code);

        // measurement, a second trim, a reset in the middle of a third
        h.wait_cycles(4);
        #0.7 h.stop_pin = 1'b1;
        #1.0 h.stop_pin = 1'b0;
        h.wait_cycles(4);
        h.pulse_cal_start();
        h.check_trim("trim after cal_start", code);
        h.pulse_cal_start();
        h.wait_cycles(120);
        #0.4 h.rst_n = 1'b0;
        h.wait_cycles(3);
        h.check(outputs === 9'b10000_0000, "reset in a trim: trim 10000, other outputs low");
        #0.4 h.rst_n = 1'b1;
        h.check_trim("trim after a second reset", code);
        h.wait_cycles(10);

        h.check(reads > 1000, $sformatf("outputs read %0d times", reads));
        $display("unknown_outputs = %0d", unknown_outputs);
        h.check(unknown_outputs == 0, "no unknown output after reset");
        h.finish();
    end

endmodule
