* BREAKPOINTS THROUGH THE CLOCK EDGES
* Every 0.25 ns through the first 2 ns of each rising and falling clock edge. On the drawn stage,
* stage_step at ff_hot, -40 C and two stage_psr runs at ff_hot stopped on a time step too small
* 0.7 ns after a falling edge without them.
vmark_rise mark_rise 0 pulse(0 1 {tslot/2} 0.25n 0.25n 0.25n {tslot/2})
rmark_rise mark_rise 0 1k
vmark_late mark_late 0 pulse(0 1 {tslot/2+1n} 0.25n 0.25n 0.25n {tslot/2})
rmark_late mark_late 0 1k
