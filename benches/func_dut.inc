.include $ROOT/spice/flutail.spice
.include $ROOT/spice/flutail_analog.spice
.include $ROOT/spice/flutail_digital.spice
.include $ROOT/build/logic/flutail_ctrl.spice

* supplies; the bench buffers and the output load have their own
VDD VDD 0 {vdd}
VIO vio 0 {vdd}

* the comparator ahead of every bench cell, so that a mismatch seed gives
* its devices the same draws as in the decks on flutail_analog
xdut VDD 0 INP INN VCM IBIAS EN CLK OUT RDY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 flutail

* clock and enable through kit buffers
Vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Ven en_src 0 pwl(0 0 320n 0 321n {vdd})
xclk_buffer CLK clk_src vio 0 sg13g2_buf_2
xen_buffer EN en_src vio 0 sg13g2_buf_2
