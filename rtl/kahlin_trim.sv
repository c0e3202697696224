// =============================================================================
// kahlin_trim.sv            Successive-approximation trim of the delay line
// =============================================================================

`timescale 1ns / 1ps

module kahlin_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       q15,
    output logic [4:0] trim,
    output logic       cal_done,
    output logic       cal,
    output logic       launch,
    output logic       sample
);

    // =========================================================================
    // Free-running clock domain
    // =========================================================================

    logic cal_start_meta;
    logic cal_start_sync;
    logic cal_start_last;
    logic power_up;

    // cal_start synchroniser and edge detector
    // power_up holds the input high from the release of rst_n until
    // cal_start_sync rises, so the release reads as one rising edge and starts
    // the power-up trim. A cal_start held high through reset gives no second
    // edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal_start_meta <= 1'b0;
            cal_start_sync <= 1'b0;
            cal_start_last <= 1'b0;
        end else begin
            cal_start_meta <= cal_start | (power_up & ~cal_start_sync);
            cal_start_sync <= cal_start_meta;
            cal_start_last <= cal_start_sync;
        end

    // =========================================================================
    // Start clock domain
    // =========================================================================

    logic       start_clk;
    logic       start_request;
    logic       start;
    logic       initialise;
    logic       running;
    logic       final_decision;
    logic       finish;
    logic [4:0] decide;

    assign start_request = cal_start_sync & ~cal_start_last;

    // This clock runs in a trim and in the cycle of a start request. In every
    // other cycle the registers below would load the values they hold,
    // except power_up, which waits for the first edge.
    kahlin_trim_clock_gate start_gate (
        .clk         (clk),
        .enable      (start_request),
        .enable_slow (running),
        .gated_clk   (start_clk)
    );

    // trim start and clock enable
    // Both gated clocks stay stopped in reset and for two clk edges after the
    // release of rst_n, so their registers take rst_n without a reset
    // synchroniser. start holds running for a restart that lands on the last
    // cycle of a trim.
    //
    // This clock lands well before the trim tree at the slow corner, so the
    // registers here give the trim logic early inputs. initialise, which
    // loads the trim counters, sits here for that reason. finish copies
    // decide[0], and running falls one edge after it. final_decision gives
    // decide[0] a cycle early from the trim tree, so that the late trim
    // clock does not eat into the path to running.
    always_ff @(posedge start_clk or negedge rst_n)
        if (!rst_n) begin
            power_up   <= 1'b1;
            start      <= 1'b0;
            initialise <= 1'b0;
            finish     <= 1'b0;
            running    <= 1'b0;
        end else begin
            power_up   <= 1'b0;
            start      <= start_request;
            initialise <= start;
            finish     <= final_decision & ~start;
            running    <= start_request | start | (running & ~finish);
        end

    // =========================================================================
    // Trim clock domain
    // =========================================================================

    logic trim_clk;

    kahlin_trim_clock_gate trim_gate (
        .clk         (clk),
        .enable      (running),
        .enable_slow (1'b0),
        .gated_clk   (trim_clk)
    );

    // A bit takes 56 cycles, counted by a one-hot phase ring (cycle mod 4)
    // and a 7-bit Johnson slot counter (cycle div 4, states 0 to 13).
    // slot[i] is high in states i+1 to i+7, so slot[4] | slot[5] marks
    // states 5 to 12 and slot[5] | slot[6] marks states 6 to 13.
    //
    // cycle  0          trial bit set, vc starts to settle
    // cycle  22 + 4j    launch high (j = 0 to 7)
    // cycle  23 + 4j    sample high, its end is the stop edge
    // cycle  26 + 4j    q15 captured, two cycles after the stop edge
    // cycle  27 + 4j    vote register holds the captured q15
    // cycle  55         last vote counted, decision and next trial bit
    //
    // slot_end marks the cycle before a decision (phase[2] in slot state 13).
    // It is registered a cycle ahead from phase[1], because the logic in
    // front of decide holds the slow corner's longest paths. final_decision
    // is the same a cycle earlier again, for trim[0] alone.
    //
    // The first stop edge comes 24 cycles after the code change. The samples
    // sit two cycles early within the bit, so the last one has passed both
    // q15 registers when the bit is decided.

    logic [3:0] phase;
    logic [6:0] slot;
    logic [4:0] bit_select;
    logic       last_cycle;
    logic       capture_cycle;
    logic       q15_capture;
    logic       vote_high;
    logic [4:0] highs;
    logic       slot_end;
    logic       keep;

    logic       vote_next;
    logic [4:0] highs_next;

    // vote count
    // keep is registered from the next count, five or more highs of eight,
    // because the last vote into trim was the slow corner's longest path.
    assign vote_next  = ~initialise & capture_cycle & q15_capture;
    assign highs_next = (initialise | last_cycle) ? 5'b00000
                      : vote_high                 ? {highs[3:0], 1'b1}
                      :                             highs;

    // counters and vote
    // These registers take no reset. The edge with initialise high loads them
    // before any output reads them, and a register without reset is the
    // faster one at the slow corner.
    always_ff @(posedge trim_clk) begin
        q15_capture <= q15;
        vote_high   <= vote_next;
        highs       <= highs_next;
        keep        <= highs_next[4] | (highs_next[3] & vote_next);

        if (initialise) begin
            phase          <= 4'b0001;
            slot           <= 7'b0000000;
            slot_end       <= 1'b0;
            final_decision <= 1'b0;
            bit_select     <= 5'b10000;
            last_cycle     <= 1'b0;
            capture_cycle  <= 1'b0;
        end else begin
            phase          <= {phase[2:0], phase[3]};
            if (phase[3])
                slot       <= {slot[5:0], ~slot[6]};
            capture_cycle  <= phase[1] & (slot[5] | slot[6]);
            slot_end       <= phase[1] & slot[6] & ~slot[5];
            final_decision <= phase[1] & slot[6] & ~slot[5] & bit_select[0] & ~start;
            last_cycle     <= slot_end;
            if (last_cycle)
                bit_select <= bit_select >> 1;
        end
    end

    // decisions and outputs
    always_ff @(posedge trim_clk or negedge rst_n)
        if (!rst_n) begin
            decide   <= 5'b00000;
            trim     <= 5'b10000;
            cal      <= 1'b0;
            cal_done <= 1'b0;
            launch   <= 1'b0;
            sample   <= 1'b0;
        end else begin

            if (initialise) begin
                decide <= 5'b00000;
                trim   <= 5'b10000;
            end else begin

                // A start clears decide, so that running holds through the
                // cycle of initialise.
                decide <= (slot_end & ~start) ? bit_select : 5'b00000;

                // decision and next trial bit
                for (int i = 0; i < 5; i++)
                    if (decide[i]) trim[i] <= keep;
                for (int i = 0; i < 4; i++)
                    if (decide[i + 1]) trim[i] <= 1'b1;
            end

            // Both gates are closed one cycle before cal switches the muxes
            // to clk. Switching them with a gate still open would pass one
            // extra line pulse and one extra sclk edge.
            if (start) begin
                cal_done <= 1'b0;
                launch   <= 1'b0;
                sample   <= 1'b0;
            end else if (initialise) begin
                cal      <= 1'b1;
                launch   <= 1'b0;
                sample   <= 1'b0;
            end else begin
                // both gates held open after the trim
                launch <= decide[0] | (phase[1] & (slot[4] | slot[5]));
                sample <= decide[0] | launch;
                if (decide[0]) begin
                    cal      <= 1'b0;
                    cal_done <= 1'b1;
                end
            end
        end

endmodule

// =============================================================================
// Clock gate
// =============================================================================

module kahlin_trim_clock_gate (
    input  logic clk,
    input  logic enable,
    input  logic enable_slow,
    output logic gated_clk
);

    // Synthesis places the kit's sdlclkp, because Yosys does not map a latch
    // and an AND onto an integrated clock gate. Its own OR of GATE and SCE
    // keeps an OR cell, slow at the slow corner, off the enable paths. SCE
    // has the longer setup time and takes a register output direct.
    // Simulation uses the same function: a latch open while clk is low, then
    // an AND.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__sdlclkp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .SCE  (enable_slow),
        .GCLK (gated_clk)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable | enable_slow;

    assign gated_clk = clk & enable_latched;
`endif

endmodule
