// =============================================================================
// kahlin_model.sv           Real-number model of the Kahlin macro
// =============================================================================

`timescale 1ns / 1fs

module kahlin_model #(
    parameter string TABLE = "kahlin_model.table"
) (
    input  logic        start,
    input  logic        stop,
    input  logic        clk,
    input  logic        cal,
    input  logic        launch,
    input  logic        sample,
    input  logic [4:0]  trim,
    input  real         vdd,
    output logic [15:0] q
);

    localparam int  TAPS       = 16;
    localparam int  LEAVES     = 4;
    localparam int  SUPPLIES   = 3;
    localparam int  MAX_POINTS = 32;
    localparam real NOMINAL    = 1.8;

    // =========================================================================
    // Tables
    // =========================================================================
    // All times in ps, voltages in V. Each supply point holds its rails, the
    // line's input path and the flip-flop, and the line at several codes,
    // where a point is taken at its gate drive VDD - vc. The line's input path
    // runs from the launching clk edge through the front end and the tree
    // copy to line_in. Each leaf path runs from the sampling clk edge through
    // the front end, the sclk match and the array's tree, and is a point
    // column, because the sclk match's driver cell sits on vc.

    real supply_point  [SUPPLIES];
    real rail_high     [SUPPLIES];
    real rail_low      [SUPPLIES];
    real line_path     [SUPPLIES];
    real setup_time    [SUPPLIES];
    real clock_to_q    [SUPPLIES];

    int  points        [SUPPLIES];
    int  point_code    [SUPPLIES][MAX_POINTS];
    real point_drive   [SUPPLIES][MAX_POINTS];
    real driver_delay  [SUPPLIES][MAX_POINTS];
    real cell_delay    [SUPPLIES][MAX_POINTS][TAPS];
    real tap_delay     [SUPPLIES][MAX_POINTS][TAPS];
    real leaf_path     [SUPPLIES][MAX_POINTS][LEAVES];

    real vc_tau_ns;
    real tap_skew      [TAPS];
    bit  table_loaded;

    // The tap arrivals are kept and taken again while VDD and vc hold,
    // because the interpolation dominates a long code-density run.
    real arrival_ns    [TAPS];
    real arrival_vdd = -1.0;
    real arrival_vc  = -1.0;

    // Icarus cannot scan into an array element, so each value passes
    // through a scalar
    function automatic real number(input int file, input string path);
        real value;
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "kahlin_model: short row in %s", path);
        return value;
    endfunction

    task automatic load_table(input string path);
        int    file;
        int    count;
        int    index;
        int    row;
        string keyword;
        string rest;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "kahlin_model: cannot open %s", path);

        foreach (points[s]) points[s] = 0;
        foreach (tap_skew[k]) tap_skew[k] = 0.0;
        vc_tau_ns    = -1.0;
        table_loaded = 1'b0;

        while ($fscanf(file, "%s", keyword) == 1) begin
            if (keyword.substr(0, 0) == "#") begin
                count = $fgets(rest, file);
            end else if (keyword == "supply") begin
                index = $rtoi(number(file, path));
                if (index < 0 || index >= SUPPLIES) $fatal(1, "kahlin_model: bad supply row in %s", path);
                supply_point[index] = number(file, path);
                rail_high[index]    = number(file, path);
                rail_low[index]     = number(file, path);
                line_path[index]    = number(file, path);
                setup_time[index]   = number(file, path);
                clock_to_q[index]   = number(file, path);
            end else if (keyword == "point") begin
                index = $rtoi(number(file, path));
                if (index < 0 || index >= SUPPLIES || points[index] >= MAX_POINTS)
                    $fatal(1, "kahlin_model: bad point row in %s", path);
                row = points[index];
                point_code[index][row]   = $rtoi(number(file, path));
                point_drive[index][row]  = number(file, path);
                driver_delay[index][row] = number(file, path);
                for (int k = 0; k < TAPS; k++) cell_delay[index][row][k] = number(file, path);
                for (int k = 0; k < TAPS; k++) tap_delay[index][row][k]  = number(file, path);
                for (int j = 0; j < LEAVES; j++) leaf_path[index][row][j] = number(file, path);
                points[index]++;
            end else if (keyword == "tau") begin
                vc_tau_ns = number(file, path);
            end else if (keyword == "skew") begin
                index = $rtoi(number(file, path));
                if (index < 0 || index >= TAPS) $fatal(1, "kahlin_model: bad skew row in %s", path);
                tap_skew[index] = number(file, path);
            end else begin
                $fatal(1, "kahlin_model: unknown row %s in %s", keyword, path);
            end
        end
        $fclose(file);

        foreach (points[s])
            if (points[s] < 2) $fatal(1, "kahlin_model: supply %0d has %0d points", s, points[s]);
        if (vc_tau_ns <= 0.0) $fatal(1, "kahlin_model: no vc time constant in %s", path);
        arrival_vdd  = -1.0;
        table_loaded = 1'b1;
    endtask

    initial if (TABLE != "") load_table(TABLE);

    // =========================================================================
    // Interpolation
    // =========================================================================

    // Lagrange cubic through four points
    function automatic real cubic(input real x,
                                  input real x0, input real x1, input real x2, input real x3,
                                  input real y0, input real y1, input real y2, input real y3);
        return y0 * (x - x1) * (x - x2) * (x - x3) / ((x0 - x1) * (x0 - x2) * (x0 - x3))
             + y1 * (x - x0) * (x - x2) * (x - x3) / ((x1 - x0) * (x1 - x2) * (x1 - x3))
             + y2 * (x - x0) * (x - x1) * (x - x3) / ((x2 - x0) * (x2 - x1) * (x2 - x3))
             + y3 * (x - x0) * (x - x1) * (x - x2) / ((x3 - x0) * (x3 - x1) * (x3 - x2));
    endfunction

    // one table column at one point
    // column 0 is the driver, 1 to 16 the cells, 17 to 32 the tap buffers,
    // 33 to 36 the leaf paths
    function automatic real column_value(input int s, input int row, input int column);
        if (column == 0)  return driver_delay[s][row];
        if (column <= 16) return cell_delay[s][row][column - 1];
        if (column <= 32) return tap_delay[s][row][column - 17];
        return leaf_path[s][row][column - 33];
    endfunction

    // A line quantity at supply point s against gate drive, from the four
    // points nearest it. Points run from code 0, the highest drive, so the
    // grid is taken in -drive to rise.
    function automatic real at_drive(input int s, input int column, input real drive);
        int  n     = points[s];
        int  first = 0;
        if (n < 4)
            return column_value(s, 0, column)
                 + (column_value(s, 1, column) - column_value(s, 0, column))
                 * (drive - point_drive[s][0]) / (point_drive[s][1] - point_drive[s][0]);
        while (first < n - 4 && point_drive[s][first + 2] > drive) first++;
        return cubic(-drive,
                     -point_drive[s][first],     -point_drive[s][first + 1],
                     -point_drive[s][first + 2], -point_drive[s][first + 3],
                     column_value(s, first, column),     column_value(s, first + 1, column),
                     column_value(s, first + 2, column), column_value(s, first + 3, column));
    endfunction

    // quadratic through the three supply points
    function automatic real across_supply(input real supply, input real v0, input real v1, input real v2);
        real x0 = supply_point[0];
        real x1 = supply_point[1];
        real x2 = supply_point[2];
        return v0 * (supply - x1) * (supply - x2) / ((x0 - x1) * (x0 - x2))
             + v1 * (supply - x0) * (supply - x2) / ((x1 - x0) * (x1 - x2))
             + v2 * (supply - x0) * (supply - x1) / ((x2 - x0) * (x2 - x1));
    endfunction

    // =========================================================================
    // Rails, DAC and control voltage
    // =========================================================================
    // Each rail is linear in VDD, V0 + G (VDD - 1.8 V), with V0 taken at the
    // middle supply point and G across the two outer ones.

    function automatic real rail(input real supply, input bit high);
        real lowest  = high ? rail_high[0] : rail_low[0];
        real middle  = high ? rail_high[1] : rail_low[1];
        real highest = high ? rail_high[2] : rail_low[2];
        real slope   = (highest - lowest) / (supply_point[2] - supply_point[0]);
        return middle + slope * (supply - supply_point[1]);
    endfunction

    function automatic real vc_target(input int code, input real supply);
        real high = rail(supply, 1'b1);
        real low  = rail(supply, 1'b0);
        return low + code / 32.0 * (high - low);
    endfunction

    // vc settles from its last value with the ladder's time constant
    real     vc_from     = 0.0;
    real     vc_to       = 0.0;
    realtime vc_changed  = 0.0;

    function automatic real vc_now();
        return vc_to + (vc_from - vc_to) * $exp(-($realtime - vc_changed) / vc_tau_ns);
    endfunction

    initial begin
        wait (table_loaded);
        #0;
        vc_to      = vc_target(trim, vdd);
        vc_from    = vc_to;
        vc_changed = $realtime;
    end

    always @(trim or vdd)
        if (table_loaded) begin
            vc_from    = vc_now();
            vc_to      = vc_target(trim, vdd);
            vc_changed = $realtime;
        end

    // =========================================================================
    // Line delays
    // =========================================================================

    function automatic real line_quantity(input int column, input real supply, input real vc);
        return across_supply(supply, at_drive(0, column, supply - vc), at_drive(1, column, supply - vc),
                             at_drive(2, column, supply - vc));
    endfunction

    // settled line delay from pd to p16 at one code, in ps
    function automatic real line_delay_ps(input int code, input real supply);
        real vc    = vc_target(code, supply);
        real total = 0.0;
        for (int k = 1; k <= TAPS; k++) total += line_quantity(k, supply, vc);
        return total;
    endfunction

    // arrival at D pin k after line_in, in ps
    function automatic real tap_arrival_ps(input int k, input real supply, input real vc);
        real total = line_quantity(0, supply, vc);
        for (int i = 1; i <= k + 1; i++) total += line_quantity(i, supply, vc);
        return total + line_quantity(17 + k, supply, vc) + tap_skew[k];
    endfunction

    // sampling clk edge to leaf j, in ps
    function automatic real leaf_path_ps(input int leaf, input real supply, input real vc);
        return line_quantity(33 + leaf, supply, vc);
    endfunction

    // =========================================================================
    // Front end
    // =========================================================================
    // mux then clock gate on both paths; the gate's latch is open while its
    // clock is low. The gates' outputs here are ideal, and the delays that
    // follow them start at the clk edges. The calibration mode's front-end
    // delays serve both modes.

    logic start_path;
    logic stop_path;
    logic launch_latched = 1'b0;
    logic sample_latched = 1'b0;
    logic line_gate;
    logic sclk_gate;

    assign start_path = cal ? clk : start;
    assign stop_path  = cal ? clk : stop;

    always @(start_path or launch)
        if (!start_path) launch_latched = launch;
    always @(stop_path or sample)
        if (!stop_path) sample_latched = sample;

    assign line_gate = start_path & launch_latched;
    assign sclk_gate = stop_path & sample_latched;

    // =========================================================================
    // Line and taps
    // =========================================================================
    // Both edges of line_in travel with the rising edge's delays. Each tap
    // keeps the instants of the latest pulse, in ns.

    realtime     tap_rise [TAPS];
    realtime     tap_fall [TAPS];
    logic [15:0] taps = '0;

    initial
        for (int k = 0; k < TAPS; k++) begin
            tap_rise[k] = -1.0e9;
            tap_fall[k] = -1.0e9;
        end

    task automatic run_line(input bit rising);
        real vc = vc_now();
        real line;
        if (vdd != arrival_vdd || vc - arrival_vc > 1.0e-7 || arrival_vc - vc > 1.0e-7) begin
            line = across_supply(vdd, line_path[0], line_path[1], line_path[2])
                 + line_quantity(0, vdd, vc);
            for (int k = 0; k < TAPS; k++) begin
                line         += line_quantity(k + 1, vdd, vc);
                arrival_ns[k] = (line + line_quantity(17 + k, vdd, vc) + tap_skew[k]) / 1000.0;
            end
            arrival_vdd = vdd;
            arrival_vc  = vc;
        end
        for (int k = 0; k < TAPS; k++) begin
            if (rising) tap_rise[k] = $realtime + arrival_ns[k];
            else        tap_fall[k] = $realtime + arrival_ns[k];
            taps[k] <= #(arrival_ns[k]) rising;
        end
    endtask

    always @(posedge line_gate) if (table_loaded) run_line(1'b1);
    always @(negedge line_gate) if (table_loaded) run_line(1'b0);

    // =========================================================================
    // Sampler
    // =========================================================================
    // Flip-flop k on leaf k / 4 takes its D pin's level one setup time
    // before its clock, and q follows one clock-to-Q after the clock. The
    // leaf path is taken at vc of the sampling edge.

    function automatic logic tap_level(input int k, input realtime instant);
        if (tap_rise[k] > instant) return 1'b0;
        return !(tap_fall[k] > tap_rise[k] && tap_fall[k] <= instant);
    endfunction

    // setup, clock-to-Q and leaf path at the present VDD and vc, in ns
    function automatic real supply_figure(input int which, input int leaf);
        case (which)
            0:       return across_supply(vdd, setup_time[0], setup_time[1], setup_time[2]) / 1000.0;
            1:       return across_supply(vdd, clock_to_q[0], clock_to_q[1], clock_to_q[2]) / 1000.0;
            default: return leaf_path_ps(leaf, vdd, vc_now()) / 1000.0;
        endcase
    endfunction

    initial q = '0;

    for (genvar k = 0; k < TAPS; k++) begin : flip_flop
        real     setup_ns;
        real     output_ns;
        real     leaf_ns;
        realtime decision;

        always @(posedge sclk_gate)
            if (table_loaded) begin
                setup_ns  = supply_figure(0, 0);
                output_ns = supply_figure(1, 0);
                leaf_ns   = supply_figure(2, k / 4);
                decision  = $realtime + leaf_ns - setup_ns;
                #(leaf_ns - setup_ns);
                q[k] <= #(setup_ns + output_ns) tap_level(k, decision);
            end
    end

endmodule
