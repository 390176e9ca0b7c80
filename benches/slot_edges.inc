* BREAKPOINTS THROUGH THE SLOT START AND THE FALLING CLOCK EDGES
* Long runs only. clkgen's gap ends and every slot's switches close at once about 5.5 ns after a
* rising clock edge at ff_hot, 7.5 ns at tt and 10.3 ns at ss_cold; runs on fixture.inc's breakpoints
* alone stopped there on a time step too small (conv_p16 at 40.41 us at tt and 35.29 us at ss_cold),
* so the step is held to 0.25 ns from 5 to 11.75 ns after each rising edge. A calibration sample at
* ff_hot stopped 0.7 ns after a falling edge, so the first 2 ns of falling edges are covered too.
vmark_slot0 mark_slot0 0 pulse(0 1 {tslot/2+5n} 0.25n 0.25n 0.25n {tslot})
rmark_slot0 mark_slot0 0 1k
vmark_slot1 mark_slot1 0 pulse(0 1 {tslot/2+6n} 0.25n 0.25n 0.25n {tslot})
rmark_slot1 mark_slot1 0 1k
vmark_slot2 mark_slot2 0 pulse(0 1 {tslot/2+7n} 0.25n 0.25n 0.25n {tslot})
rmark_slot2 mark_slot2 0 1k
vmark_slot3 mark_slot3 0 pulse(0 1 {tslot/2+8n} 0.25n 0.25n 0.25n {tslot})
rmark_slot3 mark_slot3 0 1k
vmark_slot4 mark_slot4 0 pulse(0 1 {tslot/2+9n} 0.25n 0.25n 0.25n {tslot})
rmark_slot4 mark_slot4 0 1k
vmark_slot5 mark_slot5 0 pulse(0 1 {tslot/2+10n} 0.25n 0.25n 0.25n {tslot})
rmark_slot5 mark_slot5 0 1k
vmark_slot6 mark_slot6 0 pulse(0 1 {tslot/2+11n} 0.25n 0.25n 0.25n {tslot})
rmark_slot6 mark_slot6 0 1k
vmark_fall1 mark_fall1 0 pulse(0 1 {tslot} 0.25n 0.25n 0.25n {tslot})
rmark_fall1 mark_fall1 0 1k
vmark_fall2 mark_fall2 0 pulse(0 1 {tslot+1n} 0.25n 0.25n 0.25n {tslot})
rmark_fall2 mark_fall2 0 1k
