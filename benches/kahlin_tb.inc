* ------------------------------------------------------------------------------
* kahlin_tb.inc: macro under test, supply, references and loads
* ------------------------------------------------------------------------------

* the macro and its blocks of kit cells are included here, because a listed
* parent would hide the extracted layouts below it
.include $ROOT/spice/kahlin.spice
.include $ROOT/spice/front_end.spice
.include $ROOT/spice/start_tree.spice
.include $ROOT/spice/sclk_match.spice

* supply and references
vdd     vdd     0 {vdd}
vvref   vref_src 0 0.9
rvref   vref_src vref 1k
iibias  vdd     ibias 10u

* macro under test
xdut start stop clk vref ibias cal launch sample
+ trim0 trim1 trim2 trim3 trim4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 kahlin

* output loads, one kit buffer input per q
xqload0   q0 0 0 vdd vdd qb0 sky130_fd_sc_hd__buf_1
xqload1   q1 0 0 vdd vdd qb1 sky130_fd_sc_hd__buf_1
xqload2   q2 0 0 vdd vdd qb2 sky130_fd_sc_hd__buf_1
xqload3   q3 0 0 vdd vdd qb3 sky130_fd_sc_hd__buf_1
xqload4   q4 0 0 vdd vdd qb4 sky130_fd_sc_hd__buf_1
xqload5   q5 0 0 vdd vdd qb5 sky130_fd_sc_hd__buf_1
xqload6   q6 0 0 vdd vdd qb6 sky130_fd_sc_hd__buf_1
xqload7   q7 0 0 vdd vdd qb7 sky130_fd_sc_hd__buf_1
xqload8   q8 0 0 vdd vdd qb8 sky130_fd_sc_hd__buf_1
xqload9   q9 0 0 vdd vdd qb9 sky130_fd_sc_hd__buf_1
xqload10  q10 0 0 vdd vdd qb10 sky130_fd_sc_hd__buf_1
xqload11  q11 0 0 vdd vdd qb11 sky130_fd_sc_hd__buf_1
xqload12  q12 0 0 vdd vdd qb12 sky130_fd_sc_hd__buf_1
xqload13  q13 0 0 vdd vdd qb13 sky130_fd_sc_hd__buf_1
xqload14  q14 0 0 vdd vdd qb14 sky130_fd_sc_hd__buf_1
xqload15  q15 0 0 vdd vdd qb15 sky130_fd_sc_hd__buf_1
