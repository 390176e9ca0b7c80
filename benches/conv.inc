.include fixture.inc
.include slot_edges.inc

* RESET
* rst_n is pulsed at the start so that the logic sees a reset edge. It is released a quarter slot
* after a falling clock edge: released on the edge itself, the step control failed at ss_cold.
.param trelease={tframe/2+tslot/4}
vrst rst_n 0 pwl(0 0 2n 0 3n {vdd} 5n {vdd} 6n 0 {trelease} 0 {trelease+1n} {vdd})

* CORE
xcore vdd vss clk rst_n vref1 vref2 stp stn mass bs frame
+ trim4 trim3 trim2 trim1 trim0 round cal fben intrst cmpclr readout_core
.include ../top/readout_core.spice

* LOGIC
* d_cosim takes each vector MSB first
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
aadc [frame rst_n bs tmode0 tmode1] [d_frame d_rst_n d_comp d_tmode0 d_tmode1] to_digital
.model cal_ctrl_model d_cosim(simulation="$ROOT/build/cosim/cal_ctrl.so")
acal [d_tmode1 d_tmode0 d_comp d_rst_n d_frame]
+ [d_cmpclr d_done d_intrst d_fben d_cal d_round d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_ctrl_model
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
adac [d_cmpclr d_done d_intrst d_fben d_cal d_round d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [cmpclr done intrst fben cal round trim4 trim3 trim2 trim1 trim0] to_analog
cdone done 0 10f
