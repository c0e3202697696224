# ==============================================================================
# synth_trim.tcl         Trim logic onto sky130_fd_sc_hd, written as SPICE
# ==============================================================================
# Run from the project root: TMPDIR=/tmp yosys -c scripts/synth_trim.tcl

yosys -import

set kit_ref    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty    $kit_ref/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice  $kit_ref/spice/sky130_fd_sc_hd.spice
set out_dir    build/logic
set dont_use   {*probe* *lpflow*}

file mkdir $out_dir

# ==============================================================================
# Kit cells in SPICE port order
# ==============================================================================
# Every kit subcircuit becomes a Verilog black box with the ports in the order
# of the kit's SPICE (inputs, VGND VNB VPB VPWR, outputs), so write_spice lists
# them correctly. A mapped cell without a SPICE subcircuit then fails the
# hierarchy check below.

set supply_pins {VGND VNB VPB VPWR}
set spice_file  [open $kit_spice r]
set stubs       [open $out_dir/kahlin_trim_kit_cells.v w]

while {[gets $spice_file line] >= 0} {
    if {![regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
        continue
    }
    set pins      [regexp -all -inline {\S+} $pins]
    set direction input
    set body      ""
    foreach pin $pins {
        if {[lsearch -exact $supply_pins $pin] >= 0} {
            append body "  input $pin;\n"
            set direction output
        } else {
            append body "  $direction $pin;\n"
        }
    }
    puts $stubs "(* blackbox *)\nmodule $cell ([join $pins {, }]);\n${body}endmodule\n"
}
close $spice_file
close $stubs

# ==============================================================================
# Wrapper with scalar ports
# ==============================================================================

set wrapper [open $out_dir/kahlin_trim_cells.sv w]
puts $wrapper {module kahlin_trim_cells (
  input  logic clk, rst_n, cal_start, q15,
  output logic trim0, trim1, trim2, trim3, trim4,
  output logic cal_done, cal, launch, sample
);
  kahlin_trim logic_core (
    .clk, .rst_n, .cal_start, .q15,
    .trim ({trim4, trim3, trim2, trim1, trim0}),
    .cal_done, .cal, .launch, .sample
  );
endmodule}
close $wrapper

# ==============================================================================
# Synthesis
# ==============================================================================

read_verilog -lib $out_dir/kahlin_trim_kit_cells.v
read_slang rtl/kahlin_trim.sv $out_dir/kahlin_trim_cells.sv
hierarchy -check -top kahlin_trim_cells
synth -flatten -top kahlin_trim_cells

set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty -D 2000 {*}$dont_use_args
opt_clean -purge
setundef -zero
splitnets -ports
opt_clean -purge

# ==============================================================================
# Checks
# ==============================================================================

hierarchy -check -top kahlin_trim_cells
check -assert -noinit
tee -o $out_dir/kahlin_trim_cells.stat stat -liberty $liberty
write_verilog -noattr $out_dir/kahlin_trim_cells.v

# ==============================================================================
# Supplies and SPICE
# ==============================================================================

yosys cd kahlin_trim_cells
add -input vdd 1
add -input vss 1

set cells [split [string trim [tee -q -s result.string select -list t:sky130_fd_sc_hd__*]] "\n"]
foreach path $cells {
    set name [string range $path [expr {[string first / $path] + 1}] end]
    connect -port $name VGND vss
    connect -port $name VNB  vss
    connect -port $name VPB  vdd
    connect -port $name VPWR vdd
}
yosys rename -unescape
yosys cd ..

# write_spice leaves the top module flat: clear the mark to get a subcircuit
setattr -mod -unset top kahlin_trim_cells
write_spice -neg vss -pos vdd $out_dir/kahlin_trim_cells.spice
