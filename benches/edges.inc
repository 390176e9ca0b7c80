* BREAKPOINTS THROUGH THE SLOT GAP
* Long runs and offset. Every 0.25 ns from 2 to 5 ns after each rising clock edge, where clkgen's gap
* delay switches t2 off its slow ramp. Conversion runs stopped there on a time step too small,
* after a step of about 0.4 ns that crossed t2's whole swing.
vmark_edge3 mark_edge3 0 pulse(0 1 {tslot/2+2n} 0.25n 0.25n 0.25n {tslot})
rmark_edge3 mark_edge3 0 1k
vmark_edge4 mark_edge4 0 pulse(0 1 {tslot/2+3n} 0.25n 0.25n 0.25n {tslot})
rmark_edge4 mark_edge4 0 1k
vmark_edge5 mark_edge5 0 pulse(0 1 {tslot/2+4n} 0.25n 0.25n 0.25n {tslot})
rmark_edge5 mark_edge5 0 1k
