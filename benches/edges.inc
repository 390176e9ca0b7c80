* BREAKPOINTS THROUGH THE SLOT GAP AND THE FALLING CLOCK EDGES
* Long runs (conversion, calibration, conv_forced, frames10). Every 0.25 ns from 2 to 10 ns after
* each rising clock edge, through clkgen's gap delay and the end of the gap, where every slot's
* switches close at once: 5.3 ns after the edge at ff_hot, 9.4 ns at ss_cold. Every 0.25 ns through
* the first 2 ns of each falling edge; fixture.inc covers the first 2 ns of each rising edge.
* With them, four offset samples at ff_hot on this clkgen read the same ramps as without them to
* 0.1 mV, except sample 3, whose run without them took one frame's step with the wrong sign; they
* cost 45% more Newton iterations a frame (3,757 to 3,794 against 2,548 to 2,641).
vmark_edge3 mark_edge3 0 pulse(0 1 {tslot/2+2n} 0.25n 0.25n 0.25n {tslot})
rmark_edge3 mark_edge3 0 1k
vmark_edge4 mark_edge4 0 pulse(0 1 {tslot/2+3n} 0.25n 0.25n 0.25n {tslot})
rmark_edge4 mark_edge4 0 1k
vmark_edge5 mark_edge5 0 pulse(0 1 {tslot/2+4n} 0.25n 0.25n 0.25n {tslot})
rmark_edge5 mark_edge5 0 1k
vmark_edge6 mark_edge6 0 pulse(0 1 {tslot/2+5n} 0.25n 0.25n 0.25n {tslot})
rmark_edge6 mark_edge6 0 1k
vmark_edge7 mark_edge7 0 pulse(0 1 {tslot/2+6n} 0.25n 0.25n 0.25n {tslot})
rmark_edge7 mark_edge7 0 1k
vmark_edge8 mark_edge8 0 pulse(0 1 {tslot/2+7n} 0.25n 0.25n 0.25n {tslot})
rmark_edge8 mark_edge8 0 1k
vmark_edge9 mark_edge9 0 pulse(0 1 {tslot/2+8n} 0.25n 0.25n 0.25n {tslot})
rmark_edge9 mark_edge9 0 1k
vmark_edge10 mark_edge10 0 pulse(0 1 {tslot/2+9n} 0.25n 0.25n 0.25n {tslot})
rmark_edge10 mark_edge10 0 1k
vmark_fall1 mark_fall1 0 pulse(0 1 {tslot} 0.25n 0.25n 0.25n {tslot})
rmark_fall1 mark_fall1 0 1k
vmark_fall2 mark_fall2 0 pulse(0 1 {tslot+1n} 0.25n 0.25n 0.25n {tslot})
rmark_fall2 mark_fall2 0 1k
