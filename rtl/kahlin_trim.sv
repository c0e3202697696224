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

    logic       reset_meta;
    logic       reset_n;
    logic       cal_start_meta;
    logic       cal_start_sync;
    logic       cal_start_last;
    logic       start;
    logic       running;
    logic [4:0] decide;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // cal_start synchroniser and edge detector
    // cal_start_last resets low and the rest high, so the release of rst_n
    // reads as one rising edge and starts the power-up trim. A cal_start held
    // high through reset gives no second edge.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cal_start_meta <= 1'b1;
            cal_start_sync <= 1'b1;
            cal_start_last <= 1'b0;
        end else begin
            cal_start_meta <= cal_start;
            cal_start_sync <= cal_start_meta;
            cal_start_last <= cal_start_sync;
        end

    // trim start and clock enable
    // running drives the gate directly, because an enable launched by the
    // gated clock would lose the gate's own insertion delay. start holds it
    // for a restart that lands on the last cycle of a trim.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start   <= 1'b0;
            running <= 1'b0;
        end else begin
            start   <= cal_start_sync & ~cal_start_last;
            running <= (cal_start_sync & ~cal_start_last) | start | (running & ~decide[0]);
        end

    // =========================================================================
    // Gated clock domain
    // =========================================================================

    logic gated_clk;

    kahlin_trim_clock_gate clock_gate (
        .clk       (clk),
        .enable    (running),
        .gated_clk (gated_clk)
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
    // The first stop edge comes 24 cycles after the code change. The samples
    // sit two cycles early within the bit, so the last one has passed both
    // q15 registers when the bit is decided.

    logic       initialise;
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

    assign slot_end = phase[2] & slot[6] & ~slot[5];

    // five or more highs of eight keep the bit
    assign keep = highs[4] | (highs[3] & vote_high);

    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            initialise    <= 1'b0;
            phase         <= 4'b0000;
            slot          <= 7'b0000000;
            bit_select    <= 5'b00000;
            decide        <= 5'b00000;
            last_cycle    <= 1'b0;
            capture_cycle <= 1'b0;
            q15_capture   <= 1'b0;
            vote_high     <= 1'b0;
            highs         <= 5'b00000;
            trim          <= 5'b00000;
            cal           <= 1'b0;
            cal_done      <= 1'b0;
            launch        <= 1'b0;
            sample        <= 1'b0;
        end else begin

            // q15 read path
            q15_capture <= q15;
            vote_high   <= ~initialise & capture_cycle & q15_capture;

            // trim start, one cycle after start
            initialise <= start;

            if (initialise) begin
                phase         <= 4'b0001;
                slot          <= 7'b0000000;
                bit_select    <= 5'b10000;
                decide        <= 5'b00000;
                last_cycle    <= 1'b0;
                capture_cycle <= 1'b0;
                highs         <= 5'b00000;
                trim          <= 5'b10000;
            end else begin

                // counters
                phase <= {phase[2:0], phase[3]};
                if (phase[3])
                    slot <= {slot[5:0], ~slot[6]};
                capture_cycle <= phase[1] & (slot[5] | slot[6]);
                last_cycle    <= slot_end;
                if (last_cycle)
                    bit_select <= bit_select >> 1;

                // A start clears decide, so that running holds through the
                // cycle of initialise.
                decide <= (slot_end & ~start) ? bit_select : 5'b00000;

                // vote count
                if (last_cycle)
                    highs <= 5'b00000;
                else if (vote_high)
                    highs <= {highs[3:0], 1'b1};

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
    output logic gated_clk
);

    // Synthesis places the kit's dlclkp, because Yosys does not map a latch
    // and an AND onto an integrated clock gate. Simulation uses the same
    // function: a latch open while clk is low, then an AND.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clk = clk & enable_latched;
`endif

endmodule
