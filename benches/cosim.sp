cosim: cal_ctrl through d_cosim and the kit buffers, bridge order checked by the search's result
.param tframe=976.5625n
.param tslot={tframe/4}
.param trelease={5*tframe}
.csparam vdd={vdd}
.csparam tframe={tframe}
.csparam tslot={tslot}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* INPUTS
* FRAME rises at the start of slot C. rst_n is released mid-frame.
* Verilator starts with every flop at 0, takes its first input change as the
* starting state and acts on reset edges only. rst_n is therefore pulsed high
* for 2 ns at the start, so its falling edge loads the reset values before the
* first FRAME edge.
vframe frame_in 0 pulse(0 {vdd} {2*tslot} 1n 1n {tframe/2-1n} {tframe})
vrst rst_in 0 pwl(0 0 2n 0 3n {vdd} 5n {vdd} 6n 0 {trelease} 0 {trelease+1n} {vdd})
vtmode0 tmode0_in 0 0
vtmode1 tmode1_in 0 0

* comp is high around the decisions of bits 4, 2 and 0 (edges 55, 121 and 187
* after the release), so the search ends at code 01010.
vcomp comp_in 0 pulse(0 {vdd} {trelease+39*tframe} 1n 1n {33*tframe-1n} {66*tframe})

.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
aadc [frame_in rst_in comp_in tmode0_in tmode1_in] [frame rst_n comp tmode0 tmode1] to_digital

* LOGIC
* d_cosim takes each vector MSB first.
.model cal_ctrl_model d_cosim(simulation="$ROOT/build/cosim/cal_ctrl.so")
acal [tmode1 tmode0 comp rst_n frame]
+ [cmp_clr done int_rst fb_en cal round trim4 trim3 trim2 trim1 trim0] cal_ctrl_model

* OUTPUT BUFFERS
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
adac [cmp_clr done int_rst fb_en cal round trim4 trim3 trim2 trim1 trim0]
+ [cmp_clr_dac done_dac int_rst_dac fb_en_dac cal_dac round_dac trim4_dac trim3_dac trim2_dac trim1_dac trim0_dac]
+ to_analog

xbuf_cmp_clr cmp_clr_out cmp_clr_dac vdd vss sg13g2_buf_1
xbuf_done    done_out    done_dac    vdd vss sg13g2_buf_1
xbuf_int_rst int_rst_out int_rst_dac vdd vss sg13g2_buf_1
xbuf_fb_en   fb_en_out   fb_en_dac   vdd vss sg13g2_buf_1
xbuf_cal     cal_out     cal_dac     vdd vss sg13g2_buf_1
xbuf_round   round_out   round_dac   vdd vss sg13g2_buf_1
xbuf_trim4   trim4_out   trim4_dac   vdd vss sg13g2_buf_1
xbuf_trim3   trim3_out   trim3_dac   vdd vss sg13g2_buf_1
xbuf_trim2   trim2_out   trim2_dac   vdd vss sg13g2_buf_1
xbuf_trim1   trim1_out   trim1_dac   vdd vss sg13g2_buf_1
xbuf_trim0   trim0_out   trim0_dac   vdd vss sg13g2_buf_1

.control
set num_threads=1
save rst_in cmp_clr_out done_out int_rst_out cal_out fb_en_out round_out trim4_out trim3_out trim2_out trim1_out trim0_out
tran 50n 200u

let half = vdd/2
let cal_early = -1
let int_rst_early = -1
meas tran cal_early find v(cal_out) at=$&tslot
meas tran int_rst_early find v(int_rst_out) at=$&tslot
if cal_early < half or int_rst_early < half
  echo done_frames = failed because the reset values came after the first FRAME edge
  quit 1
end

let t_release = -1
let t_done = -1
meas tran t_release when v(rst_in)=half rise=last
meas tran t_done when v(done_out)=half rise=1

if t_release < 0 or t_done < 0
  echo done_frames = failed because rst_n or done never crossed
  quit 1
end

* FRAME edge k after the release sits at 2*tslot + (first + k - 1)*tframe.
let first = ceil((t_release - 2*tslot)/tframe)
let done_frames = floor((t_done - 2*tslot)/tframe) - first + 1
echo done_frames = $&done_frames

let code = 0
let weight = 16
foreach bit trim4_out trim3_out trim2_out trim1_out trim0_out
  let level = -1
  meas tran level find v($bit) at=199u
  if level < 0
    echo trim_code = failed because $bit was not measured
    quit 1
  end
  if level > half
    let code = code + weight
  end
  let weight = weight/2
end
echo trim_code = $&code
quit 0
.endc

.end
