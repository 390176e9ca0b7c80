* BREAKPOINTS THROUGH THE SLOT GAP AND THE FALLING CLOCK EDGES
* Long runs and offset. Every 0.25 ns from 2 to 5 ns after each rising clock edge, where clkgen's gap
* delay switches t2 off its slow ramp: conversion runs stopped there on a time step too small after a
* step of about 0.4 ns that crossed t2's whole swing. After a falling edge t1 rises through the gap
* delay's PMOS and t2 falls, and runs stopped 2.6 and 8.6 ns after falling edges with breakpoints after
* rising edges only. Falling edges take the first 2 ns only: frames10 at tt read 2,787 Newton
* iterations a frame without them, 2,979 with these and 3,388 with 2 to 5 ns after falling edges too.
vmark_edge3 mark_edge3 0 pulse(0 1 {tslot/2+2n} 0.25n 0.25n 0.25n {tslot})
rmark_edge3 mark_edge3 0 1k
vmark_edge4 mark_edge4 0 pulse(0 1 {tslot/2+3n} 0.25n 0.25n 0.25n {tslot})
rmark_edge4 mark_edge4 0 1k
vmark_edge5 mark_edge5 0 pulse(0 1 {tslot/2+4n} 0.25n 0.25n 0.25n {tslot})
rmark_edge5 mark_edge5 0 1k
* the first 2 ns of each falling edge; fixture.inc covers the first 2 ns of each rising edge
vmark_fall1 mark_fall1 0 pulse(0 1 {tslot} 0.25n 0.25n 0.25n {tslot})
rmark_fall1 mark_fall1 0 1k
vmark_fall2 mark_fall2 0 pulse(0 1 {tslot+1n} 0.25n 0.25n 0.25n {tslot})
rmark_fall2 mark_fall2 0 1k
